use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

pub const KIT: &str = "sky130";
pub const GRID_NM: i64 = 5;

/// Substrate PNPs that the unit generator can draw, with their emitter side in nm.
pub const PNP_DEVICES: &[(&str, i64)] = &[("sky130_fd_pr__pnp_05v5_W3p40L3p40", 3400)];

#[derive(Debug, Clone, PartialEq)]
pub struct DescriptionError(pub String);

impl fmt::Display for DescriptionError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for DescriptionError {}

fn fail<T>(message: impl Into<String>) -> Result<T, DescriptionError> {
    Err(DescriptionError(message.into()))
}

// TYPED DESCRIPTION
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub block: Block,
    pub requirements: Requirements,
    pub pnp: PnpChoice,
}

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Block {
    pub name: String,
    pub kit: String,
}

#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Requirements {
    pub supply_min_v: f64,
    pub supply_max_v: f64,
    pub temp_min_c: f64,
    pub temp_max_c: f64,
    pub sample_rate_hz: f64,
    pub published_swing_mv: f64, // Primary-Auxiliary Temperature Sensing Scheme, Section III-A
}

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

// SIZED DESCRIPTION
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sized {
    pub block: Block,
    pub pnp_array: PnpArray,
}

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
}

// READING
pub fn load(path: &Path) -> Result<Description, DescriptionError> {
    let text = read(path)?;
    let description: Description = parse(path, &text)?;
    description.validate()?;
    Ok(description)
}

pub fn load_sized(path: &Path) -> Result<Sized, DescriptionError> {
    let text = read(path)?;
    let sized: Sized = parse(path, &text)?;
    sized.validate()?;
    Ok(sized)
}

fn read(path: &Path) -> Result<String, DescriptionError> {
    std::fs::read_to_string(path)
        .or_else(|error| fail(format!("{}: cannot read: {error}", path.display())))
}

fn parse<T: serde::de::DeserializeOwned>(path: &Path, text: &str) -> Result<T, DescriptionError> {
    toml::from_str(text).or_else(|error: toml::de::Error| {
        let message = error.message().replace('\n', " ");
        let line = error
            .span()
            .map(|span| format!(" (line {})", text[..span.start].lines().count().max(1)))
            .unwrap_or_default();
        fail(format!("{}: {}{}", path.display(), message.trim(), line))
    })
}

// CHECKS
fn positive(name: &str, value: f64) -> Result<(), DescriptionError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        fail(format!("{name} must be positive, found {value}"))
    }
}

/// A length in um that lies on the 5 nm grid, in nm.
pub fn grid_nm(name: &str, micrometres: f64) -> Result<i64, DescriptionError> {
    positive(name, micrometres)?;
    let nanometres = micrometres * 1000.0;
    let rounded = nanometres.round();
    if (nanometres - rounded).abs() > 1e-6 || rounded as i64 % GRID_NM != 0 {
        return fail(format!("{name} = {micrometres} um is off the {GRID_NM} nm grid"));
    }
    Ok(rounded as i64)
}

fn check_kit(kit: &str) -> Result<(), DescriptionError> {
    if kit != KIT {
        return fail(format!("kit \"{kit}\" is not supported, only \"{KIT}\""));
    }
    Ok(())
}

fn check_device(device: &str) -> Result<(), DescriptionError> {
    if !PNP_DEVICES.iter().any(|(name, _)| *name == device) {
        return fail(format!("pnp device \"{device}\" has no generator"));
    }
    Ok(())
}

fn check_name(what: &str, name: &str) -> Result<(), DescriptionError> {
    let valid = !name.is_empty()
        && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !valid {
        return fail(format!("{what} \"{name}\" is not a valid cell name"));
    }
    Ok(())
}

impl Description {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_kit(&self.block.kit)?;
        check_name("block name", &self.block.name)?;

        let requirements = &self.requirements;
        positive("supply_min_v", requirements.supply_min_v)?;
        positive("supply_max_v", requirements.supply_max_v)?;
        positive("sample_rate_hz", requirements.sample_rate_hz)?;
        positive("published_swing_mv", requirements.published_swing_mv)?;
        if requirements.supply_min_v >= requirements.supply_max_v {
            return fail("supply_min_v must lie below supply_max_v");
        }
        if !(requirements.temp_min_c < requirements.temp_max_c) {
            return fail("temp_min_c must lie below temp_max_c");
        }

        let pnp = &self.pnp;
        check_name("pnp cell", &pnp.cell)?;
        check_device(&pnp.device)?;
        positive("q1_units", pnp.q1_units as f64)?;
        positive("q2_units", pnp.q2_units as f64)?;
        positive("current_ratio", pnp.current_ratio as f64)?;
        if pnp.q1_units != 1 || !(pnp.q2_units == 4 || pnp.q2_units == 8) {
            return fail(format!(
                "no common-centroid placement in a 3x3 array for q1_units = {} and q2_units = {} (1 and 4, or 1 and 8)",
                pnp.q1_units, pnp.q2_units
            ));
        }
        grid_nm("ring_gap_um", pnp.ring_gap_um)?;
        grid_nm("ring_width_um", pnp.ring_width_um)?;
        grid_nm("route_width_um", pnp.route_width_um)?;
        Ok(())
    }
}

impl Sized {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_kit(&self.block.kit)?;
        check_name("block name", &self.block.name)?;
        let array = &self.pnp_array;
        check_name("pnp cell", &array.cell)?;
        check_device(&array.device)?;
        positive("density_ratio", array.density_ratio)?;
        for (name, value) in [
            ("ring_gap_nm", array.ring_gap_nm),
            ("ring_width_nm", array.ring_width_nm),
            ("route_width_nm", array.route_width_nm),
        ] {
            if value <= 0 || value % GRID_NM != 0 {
                return fail(format!("{name} = {value} must be positive and on the {GRID_NM} nm grid"));
            }
        }
        let square = array.placement.len() == 3 && array.placement.iter().all(|row| row.len() == 3);
        if !square || array.placement.iter().any(|row| row.chars().any(|c| !"012".contains(c))) {
            return fail("placement must be three rows of three of 0, 1 and 2");
        }
        if array.positions('1') != vec![(1, 1)] {
            return fail("placement must hold exactly one Q1 unit, at the centre");
        }
        let q2 = array.positions('2');
        let centroid = q2.iter().fold((0, 0), |sum, (x, y)| (sum.0 + x, sum.1 + y));
        if q2.is_empty() || centroid != (q2.len() as i64, q2.len() as i64) {
            return fail("the Q2 units must share their centroid with Q1");
        }
        Ok(())
    }
}

#[cfg(test)]
pub mod tests_support {
    use super::*;

    pub const GOOD: &str = r#"
[block]
name = "magpie_frontend"
kit = "sky130"

[requirements]
supply_min_v = 2.5
supply_max_v = 3.6
temp_min_c = 0.0
temp_max_c = 100.0
sample_rate_hz = 100000.0
published_swing_mv = 36.3

[pnp]
cell = "magpie_pnp_array"
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
q1_units = 1
q2_units = 8
current_ratio = 8
ring_gap_um = 1.0
ring_width_um = 0.505
route_width_um = 1.0
"#;

    pub fn array(placement: [&str; 3]) -> PnpArray {
        PnpArray {
            cell: "magpie_pnp_array".into(),
            device: PNP_DEVICES[0].0.into(),
            placement: placement.iter().map(|row| row.to_string()).collect(),
            density_ratio: 64.0,
            ring_gap_nm: 1000,
            ring_width_nm: 505,
            route_width_nm: 1000,
        }
    }

    pub fn good() -> Description {
        let description: Description = toml::from_str(GOOD).unwrap();
        description.validate().unwrap();
        description
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use super::tests_support::{array, GOOD};


    fn check(text: &str) -> Result<Description, DescriptionError> {
        let description: Description = parse(Path::new("case.toml"), text)?;
        description.validate()?;
        Ok(description)
    }

    fn error_of(text: &str) -> String {
        let message = check(text).expect_err("must fail").0;
        assert!(!message.contains('\n'), "one line: {message}");
        message
    }

    #[test]
    fn good_description_passes() {
        let description = check(GOOD).unwrap();
        assert_eq!(description.pnp.q2_units, 8);
    }

    #[test]
    fn unknown_key_fails() {
        let text = GOOD.replace("q1_units = 1", "q1_units = 1\nq3_units = 2");
        assert!(error_of(&text).contains("q3_units"));
    }

    #[test]
    fn missing_value_fails() {
        let text = GOOD.replace("ring_gap_um = 1.0\n", "");
        assert!(error_of(&text).contains("ring_gap_um"));
    }

    #[test]
    fn zero_and_negative_sizes_fail() {
        assert!(error_of(&GOOD.replace("ring_width_um = 0.505", "ring_width_um = 0.0")).contains("positive"));
        assert!(error_of(&GOOD.replace("route_width_um = 1.0", "route_width_um = -1.0")).contains("positive"));
        assert!(error_of(&GOOD.replace("current_ratio = 8", "current_ratio = 0")).contains("positive"));
    }

    #[test]
    fn off_grid_fails_and_on_grid_passes() {
        assert!(error_of(&GOOD.replace("ring_width_um = 0.505", "ring_width_um = 0.507")).contains("grid"));
        assert!(error_of(&GOOD.replace("ring_gap_um = 1.0", "ring_gap_um = 1.0001")).contains("grid"));
        check(&GOOD.replace("ring_width_um = 0.505", "ring_width_um = 0.51")).unwrap();
    }

    #[test]
    fn other_kit_fails() {
        assert!(error_of(&GOOD.replace("kit = \"sky130\"", "kit = \"nokit\"")).contains("nokit"));
    }

    #[test]
    fn unit_counts_without_centroid_fail() {
        assert!(error_of(&GOOD.replace("q2_units = 8", "q2_units = 7")).contains("common-centroid"));
        check(&GOOD.replace("q2_units = 8", "q2_units = 4")).unwrap();
    }

    #[test]
    fn grid_conversion() {
        assert_eq!(grid_nm("x", 0.505).unwrap(), 505);
        assert_eq!(grid_nm("x", 3.4).unwrap(), 3400);
        assert!(grid_nm("x", 0.0025).is_err());
    }

    fn sized(placement: [&str; 3]) -> Sized {
        Sized {
            block: Block { name: "magpie_frontend".into(), kit: KIT.into() },
            pnp_array: array(placement),
        }
    }

    #[test]
    fn sized_placement_checks() {
        sized(["222", "212", "222"]).validate().unwrap();
        sized(["020", "212", "020"]).validate().unwrap();
        assert!(sized(["222", "221", "222"]).validate().is_err());
        assert!(sized(["220", "212", "222"]).validate().is_err());
        assert!(sized(["22", "212", "222"]).validate().is_err());
    }

    #[test]
    fn positions_count_rows_from_the_bottom() {
        let array = sized(["200", "010", "000"]).pnp_array;
        assert_eq!(array.positions('2'), vec![(0, 2)]);
        assert_eq!(array.positions('1'), vec![(1, 1)]);
    }
}
