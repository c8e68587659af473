use serde::{Deserialize, Serialize};

use super::{check_name, fail, grid_nm, lengths_on_grid, positive, DescriptionError};

/// Substrate PNPs that the unit generator can draw, with their emitter side in nm.
pub const PNP_DEVICES: &[(&str, i64)] = &[("sky130_fd_pr__pnp_05v5_W3p40L3p40", 3400)];

// CHOICE
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PnpChoice {
    pub cell: String,
    pub device: String,
    pub q1_units: u32,
    pub q2_units: u32,
    pub current_ratio: u32,
    pub ring_gap_um: f64,
    pub ring_width_um: f64,
    pub route_width_um: f64,
}

// SIZED
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PnpArray {
    pub cell: String,
    pub device: String,
    pub placement: Vec<String>, // rows from the top, 1 = Q1, 2 = Q2, 0 = empty
    pub density_ratio: f64,
    pub ring_gap_nm: i64,
    pub ring_width_nm: i64,
    pub route_width_nm: i64,
}

impl PnpArray {
    /// Grid positions (column, row from the bottom) of each role.
    pub fn positions(&self, role: char) -> Vec<(i64, i64)> {
        let rows = self.placement.len() as i64;
        let mut found = Vec::new();
        for (index, row) in self.placement.iter().enumerate() {
            let y = rows - 1 - index as i64;
            for (x, symbol) in row.chars().enumerate() {
                if symbol == role {
                    found.push((x as i64, y));
                }
            }
        }
        found
    }

    pub fn emitter_side_nm(&self) -> i64 {
        PNP_DEVICES
            .iter()
            .find(|(name, _)| *name == self.device)
            .map(|(_, side)| *side)
            .expect("device checked on load")
    }

    /// Units of Q2 per unit of Q1, read from the placement.
    pub fn unit_ratio(&self) -> f64 {
        self.positions('2').len() as f64 / self.positions('1').len().max(1) as f64
    }
}

/// Current density of the Q1 unit against one Q2 unit, from the array's placement and the mirror's.
pub fn density_ratio(array: &PnpArray, mirror_placement: &str) -> f64 {
    super::bias::current_ratio(mirror_placement) * array.unit_ratio()
}

// CHECKS
pub(super) fn check_device(device: &str) -> Result<(), DescriptionError> {
    if !PNP_DEVICES.iter().any(|(name, _)| *name == device) {
        return fail(format!("pnp device \"{device}\" has no generator"));
    }
    Ok(())
}

impl PnpChoice {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("pnp cell", &self.cell)?;
        check_device(&self.device)?;
        positive("q1_units", self.q1_units as f64)?;
        positive("q2_units", self.q2_units as f64)?;
        positive("current_ratio", self.current_ratio as f64)?;
        if self.q1_units != 1 || !(self.q2_units == 4 || self.q2_units == 8) {
            return fail(format!(
                "no common-centroid placement in a 3x3 array for q1_units = {} and q2_units = {} (1 and 4, or 1 and 8)",
                self.q1_units, self.q2_units
            ));
        }
        grid_nm("ring_gap_um", self.ring_gap_um)?;
        grid_nm("ring_width_um", self.ring_width_um)?;
        grid_nm("route_width_um", self.route_width_um)?;
        Ok(())
    }
}

impl PnpArray {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("pnp cell", &self.cell)?;
        check_device(&self.device)?;
        positive("density_ratio", self.density_ratio)?;
        lengths_on_grid(&[
            ("ring_gap_nm", self.ring_gap_nm),
            ("ring_width_nm", self.ring_width_nm),
            ("route_width_nm", self.route_width_nm),
        ])?;
        let square = self.placement.len() == 3 && self.placement.iter().all(|row| row.len() == 3);
        if !square || self.placement.iter().any(|row| row.chars().any(|c| !"012".contains(c))) {
            return fail("placement must be three rows of three of 0, 1 and 2");
        }
        if self.positions('1') != vec![(1, 1)] {
            return fail("placement must hold exactly one Q1 unit, at the centre");
        }
        let q2 = self.positions('2');
        let centroid = q2.iter().fold((0, 0), |sum, (x, y)| (sum.0 + x, sum.1 + y));
        if q2.is_empty() || centroid != (q2.len() as i64, q2.len() as i64) {
            return fail("the Q2 units must share their centroid with Q1");
        }
        Ok(())
    }
}
