use serde::{Deserialize, Serialize};

use super::{check_name, fail, grid_nm, lengths_on_grid, positive, DescriptionError};
use crate::layout::mos::NARROWEST;
use crate::layout::rules::{HV_DIFF_SPACE_TAP, HV_GATE_LENGTH, TAP_RING_MIN_WIDTH, VIA2_LANDING};

/// Thick-oxide pfets that the MOS generator can draw.
pub const PFET_DEVICES: &[&str] = &["sky130_fd_pr__pfet_g5v0d10v5"];

/// Finger roles in a mirror placement.
pub const DUMMY: char = 'D';
pub const REFERENCE: char = 'R';
pub const OUT_Q1: char = 'A';
pub const OUT_Q2: char = 'B';

// CHOICE
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct BiasChoice {
    pub cell: String,
    pub device: String,
    pub reference_current_ua: f64,
    pub fingers_per_unit: u32,
    pub dummies_per_end: u32,
    pub sigma_budget_degc: f64,   // whole front end, sampled
    pub switch_path_degc: f64,    // kept for the switch path
    pub iref_compliance_v: f64,   // least voltage the external sink needs on IREF
    pub ring_gap_um: f64,
    pub ring_width_um: f64,
    pub route_width_um: f64,
}

// SIZED
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Bias {
    pub cell: String,
    pub device: String,
    pub reference_current_ua: f64,
    pub finger_width_nm: i64,
    pub finger_length_nm: i64,
    pub placement: String, // one letter per finger, first at the bottom: D dummy, R reference, A to Q1, B to Q2
    pub ring_gap_nm: i64,
    pub ring_width_nm: i64,
    pub route_width_nm: i64,
}

/// Output current of Q1 per output current of Q2, read from a mirror placement.
pub fn current_ratio(placement: &str) -> f64 {
    let count = |role: char| placement.chars().filter(|c| *c == role).count();
    count(OUT_Q1) as f64 / count(OUT_Q2).max(1) as f64
}

impl Bias {
    pub fn count(&self, role: char) -> usize {
        self.placement.chars().filter(|c| *c == role).count()
    }

    /// Positions of one role along the row, first finger 0.
    pub fn positions(&self, role: char) -> Vec<usize> {
        self.placement.char_indices().filter(|(_, c)| *c == role).map(|(i, _)| i).collect()
    }

    pub fn current_ratio(&self) -> f64 {
        current_ratio(&self.placement)
    }

    pub fn fingers_per_unit(&self) -> usize {
        self.count(REFERENCE)
    }
}

// CHECKS
fn check_device(device: &str) -> Result<(), DescriptionError> {
    if !PFET_DEVICES.contains(&device) {
        return fail(format!("mirror device \"{device}\" has no generator"));
    }
    Ok(())
}

impl BiasChoice {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("bias cell", &self.cell)?;
        check_device(&self.device)?;
        positive("reference_current_ua", self.reference_current_ua)?;
        positive("fingers_per_unit", self.fingers_per_unit as f64)?;
        if self.fingers_per_unit % 2 != 0 {
            return fail(format!(
                "fingers_per_unit = {} must be even, so the reference and Q2's output both split about the centre",
                self.fingers_per_unit
            ));
        }
        positive("sigma_budget_degc", self.sigma_budget_degc)?;
        positive("switch_path_degc", self.switch_path_degc)?;
        positive("iref_compliance_v", self.iref_compliance_v)?;
        if self.switch_path_degc >= self.sigma_budget_degc {
            return fail("switch_path_degc leaves nothing of sigma_budget_degc for the mirror and the PNPs");
        }
        grid_nm("ring_gap_um", self.ring_gap_um)?;
        grid_nm("ring_width_um", self.ring_width_um)?;
        grid_nm("route_width_um", self.route_width_um)?;
        Ok(())
    }
}

impl Bias {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("bias cell", &self.cell)?;
        check_device(&self.device)?;
        positive("reference_current_ua", self.reference_current_ua)?;
        lengths_on_grid(&[
            ("finger_width_nm", self.finger_width_nm),
            ("finger_length_nm", self.finger_length_nm),
            ("ring_gap_nm", self.ring_gap_nm),
            ("ring_width_nm", self.ring_width_nm),
            ("route_width_nm", self.route_width_nm),
        ])?;

        // rule limits of the drawn mirror, whose buses also take the core's via2
        for (name, value, limit) in [
            ("finger_width_nm", self.finger_width_nm, NARROWEST),
            ("finger_length_nm", self.finger_length_nm, HV_GATE_LENGTH),
            ("ring_gap_nm", self.ring_gap_nm, HV_DIFF_SPACE_TAP),
            ("ring_width_nm", self.ring_width_nm, TAP_RING_MIN_WIDTH),
            ("route_width_nm", self.route_width_nm, VIA2_LANDING),
        ] {
            if value < limit {
                return fail(format!("{name} = {value} is below the {limit} nm that the rules allow"));
            }
        }
        let roles = [DUMMY, REFERENCE, OUT_Q1, OUT_Q2];
        if self.placement.is_empty() || self.placement.chars().any(|c| !roles.contains(&c)) {
            return fail("mirror placement must be a row of D, R, A and B");
        }
        let fingers = self.count(REFERENCE);
        if fingers == 0 || self.count(OUT_Q2) != fingers || self.count(OUT_Q1) % fingers != 0 || self.count(OUT_Q1) == 0 {
            return fail("mirror placement must hold whole units: as many R as B fingers, and A a multiple of them");
        }
        let reversed: String = self.placement.chars().rev().collect();
        if reversed != self.placement {
            return fail("mirror placement must read the same from both ends, so every role shares one centroid");
        }
        let first = self.placement.chars().next().unwrap_or(' ');
        if first != DUMMY {
            return fail("mirror placement must end in dummies");
        }
        Ok(())
    }
}
