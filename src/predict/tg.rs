use anyhow::Result;

use super::{gate_charge, mim_corner};
use crate::description::tg::{HoldCap, PairBias, Tg};
use crate::gmid::{MosTable, Tables};
use crate::kit::MimCorner;
use crate::physics::{delta_veb, kelvin};

/// The transmission gate at one input during track.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TgPoint {
    pub vin: f64,
    pub nfet_siemens: f64,
    pub pfet_siemens: f64,
    pub ron: f64,
}

/// Both devices in their linear region at `vin`, each with its own body bias: the nfet's body at VSS
/// (VSB = VIN), the pfet's n-well at VDD (VBS = VDD - VIN).
pub fn tg_point(tables: &Tables, tg: &Tg, corner: &str, celsius: f64, vdd: f64, vin: f64) -> Result<TgPoint> {
    let length = tg.length_nm as f64 / 1000.0;
    let nfet = tables.mos(&tg.nfet, corner, celsius)?.at(tg.nfet_finger_width_nm as f64 / 1000.0, length, vin, vdd - vin)?;
    let pfet = tables.mos(&tg.pfet, corner, celsius)?.at(tg.pfet_finger_width_nm as f64 / 1000.0, length, vdd - vin, vin)?;
    let nfet_siemens = tg.nfet_fingers as f64 * nfet.gds_lin;
    let pfet_siemens = tg.pfet_fingers as f64 * pfet.gds_lin;
    Ok(TgPoint { vin, nfet_siemens, pfet_siemens, ron: 1.0 / (nfet_siemens + pfet_siemens) + tg.route_ohm })
}

/// The largest Ron over `inputs`.
pub fn tg_ron(tables: &Tables, tg: &Tg, corner: &str, celsius: f64, vdd: f64, inputs: &[f64]) -> Result<TgPoint> {
    let mut worst: Option<TgPoint> = None;
    for &vin in inputs {
        let point = tg_point(tables, tg, corner, celsius, vdd, vin)?;
        if worst.is_none_or(|held| point.ron > held.ron) {
            worst = Some(point);
        }
    }
    worst.ok_or_else(|| anyhow::anyhow!("no input to predict Ron at"))
}

/// Inputs from `low` to `high` in `steps` equal steps, both ends included.
pub fn input_grid(low: f64, high: f64, steps: usize) -> Vec<f64> {
    (0..=steps).map(|index| low + (high - low) * index as f64 / steps as f64).collect()
}

pub fn hold_capacitance(hold: &HoldCap, corner: &MimCorner) -> f64 {
    hold.array().capacitance(corner)
}

// SAMPLED ΔVEB OF TWO SAMPLERS
/// Charge that one device's gate holds at `vgs` above its charge when off, integrated over the table's
/// gate capacitance from the off state, with the effective threshold that this charge gives.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Channel {
    pub charge: f64,    // C, channel charge of all fingers
    pub overlap: f64,   // F, gate-to-drain overlap of all fingers, half the off-state gate capacitance
    pub threshold: f64, // V
}

pub fn channel(table: &MosTable, width_um: f64, length_um: f64, fingers: u32, vsb: f64, vgs: f64) -> Result<Channel> {
    let off = table.at(width_um, length_um, vsb, 0.0)?.cgg_lin;
    let charge = gate_charge(table, width_um, length_um, vsb, vgs)? - off * vgs;
    let inversion = table.at(width_um, length_um, vsb, vgs)?.cgg_lin - off;
    let count = fingers as f64;
    Ok(Channel { charge: count * charge, overlap: count * off / 2.0, threshold: vgs - charge / inversion })
}

/// Fraction of the channel charge that leaves through the hold side when the gate falls fast.
pub const HOLD_SHARE: f64 = 0.5;

/// Step of one hold node at turn-off: half the nfet's channel charge, and the overlap charge that the gate
/// pushes on as it falls the last (VIN + Vt) after the channel has pinched off. The pfet has no channel
/// from 0.4 to 0.9 V, and its gate's rise by VDD is the same on both samplers, so it drops out of ΔVEB
/// and is left out here.
pub fn hold_step(tables: &Tables, tg: &Tg, hold: f64, corner: &str, celsius: f64, vdd: f64, vin: f64) -> Result<f64> {
    let table = tables.mos(&tg.nfet, corner, celsius)?;
    let width = tg.nfet_finger_width_nm as f64 / 1000.0;
    let length = tg.length_nm as f64 / 1000.0;
    let nfet = channel(table, width, length, tg.nfet_fingers, vin, vdd - vin)?;
    Ok(-(HOLD_SHARE * nfet.charge + nfet.overlap * (vin + nfet.threshold)) / hold)
}

/// ΔVEB of the pair at DC, n·VT·ln(N) with the ideality fitted between the two unit currents.
pub fn pair_dc_dveb(tables: &Tables, pair: &PairBias, corner: &str, celsius: f64) -> Result<f64> {
    let (q1, q2) = pair.unit_currents();
    let ideality = tables.pnp(corner, celsius)?.fit(q2, q1)?.ideality;
    Ok(ideality * delta_veb(kelvin(celsius), pair.density_ratio()))
}

/// Emitter voltages of Q1 and Q2.
pub fn pair_emitters(tables: &Tables, pair: &PairBias, corner: &str, celsius: f64) -> Result<(f64, f64)> {
    let (q1, q2) = pair.unit_currents();
    let pnp = tables.pnp(corner, celsius)?;
    Ok((pnp.veb(q1)?, pnp.veb(q2)?))
}

/// Sampled ΔVEB of two samplers on the pair: the DC value plus the difference of their hold steps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PairSample {
    pub dc: f64,
    pub steps: (f64, f64),
    pub sampled: f64,
}

pub fn pair_sample(tables: &Tables, tg: &Tg, hold_cap: &HoldCap, pair: &PairBias, corner: &str, celsius: f64, vdd: f64) -> Result<PairSample> {
    let hold = hold_capacitance(hold_cap, mim_corner(corner));
    let (e1, e2) = pair_emitters(tables, pair, corner, celsius)?;
    let steps = (hold_step(tables, tg, hold, corner, celsius, vdd, e1)?, hold_step(tables, tg, hold, corner, celsius, vdd, e2)?);
    let dc = pair_dc_dveb(tables, pair, corner, celsius)?;
    Ok(PairSample { dc, steps, sampled: dc + steps.0 - steps.1 })
}
