pub mod noise;
pub mod tg;

use anyhow::{Context, Result};

use crate::description::boot::Boot;
use crate::description::{Bias, PnpArray};
use crate::gmid::{MosTable, Tables};
use crate::kit;
use crate::physics::{boosted_vgs, delta_veb, kelvin, pelgrom_sigma, ratio_error_degrees, ratio_sigma, rss};

/// Operating point of one mirror finger in saturation, from the table.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FingerPoint {
    pub vsg: f64,
    pub gm_over_id: f64,  // 1/V
    pub gds_over_id: f64, // 1/V
}

pub fn finger_point(table: &MosTable, width_um: f64, length_um: f64, current: f64) -> Result<FingerPoint> {
    let vsg = table.vgs_for_current(width_um, length_um, 0.0, current)?;
    let point = table.at(width_um, length_um, 0.0, vsg)?;
    Ok(FingerPoint { vsg, gm_over_id: point.gm_sat / point.id_sat, gds_over_id: point.gds_sat / point.id_sat })
}

/// Currents of the DC core: reference per finger, Q1's emitter and one Q2 unit's emitter.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CoreCurrents {
    pub finger: f64,
    pub q1: f64,
    pub q2_unit: f64,
}

impl CoreCurrents {
    pub fn new(reference: f64, bias: &Bias, array: &PnpArray) -> CoreCurrents {
        let ratio = bias.current_ratio();
        CoreCurrents {
            finger: reference / bias.fingers_per_unit() as f64,
            q1: ratio * reference / array.positions('1').len() as f64,
            q2_unit: reference / array.positions('2').len() as f64,
        }
    }
}

/// Sigma of DC ΔVEB in degrees, part by part, with the switch path's budgeted line.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SigmaParts {
    pub pnp_is: f64,
    pub pnp_bf: f64,
    pub mirror: f64,
    pub dc: f64,
    pub switch_path: f64,
    pub total: f64,
    pub finger: FingerPoint,
}

/// The PNPs' part of the mismatch, which no mirror size changes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PnpSigma {
    pub is: f64,
    pub bf: f64,
    pub ideality: f64,
}

/// Mismatch of the PNP pair at `corner` and `celsius`, in degrees.
pub fn pnp_sigma(tables: &Tables, corner: &str, celsius: f64, array: &PnpArray, currents: CoreCurrents) -> Result<PnpSigma> {
    let temperature = kelvin(celsius);
    let q1_units = array.positions('1').len() as f64;
    let q2_units = array.positions('2').len() as f64;
    let pnp = tables.pnp(corner, celsius)?;
    let ideality = pnp.fit(currents.q2_unit, currents.q1)?.ideality;
    let degrees = |epsilon: f64| ratio_error_degrees(temperature, array.density_ratio, ideality, epsilon).abs();

    // saturation current
    let is = degrees(ratio_sigma(kit::PNP_W3P40_IS_SIGMA, q1_units, q2_units));

    // base current: the emitter current is forced, so a BF draw moves IC by IB/IC of it
    let q1_fraction = pnp.base_fraction(currents.q1)?;
    let q2_fraction = pnp.base_fraction(currents.q2_unit)?;
    let bf_epsilon = kit::PNP_W3P40_BF_SIGMA * (q1_fraction.powi(2) / q1_units + q2_fraction.powi(2) / q2_units).sqrt();
    Ok(PnpSigma { is, bf: degrees(bf_epsilon), ideality })
}

/// Mismatch of the DC core at `corner` and `celsius`, for mirror fingers of the given size,
/// with the PNPs' part from `pnp_sigma` at the same point.
pub fn sigma_parts(
    tables: &Tables,
    corner: &str,
    celsius: f64,
    device: &str,
    finger_um: (f64, f64),
    fingers_per_unit: usize,
    array: &PnpArray,
    currents: CoreCurrents,
    pnp: PnpSigma,
    switch_path: f64,
) -> Result<SigmaParts> {
    let (width, length) = finger_um;
    let table = tables.mos(device, corner, celsius)?;
    let finger = finger_point(table, width, length, currents.finger)
        .with_context(|| format!("mirror finger W = {width} um, L = {length} um"))?;
    let unit_vt = pelgrom_sigma(kit::PFET_G5V0D10V5_AVT, width, length) / (fingers_per_unit as f64).sqrt();
    let q1_units = array.positions('1').len() as f64;
    let units_q1 = currents.q1 * q1_units / (currents.finger * fingers_per_unit as f64);
    let epsilon = finger.gm_over_id * ratio_sigma(unit_vt, units_q1, 1.0);
    let mirror = ratio_error_degrees(kelvin(celsius), array.density_ratio, pnp.ideality, epsilon).abs();

    let dc = rss(&[pnp.is, pnp.bf, mirror]);
    Ok(SigmaParts { pnp_is: pnp.is, pnp_bf: pnp.bf, mirror, dc, switch_path, total: rss(&[dc, switch_path]), finger })
}

/// DC ΔVEB of the core: n·VT·ln(N) with the ideality fitted between the two emitter currents,
/// and the mirror's ratio moved by the drain voltages of the two outputs, which differ by ΔVEB.
pub fn dc_dveb(tables: &Tables, corner: &str, celsius: f64, ratio: f64, currents: CoreCurrents, finger: FingerPoint) -> Result<f64> {
    let pnp = tables.pnp(corner, celsius)?;
    let ideality = pnp.fit(currents.q2_unit, currents.q1)?.ideality;
    let ideal = ideality * delta_veb(kelvin(celsius), ratio);
    // Q1's output sits ΔVEB closer to VDD, so its VSD is smaller by ΔVEB
    let epsilon = -finger.gds_over_id * ideal;
    Ok(ideal + ideality * crate::physics::thermal_voltage(kelvin(celsius)) * (1.0 + epsilon).ln())
}

// BOOT SWITCH
/// MiM corner that the signoff corner pairs with the MOS corner.
pub fn mim_corner(corner: &str) -> &'static kit::MimCorner {
    if corner == "tt" { &kit::MIM_TYPICAL } else { &kit::MIM_LOW }
}

pub fn boost_capacitance(boot: &Boot, corner: &kit::MimCorner) -> f64 {
    let cap = boot.boost_cap;
    let unit = corner.capacitance(cap.unit_width_nm as f64 / 1000.0, cap.unit_length_nm as f64 / 1000.0);
    unit * (cap.columns * cap.rows) as f64
}

/// The switch during track at one condition.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BootPoint {
    pub vin: f64,
    pub vgs: f64,
    pub gate: f64, // F, switch gates and the gate's own parasitic
    pub ron: f64,
}

/// Charge that the switch fingers' gates take from VGS = 0 to `vgs`, integrated over the table's
/// gate capacitance, because the gate starts at VSS and the small-signal figure at the end reads low.
pub(crate) fn gate_charge(table: &MosTable, width: f64, length: f64, vin: f64, vgs: f64) -> Result<f64> {
    const STEP: f64 = 0.025; // V, the tables' VGS step
    let steps = (vgs / STEP).ceil().max(1.0) as usize;
    let step = vgs / steps as f64;
    let mut charge = 0.0;
    for index in 0..steps {
        charge += table.at(width, length, vin, (index as f64 + 0.5) * step)?.cgg_lin * step;
    }
    Ok(charge)
}

/// Boosted VGS and on-resistance of the switch at input `vin`, with the table's gate charge
/// and the layout's parasitics and route resistance.
pub fn boot_point(table: &MosTable, boot: &Boot, boost: f64, vdd: f64, vin: f64) -> Result<BootPoint> {
    let width = boot.switch_finger_width_nm as f64 / 1000.0;
    let length = boot.switch_length_nm as f64 / 1000.0;
    let fingers = boot.switch_fingers as f64;
    let top = boot.top_parasitic_ff * 1e-15;
    let parasitic = boot.gate_parasitic_ff * 1e-15;

    // the gate capacitance follows the boosted VGS, which it sets
    let mut vgs = boosted_vgs(vdd, vin, boost, parasitic, top);
    let mut gate = parasitic;
    for _ in 0..4 {
        gate = fingers * gate_charge(table, width, length, vin, vgs)? / vgs + parasitic;
        vgs = boosted_vgs(vdd, vin, boost, gate, top);
    }
    let point = table.at(width, length, vin, vgs)?;
    Ok(BootPoint { vin, vgs, gate, ron: 1.0 / (fingers * point.gds_lin) + boot.route_ohm })
}

/// Emitter voltages of Q1 and Q2 at their bias currents.
pub fn emitters(tables: &Tables, corner: &str, celsius: f64, currents: CoreCurrents) -> Result<(f64, f64)> {
    let pnp = tables.pnp(corner, celsius)?;
    Ok((pnp.veb(currents.q1)?, pnp.veb(currents.q2_unit)?))
}

/// The larger on-resistance of the two switches, each at its own emitter.
pub fn boot_ron(tables: &Tables, boot: &Boot, corner: &str, celsius: f64, vdd: f64, currents: CoreCurrents) -> Result<BootPoint> {
    let table = tables.mos(&boot.nfet, corner, celsius)?;
    let boost = boost_capacitance(boot, mim_corner(corner));
    let (q1, q2) = emitters(tables, corner, celsius, currents)?;
    let first = boot_point(table, boot, boost, vdd, q1)?;
    let second = boot_point(table, boot, boost, vdd, q2)?;
    Ok(if first.ron >= second.ron { first } else { second })
}
