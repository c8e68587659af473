use serde::{Deserialize, Serialize};

use super::{check_name, fail, grid_nm, lengths_on_grid, DescriptionError};
use crate::layout::rules::{HV_NWELL_ENCLOSE_NTAP, HV_NWELL_SPACE_PTAP, VIA2_LANDING};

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
        lengths_on_grid(&[("spacing_nm", self.spacing_nm), ("route_width_nm", self.route_width_nm)])?;

        // The array's p+ ring faces the mirror's thick-oxide nwell, which reaches past the mirror's ring,
        // and each route ends in a via2 across its width.
        for (name, value, limit) in [
            ("spacing_nm", self.spacing_nm, HV_NWELL_SPACE_PTAP + HV_NWELL_ENCLOSE_NTAP),
            ("route_width_nm", self.route_width_nm, VIA2_LANDING),
        ] {
            if value < limit {
                return fail(format!("{name} = {value} is below the {limit} nm that the rules allow"));
            }
        }
        Ok(())
    }
}
