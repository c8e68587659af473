use anyhow::Result;

use super::tg::hold_capacitance;
use super::{finger_point, mim_corner, CoreCurrents};
use crate::description::tg::TgSized;
use crate::description::Sized;
use crate::gmid::{PnpTable, Tables};
use crate::kit;
use crate::physics::{emitter_noise_power, junction_capacitance, kelvin, mirror_noise_power, switch_noise_power, thermal_voltage};

/// Noise power of one hold node in V², part by part, at the end of track.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct NodeNoise {
    pub switch: f64,
    pub pnp: f64,
    pub mirror: f64,
}

impl NodeNoise {
    pub fn power(&self) -> f64 {
        self.switch + self.pnp + self.mirror
    }
}

/// Sampled ΔVEB noise in V of two independent hold nodes.
pub fn dveb_noise(nodes: (NodeNoise, NodeNoise)) -> f64 {
    (nodes.0.power() + nodes.1.power()).sqrt()
}

/// Emitter capacitance of `units` equal PNP units, each at emitter current `unit_current`: the forward-biased
/// emitter junction and the forward transit time on the unit's gm.
pub fn pnp_capacitance(pnp: &PnpTable, units: usize, unit_current: f64, celsius: f64, ideality: f64) -> Result<f64> {
    let veb = pnp.veb(unit_current)?;
    let collector = unit_current / (1.0 + pnp.base_fraction(unit_current)?);
    let gm = collector / (ideality * thermal_voltage(kelvin(celsius)));
    let junction = junction_capacitance(kit::PNP_W3P40_CJE, veb, kit::PNP_W3P40_VJE, kit::PNP_W3P40_MJE, kit::PNP_W3P40_FC);
    Ok(units as f64 * (junction + kit::PNP_W3P40_TF * gm))
}

/// One hold node behind its switch, with `mirror_gm_over_id` of the mirror output that biases the emitter
/// (zero for an ideal current). The reference's noise is left out: the mirror's gate node filters it below the
/// emitter's bandwidth.
fn node(celsius: f64, ideality: f64, emitter: f64, hold: f64, mirror_gm_over_id: f64) -> NodeNoise {
    let temperature = kelvin(celsius);
    let total = emitter + hold;
    NodeNoise {
        switch: switch_noise_power(temperature, emitter, hold),
        pnp: emitter_noise_power(temperature, ideality, total),
        mirror: mirror_noise_power(temperature, mirror_gm_over_id, ideality, total),
    }
}

/// Both hold nodes of the front end: each emitter capacitor and its PNPs behind a boot switch onto a hold capacitor.
pub fn frontend_nodes(sized: &Sized, tables: &Tables, corner: &str, celsius: f64) -> Result<(NodeNoise, NodeNoise)> {
    let bias = &sized.bias;
    let array = &sized.pnp_array;
    let currents = CoreCurrents::new(bias.reference_current_ua * 1e-6, bias, array);
    let pnp = tables.pnp(corner, celsius)?;
    let ideality = pnp.fit(currents.q2_unit, currents.q1)?.ideality;
    let mim = mim_corner(corner);
    let hold = sized.hold_cap.array().capacitance(mim);
    let emitter = sized.emitter_cap.array().capacitance(mim);
    let table = tables.mos(&bias.device, corner, celsius)?;
    let finger = finger_point(table, bias.finger_width_nm as f64 / 1000.0, bias.finger_length_nm as f64 / 1000.0, currents.finger)?;
    let (q1_units, q2_units) = (array.positions('1').len(), array.positions('2').len());
    let q1 = emitter + pnp_capacitance(pnp, q1_units, currents.q1, celsius, ideality)?;
    let q2 = emitter + pnp_capacitance(pnp, q2_units, currents.q2_unit, celsius, ideality)?;
    Ok((node(celsius, ideality, q1, hold, finger.gm_over_id), node(celsius, ideality, q2, hold, finger.gm_over_id)))
}

/// Both hold nodes of two TG samplers on the PNP pair, whose emitters are fed by ideal currents.
pub fn tg_nodes(sized: &TgSized, tables: &Tables, corner: &str, celsius: f64) -> Result<(NodeNoise, NodeNoise)> {
    let pair = &sized.pair;
    let (q1_unit, q2_unit) = pair.unit_currents();
    let pnp = tables.pnp(corner, celsius)?;
    let ideality = pnp.fit(q2_unit, q1_unit)?.ideality;
    let hold = hold_capacitance(&sized.hold_cap, mim_corner(corner));
    let q1 = pnp_capacitance(pnp, pair.q1_units as usize, q1_unit, celsius, ideality)?;
    let q2 = pnp_capacitance(pnp, pair.q2_units as usize, q2_unit, celsius, ideality)?;
    Ok((node(celsius, ideality, q1, hold, 0.0), node(celsius, ideality, q2, hold, 0.0)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn node_parts_by_hand() {
        // 6 pF on each side at 100 C: the switch leaves kT/12 pF, the PNP kT/24 pF
        let found = node(100.0, 1.0, 6e-12, 6e-12, 0.0);
        let kt = crate::physics::BOLTZMANN * 373.15;
        assert!((found.switch / (kt / 12e-12) - 1.0).abs() < 1e-12);
        assert!((found.pnp / (kt / 24e-12) - 1.0).abs() < 1e-12);
        assert_eq!(found.mirror, 0.0);
        assert!((found.power() / (kt / 8e-12) - 1.0).abs() < 1e-12);

        // 21.7 uV on one node and 0 on the other give 21.7 uV, in either order
        let quiet = NodeNoise { switch: 0.0, pnp: 0.0, mirror: 0.0 };
        let loud = NodeNoise { switch: 21.7e-6f64.powi(2), ..quiet };
        assert!((dveb_noise((loud, quiet)) - 21.7e-6).abs() < 1e-15);
        assert!((dveb_noise((quiet, loud)) - 21.7e-6).abs() < 1e-15);
        assert!((dveb_noise((loud, loud)) - 21.7e-6 * 2f64.sqrt()).abs() < 1e-15);
    }
}
