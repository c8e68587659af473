use serde::{Deserialize, Serialize};

use super::{check_name, fail, grid_nm, lengths_on_grid, positive, DescriptionError};
use crate::layout::mos::NARROWEST;
use crate::layout::rules::{HV_GATE_LENGTH, TAP_RING_MIN_WIDTH};

pub const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
pub const PFET: &str = "sky130_fd_pr__pfet_g5v0d10v5";

/// Width and length of one finger.
#[derive(Debug, Clone, Copy, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct DeviceChoice {
    pub width_um: f64,
    pub length_um: f64,
}

#[derive(Debug, Clone, Copy, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Device {
    pub width_nm: i64,
    pub length_nm: i64,
}

/// Every device of the bootstrap but the switch, by its role.
#[derive(Debug, Clone, Copy, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Roles<T> {
    pub logic_nfet: T,
    pub logic_pfet: T,   // inverters and NOR gates, whose pfets are in series
    pub nand_pfet: T,
    pub delay_nfet: T,   // first inverter of each slow stage
    pub delay_pfet: T,
    pub bottom_to_emitter: T,
    pub bottom_to_ground: T,
    pub top_charge: T,   // pfet from VDD to the boost capacitor's top plate
    pub top_to_gate: T,
    pub gate_to_ground: T,
    pub shifter_pfet: T, // level shifter on the top plate that turns the charging pfet off
    pub shifter_nfet: T,
}

impl<T: Copy> Roles<T> {
    pub fn named(&self) -> [(&'static str, T); 12] {
        [
            ("logic_nfet", self.logic_nfet),
            ("logic_pfet", self.logic_pfet),
            ("nand_pfet", self.nand_pfet),
            ("delay_nfet", self.delay_nfet),
            ("delay_pfet", self.delay_pfet),
            ("bottom_to_emitter", self.bottom_to_emitter),
            ("bottom_to_ground", self.bottom_to_ground),
            ("top_charge", self.top_charge),
            ("top_to_gate", self.top_to_gate),
            ("gate_to_ground", self.gate_to_ground),
            ("shifter_pfet", self.shifter_pfet),
            ("shifter_nfet", self.shifter_nfet),
        ]
    }
}

/// MiM capacitor as unit plates on one bottom plate.
#[derive(Debug, Clone, Copy, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BoostCap {
    pub unit_width_nm: i64,
    pub unit_length_nm: i64,
    pub columns: u32,
    pub rows: u32,
}

// CHOICE
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BootChoice {
    pub cell: String,
    pub ron_max_ohm: f64,          // specification's limit
    pub ron_margin: f64,           // predicted Ron at the worst point stays under the limit divided by this
    pub boost_min_fraction: f64,   // boosted VGS against VDD at the lowest supply
    pub switch_length_um: f64,
    pub switch_finger_max_um: f64, // widest finger that the layout takes
    pub boost_unit_um: f64,        // side of a square boost plate
    pub gate_parasitic_ff: f64,    // on the gate beside the switch's own gates: junctions and wiring of the layout
    pub top_parasitic_ff: f64,     // on the top plate to ground: wiring and junctions of the boost pfets
    pub route_ohm: f64,            // E to VH through the layout's routes and contacts, beside the channel
    pub devices: Roles<DeviceChoice>,
    pub ring_gap_um: f64,
    pub ring_width_um: f64,
}

// SIZED
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Boot {
    pub cell: String,
    pub nfet: String,
    pub pfet: String,
    pub switch_finger_width_nm: i64,
    pub switch_fingers: u32,
    pub switch_length_nm: i64,
    pub boost_cap: BoostCap,
    pub gate_parasitic_ff: f64,
    pub top_parasitic_ff: f64,
    pub route_ohm: f64,
    pub devices: Roles<Device>,
    pub ring_gap_nm: i64,
    pub ring_width_nm: i64,
}

impl Boot {
    pub fn switch_width_nm(&self) -> i64 {
        self.switch_finger_width_nm * self.switch_fingers as i64
    }
}

// CHECKS
pub(crate) fn check_finger(name: &str, width: i64, length: i64) -> Result<(), DescriptionError> {
    lengths_on_grid(&[(name, width), (name, length)])?;
    if width < NARROWEST {
        return fail(format!("{name} is {width} nm wide, below the {NARROWEST} nm that the generator draws"));
    }
    if length < HV_GATE_LENGTH {
        return fail(format!("{name} is {length} nm long, below the {HV_GATE_LENGTH} nm thick-oxide gate"));
    }
    Ok(())
}

/// The layout's parasitics and route resistance, each zero or positive.
fn check_layout_figures(gate_parasitic_ff: f64, top_parasitic_ff: f64, route_ohm: f64) -> Result<(), DescriptionError> {
    for (name, value) in [("gate_parasitic_ff", gate_parasitic_ff), ("top_parasitic_ff", top_parasitic_ff), ("route_ohm", route_ohm)] {
        if !(value.is_finite() && value >= 0.0) {
            return fail(format!("{name} must be zero or positive, found {value}"));
        }
    }
    Ok(())
}

impl BootChoice {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("boot switch cell", &self.cell)?;
        positive("ron_max_ohm", self.ron_max_ohm)?;
        if !(self.ron_margin >= 1.0) {
            return fail(format!("ron_margin must be at least 1, found {}", self.ron_margin));
        }
        if !(self.boost_min_fraction > 0.0 && self.boost_min_fraction < 1.0) {
            return fail(format!("boost_min_fraction must lie between 0 and 1, found {}", self.boost_min_fraction));
        }
        grid_nm("switch_length_um", self.switch_length_um)?;
        grid_nm("switch_finger_max_um", self.switch_finger_max_um)?;
        grid_nm("boost_unit_um", self.boost_unit_um)?;
        check_layout_figures(self.gate_parasitic_ff, self.top_parasitic_ff, self.route_ohm)?;
        grid_nm("ring_gap_um", self.ring_gap_um)?;
        grid_nm("ring_width_um", self.ring_width_um)?;
        for (name, device) in self.devices.named() {
            let width = grid_nm(name, device.width_um)?;
            let length = grid_nm(name, device.length_um)?;
            check_finger(name, width, length)?;
        }
        Ok(())
    }
}

impl Boot {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("boot switch cell", &self.cell)?;
        if self.nfet != NFET || self.pfet != PFET {
            return fail(format!("the boot switch is drawn with {NFET} and {PFET} only"));
        }
        check_finger("switch finger", self.switch_finger_width_nm, self.switch_length_nm)?;
        if self.switch_fingers == 0 {
            return fail("switch_fingers must be at least 1");
        }
        for (name, device) in self.devices.named() {
            check_finger(name, device.width_nm, device.length_nm)?;
        }
        check_layout_figures(self.gate_parasitic_ff, self.top_parasitic_ff, self.route_ohm)?;
        let cap = &self.boost_cap;
        lengths_on_grid(&[("boost unit width", cap.unit_width_nm), ("boost unit length", cap.unit_length_nm)])?;
        if cap.columns == 0 || cap.rows == 0 {
            return fail("the boost capacitor needs at least one unit plate");
        }
        lengths_on_grid(&[("ring_gap_nm", self.ring_gap_nm), ("ring_width_nm", self.ring_width_nm)])?;
        if self.ring_width_nm < TAP_RING_MIN_WIDTH {
            return fail(format!("ring_width_nm = {} is below {TAP_RING_MIN_WIDTH} nm", self.ring_width_nm));
        }
        Ok(())
    }
}
