use serde::{Deserialize, Serialize};

use super::{check_name, fail, grid_nm, lengths_on_grid, positive, DescriptionError};
use crate::layout::mim::MimArray;
use crate::layout::rules::CAPM_WIDTH;

// CHOICE
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CapacitorChoice {
    pub hold_pf: f64,    // on each hold node, at the low MiM corner
    pub emitter_pf: f64, // on each emitter, at the low MiM corner
    pub unit_width_um: f64,
    pub unit_length_um: f64,
    pub hold_cell: String,
    pub emitter_cell: String,
}

// SIZED
/// One cap_mim_m3_1 array, as [hold_cap] and [emitter_cap] of the sized description.
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Capacitor {
    pub cell: String,
    pub unit_width_nm: i64,
    pub unit_length_nm: i64,
    pub columns: u32,
    pub rows: u32,
}

impl Capacitor {
    pub fn array(&self) -> MimArray {
        MimArray::new(self.unit_width_nm, self.unit_length_nm, self.columns as i64, self.rows as i64)
    }
}

// CHECKS
fn least_unit(name: &str, value_nm: i64) -> Result<(), DescriptionError> {
    if value_nm < CAPM_WIDTH {
        return fail(format!("{name} = {value_nm} nm is below the {CAPM_WIDTH} nm that capm.1 allows"));
    }
    Ok(())
}

impl CapacitorChoice {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("hold capacitor cell", &self.hold_cell)?;
        check_name("emitter capacitor cell", &self.emitter_cell)?;
        positive("hold_pf", self.hold_pf)?;
        positive("emitter_pf", self.emitter_pf)?;
        least_unit("unit_width_um", grid_nm("unit_width_um", self.unit_width_um)?)?;
        least_unit("unit_length_um", grid_nm("unit_length_um", self.unit_length_um)?)?;
        if self.hold_cell == self.emitter_cell {
            return fail("hold_cell and emitter_cell need names of their own");
        }
        Ok(())
    }
}

impl Capacitor {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("capacitor cell", &self.cell)?;
        lengths_on_grid(&[("unit_width_nm", self.unit_width_nm), ("unit_length_nm", self.unit_length_nm)])?;
        least_unit("unit_width_nm", self.unit_width_nm)?;
        least_unit("unit_length_nm", self.unit_length_nm)?;
        positive("columns", self.columns as f64)?;
        positive("rows", self.rows as f64)?;
        Ok(())
    }
}
