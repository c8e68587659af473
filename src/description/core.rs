use serde::{Deserialize, Serialize};

use super::{check_name, fail, grid_nm, DescriptionError, GRID_NM};

// CHOICE
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CoreChoice {
    pub cell: String,
    pub spacing_um: f64,     // between the mirror's ring and the array's ring
    pub route_width_um: f64,
}

// SIZED
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Core {
    pub cell: String,
    pub spacing_nm: i64,
    pub route_width_nm: i64,
}

impl CoreChoice {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("core cell", &self.cell)?;
        grid_nm("spacing_um", self.spacing_um)?;
        grid_nm("route_width_um", self.route_width_um)?;
        Ok(())
    }
}

impl Core {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_name("core cell", &self.cell)?;
        for (name, value) in [("spacing_nm", self.spacing_nm), ("route_width_nm", self.route_width_nm)] {
            if value <= 0 || value % GRID_NM != 0 {
                return fail(format!("{name} = {value} must be positive and on the {GRID_NM} nm grid"));
            }
        }
        Ok(())
    }
}
