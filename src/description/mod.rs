use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

pub mod array;
pub mod bias;
pub mod boot;
pub mod capacitors;
pub mod core;
pub mod frontend;
pub mod pair;
pub mod tg;

pub use array::{density_ratio, PnpArray, PnpChoice, PNP_DEVICES};
pub use bias::{Bias, BiasChoice};
pub use boot::{Boot, BootChoice};
pub use capacitors::{Capacitor, CapacitorChoice};
pub use core::{Core, CoreChoice};
pub use frontend::{Frontend, FrontendChoice};
pub use pair::{Pair, PairChoice};
pub use tg::{TgDescription, TgSized};

pub const KIT: &str = "sky130";
pub const GRID_NM: i64 = 5;

/// Relative tolerance of a derived figure against the value its sizes give.
pub const DERIVED_TOLERANCE: f64 = 1e-9;

#[derive(Debug, Clone, PartialEq)]
pub struct DescriptionError(pub String);

impl fmt::Display for DescriptionError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for DescriptionError {}

pub(crate) fn fail<T>(message: impl Into<String>) -> Result<T, DescriptionError> {
    Err(DescriptionError(message.into()))
}

// TYPED DESCRIPTION
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub block: Block,
    pub requirements: Requirements,
    pub pnp: PnpChoice,
    pub bias: BiasChoice,
    pub core: CoreChoice,
    pub capacitors: CapacitorChoice,
    pub boot: BootChoice,
    pub pair: PairChoice,
    pub frontend: FrontendChoice,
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

// SIZED DESCRIPTION
#[derive(Debug, Clone, Deserialize, Serialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sized {
    pub block: Block,
    pub pnp_array: PnpArray,
    pub bias: Bias,
    pub core: Core,
    pub hold_cap: Capacitor,
    pub emitter_cap: Capacitor,
    pub boot: Boot,
    pub pair: Pair,
    pub frontend: Frontend,
}

// READING
pub fn load(path: &Path) -> Result<Description, DescriptionError> {
    checked(path, &read(path)?, Description::validate)
}

/// Parsed and validated, or the one error line of either.
fn checked<T: serde::de::DeserializeOwned>(path: &Path, text: &str, validate: fn(&T) -> Result<(), DescriptionError>) -> Result<T, DescriptionError> {
    let value: T = parse(path, text)?;
    validate(&value)?;
    Ok(value)
}

/// A description of either block; a [tg] table marks the transmission-gate sampler.
#[derive(Debug, Clone, PartialEq)]
pub enum Design {
    Frontend(Description),
    Tg(TgDescription),
}

/// A sized description of either block.
#[derive(Debug, Clone, PartialEq)]
pub enum SizedDesign {
    Frontend(Sized),
    Tg(TgSized),
}

impl SizedDesign {
    pub fn name(&self) -> &str {
        match self {
            SizedDesign::Frontend(sized) => &sized.block.name,
            SizedDesign::Tg(sized) => &sized.block.name,
        }
    }
}

fn is_tg(path: &Path, text: &str) -> Result<bool, DescriptionError> {
    let table: toml::Table = parse(path, text)?;
    Ok(table.contains_key("tg"))
}

pub fn load_design(path: &Path) -> Result<Design, DescriptionError> {
    let text = read(path)?;
    if is_tg(path, &text)? {
        Ok(Design::Tg(checked(path, &text, TgDescription::validate)?))
    } else {
        Ok(Design::Frontend(checked(path, &text, Description::validate)?))
    }
}

pub fn load_sized_design(path: &Path) -> Result<SizedDesign, DescriptionError> {
    let text = read(path)?;
    if is_tg(path, &text)? {
        Ok(SizedDesign::Tg(checked(path, &text, TgSized::validate)?))
    } else {
        Ok(SizedDesign::Frontend(checked(path, &text, Sized::validate)?))
    }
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
pub(crate) fn positive(name: &str, value: f64) -> Result<(), DescriptionError> {
    if value.is_finite() && value > 0.0 {
        Ok(())
    } else {
        fail(format!("{name} must be positive, found {value}"))
    }
}

/// Sized lengths in nm, each positive and on the grid.
pub(crate) fn lengths_on_grid(lengths: &[(&str, i64)]) -> Result<(), DescriptionError> {
    for (name, value) in lengths {
        if *value <= 0 || value % GRID_NM != 0 {
            return fail(format!("{name} = {value} must be positive and on the {GRID_NM} nm grid"));
        }
    }
    Ok(())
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

/// A figure of the sized description against the value that its own sizes give.
pub(crate) fn derived(name: &str, found: f64, given: f64, source: &str) -> Result<(), DescriptionError> {
    if (found - given).abs() <= DERIVED_TOLERANCE * given.abs() {
        Ok(())
    } else {
        fail(format!("{name} = {found} disagrees with {source}, which give {given}"))
    }
}

pub(crate) fn check_kit(kit: &str) -> Result<(), DescriptionError> {
    if kit != KIT {
        return fail(format!("kit \"{kit}\" is not supported, only \"{KIT}\""));
    }
    Ok(())
}

pub(crate) fn check_name(what: &str, name: &str) -> Result<(), DescriptionError> {
    let valid = !name.is_empty()
        && name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !valid {
        return fail(format!("{what} \"{name}\" is not a valid cell name"));
    }
    Ok(())
}

/// Supply and temperature ranges of a description's requirements.
pub(crate) fn check_ranges(supply_min: f64, supply_max: f64, temp_min: f64, temp_max: f64) -> Result<(), DescriptionError> {
    positive("supply_min_v", supply_min)?;
    positive("supply_max_v", supply_max)?;
    if supply_min >= supply_max {
        return fail("supply_min_v must lie below supply_max_v");
    }
    if !(temp_min < temp_max) {
        return fail("temp_min_c must lie below temp_max_c");
    }
    Ok(())
}

impl Description {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_kit(&self.block.kit)?;
        check_name("block name", &self.block.name)?;

        let requirements = &self.requirements;
        check_ranges(requirements.supply_min_v, requirements.supply_max_v, requirements.temp_min_c, requirements.temp_max_c)?;
        positive("sample_rate_hz", requirements.sample_rate_hz)?;
        positive("published_swing_mv", requirements.published_swing_mv)?;
        self.pnp.validate()?;
        self.bias.validate()?;
        self.core.validate()?;
        self.capacitors.validate()?;
        self.boot.validate()?;
        self.pair.validate()?;
        self.frontend.validate()?;
        Ok(())
    }
}

impl Sized {
    pub fn validate(&self) -> Result<(), DescriptionError> {
        check_kit(&self.block.kit)?;
        check_name("block name", &self.block.name)?;
        self.pnp_array.validate()?;
        self.bias.validate()?;
        self.core.validate()?;
        self.hold_cap.validate()?;
        self.emitter_cap.validate()?;
        self.boot.validate()?;
        self.pair.validate()?;
        self.frontend.validate()?;

        // figures derived from the sizes must agree with them
        derived(
            "density_ratio",
            self.pnp_array.density_ratio,
            density_ratio(&self.pnp_array, &self.bias.placement),
            "the placements of the mirror and the array",
        )?;
        let cells = [&self.pnp_array.cell, &self.bias.cell, &self.core.cell, &self.hold_cap.cell, &self.emitter_cap.cell, &self.boot.cell, &self.pair.cell, &self.block.name];
        if cells.iter().enumerate().any(|(i, a)| cells[..i].contains(a)) {
            return fail("every cell of the block needs a name of its own");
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

[bias]
cell = "magpie_bias"
device = "sky130_fd_pr__pfet_g5v0d10v5"
reference_current_ua = 1.0
fingers_per_unit = 2
dummies_per_end = 1
sigma_budget_degc = 0.5
switch_path_degc = 0.2
iref_compliance_v = 0.5
ring_gap_um = 0.5
ring_width_um = 0.505
route_width_um = 0.5

[core]
cell = "magpie_dveb_core"
spacing_um = 2.0
route_width_um = 1.0

[capacitors]
hold_pf = 2.5
emitter_pf = 5.0
unit_width_um = 11.0
unit_length_um = 11.0
hold_cell = "magpie_hold_cap"
emitter_cell = "magpie_emitter_cap"

# BOOT SWITCH
[boot]
cell = "magpie_boot_switch"
ron_max_ohm = 500.0
ron_margin = 1.2
boost_min_fraction = 0.95
switch_length_um = 0.5
switch_finger_max_um = 6.0
boost_unit_um = 11.0
gate_parasitic_ff = 10.0
top_parasitic_ff = 30.0
route_ohm = 0.0
ring_gap_um = 0.5
ring_width_um = 0.505

[boot.devices]
logic_nfet = { width_um = 1.0, length_um = 0.5 }
logic_pfet = { width_um = 2.0, length_um = 0.5 }
nand_pfet = { width_um = 1.0, length_um = 0.5 }
delay_nfet = { width_um = 0.42, length_um = 4.0 }
delay_pfet = { width_um = 0.42, length_um = 4.0 }
bottom_to_emitter = { width_um = 2.0, length_um = 0.5 }
bottom_to_ground = { width_um = 2.0, length_um = 0.5 }
top_charge = { width_um = 1.0, length_um = 1.0 }
top_to_gate = { width_um = 1.0, length_um = 0.5 }
gate_to_ground = { width_um = 2.0, length_um = 0.5 }
shifter_pfet = { width_um = 0.42, length_um = 0.5 }
shifter_nfet = { width_um = 0.84, length_um = 0.5 }

# SWITCH PAIR
[pair]
cell = "magpie_switch_pair"
spacing_um = 2.0
route_width_um = 1.0

# WHOLE BLOCK
[frontend]
spacing_um = 2.0
route_width_um = 1.0
"#;

    pub fn boot() -> boot::Boot {
        let device = |width_nm, length_nm| boot::Device { width_nm, length_nm };
        boot::Boot {
            cell: "magpie_boot_switch".into(),
            nfet: boot::NFET.into(),
            pfet: boot::PFET.into(),
            switch_finger_width_nm: 5000,
            switch_fingers: 2,
            switch_length_nm: 500,
            boost_cap: boot::BoostCap { unit_width_nm: 10000, unit_length_nm: 10000, columns: 2, rows: 2 },
            gate_parasitic_ff: 10.0,
            top_parasitic_ff: 30.0,
            route_ohm: 0.0,
            devices: boot::Roles {
                logic_nfet: device(1000, 500),
                logic_pfet: device(2000, 500),
                nand_pfet: device(1000, 500),
                delay_nfet: device(420, 4000),
                delay_pfet: device(420, 4000),
                bottom_to_emitter: device(2000, 500),
                bottom_to_ground: device(2000, 500),
                top_charge: device(1000, 1000),
                top_to_gate: device(1000, 500),
                gate_to_ground: device(2000, 500),
                shifter_pfet: device(420, 500),
                shifter_nfet: device(840, 500),
            },
            ring_gap_nm: 500,
            ring_width_nm: 505,
        }
    }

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

    pub fn bias(placement: &str) -> Bias {
        Bias {
            cell: "magpie_bias".into(),
            device: "sky130_fd_pr__pfet_g5v0d10v5".into(),
            reference_current_ua: 1.0,
            finger_width_nm: 2250,
            finger_length_nm: 18000,
            placement: placement.into(),
            ring_gap_nm: 500,
            ring_width_nm: 505,
            route_width_nm: 500,
        }
    }

    pub fn core() -> Core {
        Core { cell: "magpie_dveb_core".into(), spacing_nm: 2000, route_width_nm: 1000 }
    }

    pub fn capacitor(cell: &str, columns: u32, rows: u32) -> Capacitor {
        Capacitor { cell: cell.into(), unit_width_nm: 11000, unit_length_nm: 11000, columns, rows }
    }

    pub const MIRROR: &str = "DAAAAAAAABRRBAAAAAAAAD";

    pub fn sized() -> Sized {
        Sized {
            block: Block { name: "magpie_frontend".into(), kit: KIT.into() },
            pnp_array: array(["222", "212", "222"]),
            bias: bias(MIRROR),
            core: core(),
            hold_cap: capacitor("magpie_hold_cap", 4, 3),
            emitter_cap: capacitor("magpie_emitter_cap", 5, 5),
            boot: boot(),
            pair: Pair { cell: "magpie_switch_pair".into(), spacing_nm: 2000, route_width_nm: 1000 },
            frontend: Frontend { spacing_nm: 2000, route_width_nm: 1000 },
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
    use super::tests_support::{self, array, bias, GOOD, MIRROR};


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
        let mut sized = tests_support::sized();
        sized.pnp_array = array(placement);
        sized.pnp_array.density_ratio = density_ratio(&sized.pnp_array, MIRROR);
        sized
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

    #[test]
    fn density_ratio_must_follow_the_sizes() {
        let mut sized = tests_support::sized();
        sized.validate().unwrap();
        sized.pnp_array.density_ratio = 32.0;
        let error = sized.validate().unwrap_err().0;
        assert_eq!(error, "density_ratio = 32 disagrees with the placements of the mirror and the array, which give 64");

        // either placement moves the figure
        let mut sized = tests_support::sized();
        sized.bias.placement = "DAAAABRRBAAAAD".into();
        assert!(sized.validate().unwrap_err().0.contains("density_ratio = 64 disagrees"));
        sized.pnp_array.density_ratio = 32.0;
        sized.validate().unwrap();
        let mut sized = tests_support::sized();
        sized.pnp_array = array(["020", "212", "020"]);
        assert!(sized.validate().unwrap_err().0.contains("which give 32"));
    }

    #[test]
    fn density_ratio_tolerance() {
        let mut sized = tests_support::sized();
        sized.pnp_array.density_ratio = 64.0 * (1.0 + 0.5 * DERIVED_TOLERANCE);
        sized.validate().unwrap();
        sized.pnp_array.density_ratio = 64.0 * (1.0 - 0.5 * DERIVED_TOLERANCE);
        sized.validate().unwrap();
        sized.pnp_array.density_ratio = 64.0 * (1.0 + 2.0 * DERIVED_TOLERANCE);
        assert!(sized.validate().unwrap_err().0.contains("density_ratio"));
        sized.pnp_array.density_ratio = f64::NAN;
        assert!(sized.validate().unwrap_err().0.contains("density_ratio"));
    }

    #[test]
    fn written_sized_description_reads_back() {
        for (rows, mirror) in [(["222", "212", "222"], MIRROR), (["020", "212", "020"], "DAAABRRBAAAD"), (["222", "212", "222"], "DDAAAAAABBRRRRBBAAAAAADD")] {
            let mut sized = tests_support::sized();
            sized.bias = bias(mirror);
            sized.pnp_array = array(rows);
            sized.pnp_array.density_ratio = density_ratio(&sized.pnp_array, mirror);
            sized.validate().unwrap();
            let text = toml::to_string(&sized).unwrap();
            let read: Sized = parse(Path::new("case.sized.toml"), &text).unwrap();
            read.validate().unwrap();
            assert_eq!(read, sized);
        }
    }

    #[test]
    fn odd_fingers_per_unit_fail() {
        assert!(error_of(&GOOD.replace("fingers_per_unit = 2", "fingers_per_unit = 3")).contains("fingers_per_unit = 3 must be even"));
        check(&GOOD.replace("fingers_per_unit = 2", "fingers_per_unit = 4")).unwrap();
    }

    #[test]
    fn mirror_placement_checks() {
        bias(MIRROR).validate().unwrap();
        assert!(bias("DAAAAAAAABRBRAAAAAAAAD").validate().unwrap_err().0.contains("both ends"));
        assert!(bias("AAAAAAAABRRBAAAAAAAA").validate().unwrap_err().0.contains("dummies"));
        assert!(bias("DAAAAAAABRRBAAAAAAAD").validate().is_ok()); // A = 14 is a multiple of 2
        assert!(bias("DAAAAAAAAABRBAAAAAAAAAD").validate().unwrap_err().0.contains("whole units"));
        assert!(bias("DAAAAXAAAAD").validate().unwrap_err().0.contains("row of"));
        let mirror = bias(MIRROR);
        assert_eq!(mirror.current_ratio(), 8.0);
        assert_eq!(mirror.positions('R'), vec![10, 11]);
    }

    #[test]
    fn mirror_sizes_at_their_rule_limits() {
        let at = |change: &dyn Fn(&mut Bias)| {
            let mut mirror = bias(MIRROR);
            change(&mut mirror);
            mirror.validate()
        };
        at(&|m| m.finger_width_nm = 420).unwrap();
        assert!(at(&|m| m.finger_width_nm = 415).unwrap_err().0.contains("finger_width_nm"));
        at(&|m| m.finger_length_nm = 500).unwrap();
        assert!(at(&|m| m.finger_length_nm = 495).unwrap_err().0.contains("finger_length_nm"));
        at(&|m| m.ring_gap_nm = 270).unwrap();
        assert!(at(&|m| m.ring_gap_nm = 265).unwrap_err().0.contains("ring_gap_nm"));
        at(&|m| m.ring_width_nm = 410).unwrap();
        assert!(at(&|m| m.ring_width_nm = 405).unwrap_err().0.contains("ring_width_nm"));
        at(&|m| m.route_width_nm = 370).unwrap();
        assert!(at(&|m| m.route_width_nm = 365).unwrap_err().0.contains("route_width_nm"));
    }

    #[test]
    fn core_spacing_at_its_rule_limit() {
        let mut core = tests_support::core();
        core.spacing_nm = 760;
        core.validate().unwrap();
        core.spacing_nm = 755;
        assert!(core.validate().unwrap_err().0.contains("spacing_nm"));
        core.spacing_nm = 2000;
        core.route_width_nm = 370;
        core.validate().unwrap();
        core.route_width_nm = 365;
        assert!(core.validate().unwrap_err().0.contains("route_width_nm"));
    }

    #[test]
    fn cell_names_must_differ() {
        let mut sized = tests_support::sized();
        sized.core.cell = "magpie_bias".into();
        assert!(sized.validate().unwrap_err().0.contains("name of its own"));
        let mut sized = tests_support::sized();
        sized.emitter_cap.cell = "magpie_hold_cap".into();
        assert!(sized.validate().unwrap_err().0.contains("name of its own"));
        let text = GOOD.replace("emitter_cell = \"magpie_emitter_cap\"", "emitter_cell = \"magpie_hold_cap\"");
        assert!(error_of(&text).contains("names of their own"));
    }

    #[test]
    fn capacitor_unit_at_capm_1() {
        check(&GOOD.replace("unit_width_um = 11.0", "unit_width_um = 1.0")).unwrap();
        assert!(error_of(&GOOD.replace("unit_width_um = 11.0", "unit_width_um = 0.995")).contains("capm.1"));
        assert!(error_of(&GOOD.replace("unit_length_um = 11.0", "unit_length_um = 0.995")).contains("unit_length_um"));
        assert!(error_of(&GOOD.replace("unit_length_um = 11.0", "unit_length_um = 11.002")).contains("grid"));
        assert!(error_of(&GOOD.replace("hold_pf = 2.5", "hold_pf = 0.0")).contains("hold_pf"));
        assert!(error_of(&GOOD.replace("emitter_pf = 5.0", "emitter_pf = -5.0")).contains("emitter_pf"));
        assert!(error_of(&GOOD.replace("hold_pf = 2.5\n", "")).contains("hold_pf"));
    }

    #[test]
    fn sized_capacitor_checks() {
        let at = |change: &dyn Fn(&mut Capacitor)| {
            let mut sized = tests_support::sized();
            change(&mut sized.hold_cap);
            sized.validate()
        };
        at(&|c| c.unit_width_nm = 1000).unwrap();
        assert!(at(&|c| c.unit_width_nm = 995).unwrap_err().0.contains("unit_width_nm"));
        assert!(at(&|c| c.unit_length_nm = 995).unwrap_err().0.contains("unit_length_nm"));
        assert!(at(&|c| c.unit_length_nm = 11002).unwrap_err().0.contains("grid"));
        assert!(at(&|c| c.columns = 0).unwrap_err().0.contains("columns"));
        assert!(at(&|c| c.rows = 0).unwrap_err().0.contains("rows"));
    }
}
