use serde::{Deserialize, Serialize};

use super::{check_name, grid_nm, lengths_on_grid, DescriptionError};

// CHOICE
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PairChoice {
    pub cell: String,
    pub spacing_um: f64,     // between neighbouring sub-cells
    pub route_width_um: f64,
}

// SIZED
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Pair {
    pub cell: String,
    pub spacing_nm: i64,
    pub route_width_nm: i64,
}

impl PairChoice {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("switch pair cell", &self.cell)?;
        grid_nm("spacing_um", self.spacing_um)?;
        grid_nm("route_width_um", self.route_width_um)?;
        Ok(())
    }
}

impl Pair {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("switch pair cell", &self.cell)?;
        lengths_on_grid(&[("spacing_nm", self.spacing_nm), ("route_width_nm", self.route_width_nm)])
    }
}
