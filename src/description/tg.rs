use serde::{Deserialize, Serialize};

use super::boot::{check_finger, Device, DeviceChoice, NFET, PFET};
use super::{check_kit, check_name, check_ranges, fail, grid_nm, lengths_on_grid, positive, Block, DescriptionError};
use crate::layout::mim::MimArray;
use crate::layout::rules::{CAPM_WIDTH, TAP_RING_MIN_WIDTH};

// DESCRIPTION
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TgDescription {
    pub block: Block,
    pub requirements: TgRequirements,
    pub tg: TgChoice,
    pub hold: HoldChoice,
    pub pair: PairBias,
}

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TgRequirements {
    pub supply_min_v: f64,
    pub supply_max_v: f64,
    pub temp_min_c: f64,
    pub temp_max_c: f64,
    pub sample_rate_hz: f64,
    pub input_min_v: f64,
    pub input_max_v: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TgChoice {
    pub ron_max_ohm: f64,     // specification's limit
    pub ron_margin: f64,      // predicted Ron at the worst point stays under the limit divided by this
    pub length_um: f64,
    pub finger_max_um: f64,   // widest finger that the layout takes
    pub pfet_ratio: f64,      // pfet width per nfet width
    pub route_ohm: f64,       // VIN to VH through the layout's routes and contacts, beside the channels
    pub inverter_nfet: DeviceChoice,
    pub inverter_pfet: DeviceChoice,
    pub ring_gap_um: f64,
    pub ring_width_um: f64,
}

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct HoldChoice {
    pub unit_width_um: f64,
    pub unit_length_um: f64,
}

/// The PNP pair on which two samplers hold ΔVEB (the tg_pair bench); it sets the kT/C bound.
#[derive(Debug, Clone, Copy, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PairBias {
    pub q1_current_ua: f64,
    pub q2_current_ua: f64,
    pub q1_units: u32,
    pub q2_units: u32,
}

impl PairBias {
    pub fn density_ratio(&self) -> f64 {
        (self.q1_current_ua / self.q1_units as f64) / (self.q2_current_ua / self.q2_units as f64)
    }

    /// Emitter currents of one Q1 unit and one Q2 unit, in A.
    pub fn unit_currents(&self) -> (f64, f64) {
        (1e-6 * self.q1_current_ua / self.q1_units as f64, 1e-6 * self.q2_current_ua / self.q2_units as f64)
    }
}

// SIZED
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TgSized {
    pub block: Block,
    pub tg: Tg,
    pub hold_cap: HoldCap,
    pub pair: PairBias,
}

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Tg {
    pub nfet: String,
    pub pfet: String,
    pub length_nm: i64,
    pub nfet_finger_width_nm: i64,
    pub nfet_fingers: u32,
    pub pfet_finger_width_nm: i64,
    pub pfet_fingers: u32,
    pub route_ohm: f64,
    pub inverter_nfet: Device,
    pub inverter_pfet: Device,
    pub ring_gap_nm: i64,
    pub ring_width_nm: i64,
}

impl Tg {
    pub fn nfet_width_nm(&self) -> i64 {
        self.nfet_finger_width_nm * self.nfet_fingers as i64
    }

    pub fn pfet_width_nm(&self) -> i64 {
        self.pfet_finger_width_nm * self.pfet_fingers as i64
    }
}

/// cap_mim_m3_1 unit plates on one bottom plate.
#[derive(Debug, Clone, Copy, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct HoldCap {
    pub unit_width_nm: i64,
    pub unit_length_nm: i64,
    pub columns: u32,
    pub rows: u32,
}

impl HoldCap {
    pub fn array(&self) -> MimArray {
        MimArray::new(self.unit_width_nm, self.unit_length_nm, self.columns as i64, self.rows as i64)
    }
}

// CHECKS
fn zero_or_positive(name: &str, value: f64) -> Result<(), DescriptionError> {
    if value.is_finite() && value >= 0.0 {
        Ok(())
    } else {
        fail(format!("{name} must be zero or positive, found {value}"))
    }
}

fn least_plate(name: &str, value_nm: i64) -> Result<(), DescriptionError> {
    if value_nm < CAPM_WIDTH {
        return fail(format!("{name} = {value_nm} nm is below the {CAPM_WIDTH} nm that capm.1 allows"));
    }
    Ok(())
}

fn least_ring(name: &str, value_nm: i64) -> Result<(), DescriptionError> {
    if value_nm < TAP_RING_MIN_WIDTH {
        return fail(format!("{name} = {value_nm} nm is below the {TAP_RING_MIN_WIDTH} nm ring that holds contacts"));
    }
    Ok(())
}

impl PairBias {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        positive("q1_current_ua", self.q1_current_ua)?;
        positive("q2_current_ua", self.q2_current_ua)?;
        positive("q1_units", self.q1_units as f64)?;
        positive("q2_units", self.q2_units as f64)?;
        if self.density_ratio() <= 1.0 {
            return fail(format!("the pair's current density ratio must exceed 1, found {}", self.density_ratio()));
        }
        Ok(())
    }
}

impl TgDescription {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_kit(&self.block.kit)?;
        check_name("block name", &self.block.name)?;
        let requirements = &self.requirements;
        check_ranges(requirements.supply_min_v, requirements.supply_max_v, requirements.temp_min_c, requirements.temp_max_c)?;
        positive("sample_rate_hz", requirements.sample_rate_hz)?;
        positive("input_min_v", requirements.input_min_v)?;
        positive("input_max_v", requirements.input_max_v)?;
        if !(requirements.input_min_v < requirements.input_max_v && requirements.input_max_v < requirements.supply_min_v) {
            return fail("the input range must rise from input_min_v to input_max_v, below supply_min_v");
        }

        let tg = &self.tg;
        positive("ron_max_ohm", tg.ron_max_ohm)?;
        if !(tg.ron_margin >= 1.0) {
            return fail(format!("ron_margin must be at least 1, found {}", tg.ron_margin));
        }
        positive("pfet_ratio", tg.pfet_ratio)?;
        zero_or_positive("route_ohm", tg.route_ohm)?;
        let length = grid_nm("length_um", tg.length_um)?;
        let widest = grid_nm("finger_max_um", tg.finger_max_um)?;
        check_finger("finger_max_um", widest, length)?;
        for (name, device) in [("inverter_nfet", tg.inverter_nfet), ("inverter_pfet", tg.inverter_pfet)] {
            check_finger(name, grid_nm(name, device.width_um)?, grid_nm(name, device.length_um)?)?;
        }
        grid_nm("ring_gap_um", tg.ring_gap_um)?;
        least_ring("ring_width_um", grid_nm("ring_width_um", tg.ring_width_um)?)?;

        least_plate("unit_width_um", grid_nm("unit_width_um", self.hold.unit_width_um)?)?;
        least_plate("unit_length_um", grid_nm("unit_length_um", self.hold.unit_length_um)?)?;
        self.pair.validate()
    }
}

impl TgSized {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_kit(&self.block.kit)?;
        check_name("block name", &self.block.name)?;
        let tg = &self.tg;
        if tg.nfet != NFET || tg.pfet != PFET {
            return fail(format!("the transmission gate is drawn with {NFET} and {PFET} only"));
        }
        check_finger("nfet finger", tg.nfet_finger_width_nm, tg.length_nm)?;
        check_finger("pfet finger", tg.pfet_finger_width_nm, tg.length_nm)?;
        if tg.nfet_fingers == 0 || tg.pfet_fingers == 0 {
            return fail("the transmission gate needs at least one finger of each device");
        }
        check_finger("inverter_nfet", tg.inverter_nfet.width_nm, tg.inverter_nfet.length_nm)?;
        check_finger("inverter_pfet", tg.inverter_pfet.width_nm, tg.inverter_pfet.length_nm)?;
        zero_or_positive("route_ohm", tg.route_ohm)?;
        lengths_on_grid(&[("ring_gap_nm", tg.ring_gap_nm), ("ring_width_nm", tg.ring_width_nm)])?;
        least_ring("ring_width_nm", tg.ring_width_nm)?;

        let cap = &self.hold_cap;
        lengths_on_grid(&[("unit_width_nm", cap.unit_width_nm), ("unit_length_nm", cap.unit_length_nm)])?;
        least_plate("unit_width_nm", cap.unit_width_nm)?;
        least_plate("unit_length_nm", cap.unit_length_nm)?;
        if cap.columns == 0 || cap.rows == 0 {
            return fail("the hold capacitor needs at least one unit plate");
        }
        self.pair.validate()
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;

    pub const GOOD: &str = include_str!("../../designs/tg_sampler.toml");

    fn check(text: &str) -> Result<TgDescription, DescriptionError> {
        let description: TgDescription = toml::from_str(text).map_err(|error| DescriptionError(error.message().to_string()))?;
        description.validate()?;
        Ok(description)
    }

    #[test]
    fn committed_description_passes() {
        let description = check(GOOD).unwrap();
        assert_eq!(description.pair.density_ratio(), 64.0);
        assert_eq!(description.pair.unit_currents(), (8e-6, 0.125e-6));
    }

    #[test]
    fn refusals() {
        let cases = [
            ("kit = \"sky130\"", "kit = \"nokit\"", "nokit"),
            ("input_max_v = 0.9", "input_max_v = 0.3", "input range"),
            ("input_max_v = 0.9", "input_max_v = 2.5", "input range"),
            ("ron_margin = 1.2", "ron_margin = 0.9", "ron_margin"),
            ("pfet_ratio = 1.0 ", "pfet_ratio = 0.0 ", "pfet_ratio"),
            ("route_ohm = 0.0", "route_ohm = -1.0", "route_ohm"),
            ("length_um = 0.5", "length_um = 0.495", "thick-oxide"),
            ("finger_max_um = 5.0", "finger_max_um = 0.415", "finger_max_um"),
            ("ring_width_um = 0.505", "ring_width_um = 0.405", "ring"),
            ("unit_width_um = 11.0", "unit_width_um = 0.995", "capm.1"),
            ("q2_current_ua = 1.0", "q2_current_ua = 64.0", "density ratio"),
            ("q1_units = 1", "q1_units = 1\nq3_units = 2", "q3_units"),
        ];
        for (old, new, expected) in cases {
            assert!(GOOD.contains(old), "{old}");
            let error = check(&GOOD.replacen(old, new, 1)).unwrap_err().0;
            assert!(error.contains(expected), "{new}: {error}");
        }
    }
}
