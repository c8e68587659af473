use serde::{Deserialize, Serialize};

use super::{grid_nm, lengths_on_grid, DescriptionError};

// CHOICE
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct FrontendChoice {
    pub spacing_um: f64,     // between the switch pair, the core and the side routes
    pub route_width_um: f64,
}

// SIZED
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Frontend {
    pub spacing_nm: i64,
    pub route_width_nm: i64,
}

impl FrontendChoice {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        grid_nm("spacing_um", self.spacing_um)?;
        grid_nm("route_width_um", self.route_width_um)?;
        Ok(())
    }
}

impl Frontend {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        lengths_on_grid(&[("spacing_nm", self.spacing_nm), ("route_width_nm", self.route_width_nm)])
    }
}
