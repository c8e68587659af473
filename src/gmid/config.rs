use std::path::Path;

use anyhow::{bail, Result};
use serde::Deserialize;

/// The only kit under $PDK_ROOT that the tool runs on.
pub const KIT: &str = "sky130A";

/// Sections of the kit's combined library that a table may use.
pub const CORNERS: &[&str] = &["tt", "ss", "ff", "sf", "fs"];

// LIMITS
/// Grid points of one MOS table, so one run stays within minutes.
pub const MAX_MOS_POINTS: usize = 1_000_000;
/// Points of the PNP's emitter-current sweep.
pub const MAX_PNP_POINTS: usize = 1000;
/// Longest that one ngspice run may take.
pub const MAX_TIMEOUT_S: f64 = 3600.0;
/// Temperatures that the kit's models are characterised for, in degrees C.
pub const TEMP_RANGE_C: (f64, f64) = (-40.0, 150.0);
/// The drawing grid; a bin's last width lies at most this far below the next bin's edge, in um.
pub const EDGE_STEP_UM: f64 = 0.005;
/// Largest magnitude of a terminal voltage, in V.
pub const MAX_VOLTAGE: f64 = 10.0;

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Config {
    pub kit: String,
    pub corners: Vec<String>,
    pub temperatures_c: Vec<f64>,
    pub spice_options: String, // one .option line in every deck
    pub run_timeout_s: f64,
    pub mos: Vec<MosSweep>,
    pub pnp: PnpSweep,
}

#[derive(Debug, Clone, Copy, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Polarity {
    Nmos,
    Pmos,
}

impl Polarity {
    pub fn name(self) -> &'static str {
        match self {
            Polarity::Nmos => "nmos",
            Polarity::Pmos => "pmos",
        }
    }

    /// Sign of the gate and drain voltages against the source.
    pub fn sign(self) -> f64 {
        match self {
            Polarity::Nmos => 1.0,
            Polarity::Pmos => -1.0,
        }
    }
}

/// An evenly spaced sweep from start to stop, both included.
#[derive(Debug, Clone, Copy, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Sweep {
    /// Number of points; the sweep must end on a whole step.
    pub fn points(&self) -> Result<usize> {
        let Sweep { start, stop, step } = *self;
        if !(start.is_finite() && stop.is_finite() && step.is_finite() && step > 0.0 && stop > start) {
            bail!("the sweep {start} to {stop} by {step} must rise by a positive step");
        }
        let steps = (stop - start) / step;
        if steps > 1e9 {
            bail!("the sweep {start} to {stop} by {step} has more than 1e9 points");
        }
        if (steps - steps.round()).abs() > 1e-6 {
            bail!("the sweep {start} to {stop} by {step} does not end on a whole step");
        }
        Ok(steps.round() as usize + 1)
    }

    pub fn value(&self, index: usize) -> f64 {
        self.start + index as f64 * self.step
    }
}

/// One MOS device's grid; pfet voltages are magnitudes (VSG, VSD, VBS).
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MosSweep {
    pub device: String,
    pub polarity: Polarity,
    pub widths_um: Vec<f64>,
    pub w_bin_edges_um: Vec<f64>, // the kit's bin edges inside the widths, each with a width one grid step below it
    pub lengths_um: Vec<f64>,
    pub vsb_v: Vec<f64>, // evenly spaced
    pub vgs_v: Sweep,
    pub vds_lin_v: f64,
    pub vds_sat_v: f64,
}

/// The PNP unit, emitter forced by a current source, base and collector on VSS.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PnpSweep {
    pub device: String,
    pub ie_start_a: f64,
    pub ie_stop_a: f64,
    pub points_per_decade: u32,
    pub fit_ie_a: [f64; 2], // currents between which the summary fits n and IS
}

impl PnpSweep {
    pub fn points(&self) -> Result<usize> {
        let (start, stop) = (self.ie_start_a, self.ie_stop_a);
        if !(start.is_finite() && stop.is_finite() && start > 0.0 && stop > start) {
            bail!("pnp: ie_start_a = {start} and ie_stop_a = {stop} must be positive and rising");
        }
        if self.points_per_decade == 0 {
            bail!("pnp: points_per_decade must be positive");
        }
        let steps = (stop / start).log10() * self.points_per_decade as f64;
        if (steps - steps.round()).abs() > 1e-6 {
            bail!("pnp: ie_stop_a = {stop} is not a whole number of steps above ie_start_a = {start}");
        }
        let points = steps.round() as usize + 1;
        if points > MAX_PNP_POINTS {
            bail!("pnp: {points} points, more than the {MAX_PNP_POINTS} allowed");
        }
        Ok(points)
    }

    /// The forced emitter current at sweep point `index`.
    pub fn current(&self, index: usize) -> f64 {
        self.ie_start_a * 10f64.powf(index as f64 / self.points_per_decade as f64)
    }
}

// READING
pub fn load(path: &Path) -> Result<Config> {
    let text = std::fs::read_to_string(path).map_err(|error| anyhow::anyhow!("{}: cannot read: {error}", path.display()))?;
    let config = parse(&text).map_err(|error| anyhow::anyhow!("{}: {error}", path.display()))?;
    Ok(config)
}

pub fn parse(text: &str) -> Result<Config> {
    let config: Config = toml::from_str(text).map_err(|error: toml::de::Error| {
        let line = error.span().map(|span| format!(" (line {})", text[..span.start].matches('\n').count() + 1)).unwrap_or_default();
        anyhow::anyhow!("{}{line}", error.message().replace('\n', " ").trim())
    })?;
    config.validate()?;
    Ok(config)
}

// CHECKS
/// A name that can stand in a netlist and a file name.
fn check_name(what: &str, name: &str) -> Result<()> {
    let valid = name.chars().next().is_some_and(|c| c.is_ascii_alphabetic())
        && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
    if !valid {
        bail!("{what} \"{name}\" is not a valid device name");
    }
    Ok(())
}

fn check_rising(what: &str, values: &[f64], least: f64) -> Result<()> {
    if values.is_empty() {
        bail!("{what} is empty");
    }
    if values.iter().any(|value| !value.is_finite() || *value < least) {
        bail!("{what} must hold finite values of at least {least}, found {values:?}");
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{what} must rise strictly, found {values:?}");
    }
    Ok(())
}

fn check_voltage(what: &str, value: f64, least: f64) -> Result<()> {
    if !(value.is_finite() && value >= least && value <= MAX_VOLTAGE) {
        bail!("{what} = {value} V must lie between {least} and {MAX_VOLTAGE} V");
    }
    Ok(())
}

impl MosSweep {
    pub fn points(&self) -> Result<usize> {
        let vgs = self.vgs_v.points()?;
        let points = self.widths_um.len() * self.lengths_um.len() * self.vsb_v.len() * vgs;
        if points > MAX_MOS_POINTS {
            bail!("{}: {points} grid points, more than the {MAX_MOS_POINTS} allowed", self.device);
        }
        Ok(points)
    }

    pub fn validate(&self) -> Result<()> {
        let device = &self.device;
        check_name("mos device", device)?;
        check_rising(&format!("{device}: widths_um"), &self.widths_um, f64::MIN_POSITIVE)?;
        check_rising(&format!("{device}: lengths_um"), &self.lengths_um, f64::MIN_POSITIVE)?;
        check_rising(&format!("{device}: vsb_v"), &self.vsb_v, 0.0)?;
        if !self.w_bin_edges_um.is_empty() {
            check_rising(&format!("{device}: w_bin_edges_um"), &self.w_bin_edges_um, f64::MIN_POSITIVE)?;
        }
        let (narrowest, widest) = (self.widths_um[0], self.widths_um[self.widths_um.len() - 1]);
        for edge in &self.w_bin_edges_um {
            let index = self.widths_um.iter().position(|width| (width - edge).abs() < 1e-9);
            let Some(index) = index.filter(|_| *edge > narrowest && *edge < widest) else {
                bail!("{device}: the bin edge W = {edge} um must be one of the widths, inside them");
            };
            // the kit's model is not continuous at an edge at every corner, so the bin below ends on its own point
            let below = self.widths_um[index - 1];
            if below < edge - EDGE_STEP_UM - 1e-9 {
                bail!("{device}: the bin edge W = {edge} um needs the width {} um just below it, found {below} um", edge - EDGE_STEP_UM);
            }
        }
        if let [first, second, ..] = self.vsb_v[..] {
            let step = second - first;
            if self.vsb_v.windows(2).any(|pair| ((pair[1] - pair[0]) - step).abs() > 1e-9) {
                bail!("{device}: vsb_v must be evenly spaced, found {:?}", self.vsb_v);
            }
        }
        check_voltage(&format!("{device}: the largest vsb_v"), self.vsb_v[self.vsb_v.len() - 1], 0.0)?;
        self.vgs_v.points().map_err(|error| anyhow::anyhow!("{device}: vgs_v: {error}"))?;
        check_voltage(&format!("{device}: vgs_v start"), self.vgs_v.start, 0.0)?;
        check_voltage(&format!("{device}: vgs_v stop"), self.vgs_v.stop, 0.0)?;
        check_voltage(&format!("{device}: vds_lin_v"), self.vds_lin_v, f64::MIN_POSITIVE)?;
        check_voltage(&format!("{device}: vds_sat_v"), self.vds_sat_v, f64::MIN_POSITIVE)?;
        if self.vds_sat_v <= self.vds_lin_v {
            bail!("{device}: vds_sat_v = {} must lie above vds_lin_v = {}", self.vds_sat_v, self.vds_lin_v);
        }
        self.points()?;
        Ok(())
    }
}

impl PnpSweep {
    pub fn validate(&self) -> Result<()> {
        check_name("pnp device", &self.device)?;
        self.points()?;
        let [low, high] = self.fit_ie_a;
        if !(low >= self.ie_start_a && high <= self.ie_stop_a && low < high) {
            bail!("pnp: fit_ie_a = [{low}, {high}] must rise and lie inside the sweep {} to {} A", self.ie_start_a, self.ie_stop_a);
        }
        Ok(())
    }
}

impl Config {
    pub fn validate(&self) -> Result<()> {
        if self.kit != KIT {
            bail!("kit \"{}\" is not supported, only \"{KIT}\"", self.kit);
        }
        if self.corners.is_empty() {
            bail!("corners is empty");
        }
        for (index, corner) in self.corners.iter().enumerate() {
            if !CORNERS.contains(&corner.as_str()) {
                bail!("corner \"{corner}\" is not one of {CORNERS:?}");
            }
            if self.corners[..index].contains(corner) {
                bail!("corner \"{corner}\" is listed twice");
            }
        }
        if self.temperatures_c.is_empty() {
            bail!("temperatures_c is empty");
        }
        for (index, celsius) in self.temperatures_c.iter().enumerate() {
            let (low, high) = TEMP_RANGE_C;
            if !(celsius.is_finite() && *celsius >= low && *celsius <= high) {
                bail!("temperature {celsius} C lies outside {low} to {high} C");
            }
            if self.temperatures_c[..index].contains(celsius) {
                bail!("temperature {celsius} C is listed twice");
            }
        }
        if self.spice_options.contains('\n') {
            bail!("spice_options must be one line");
        }
        if !(self.run_timeout_s.is_finite() && self.run_timeout_s > 0.0 && self.run_timeout_s <= MAX_TIMEOUT_S) {
            bail!("run_timeout_s = {} must lie above 0 and at most {MAX_TIMEOUT_S} s", self.run_timeout_s);
        }
        if self.mos.is_empty() {
            bail!("no [[mos]] device");
        }
        for (index, mos) in self.mos.iter().enumerate() {
            mos.validate()?;
            if self.mos[..index].iter().any(|other| other.device == mos.device) {
                bail!("mos device {} is listed twice", mos.device);
            }
        }
        self.pnp.validate()
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) const SMALL: &str = r#"
kit = "sky130A"
corners = ["tt"]
temperatures_c = [27.0]
spice_options = "reltol=1e-5"
run_timeout_s = 300.0

[[mos]]
device = "sky130_fd_pr__nfet_g5v0d10v5"
polarity = "nmos"
widths_um = [5.0, 7.0]
w_bin_edges_um = []
lengths_um = [0.5]
vsb_v = [0.0, 0.2, 0.4]
vgs_v = { start = 0.0, stop = 3.6, step = 0.025 }
vds_lin_v = 0.01
vds_sat_v = 1.2

[pnp]
device = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
ie_start_a = 1e-8
ie_stop_a = 1e-4
points_per_decade = 10
fit_ie_a = [0.125e-6, 8e-6]
"#;

    fn refused(text: &str, expected: &str) {
        let error = format!("{:#}", parse(text).unwrap_err());
        assert!(expected.split(" ... ").all(|part| error.contains(part)), "{error}");
        assert_eq!(error.lines().count(), 1, "{error}");
    }

    #[test]
    fn reads_the_small_configuration() {
        let config = parse(SMALL).unwrap();
        assert_eq!(config.mos[0].points().unwrap(), 2 * 3 * 145);
        assert_eq!(config.pnp.points().unwrap(), 41);
        assert!((config.pnp.current(10) - 1e-7).abs() < 1e-20);
    }

    #[test]
    fn the_design_configuration_is_valid() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/gmid.toml");
        load(&path).unwrap();
    }

    #[test]
    fn unknown_key() {
        // SMALL begins with an empty line, so its vds_lin_v stands on line 16
        refused(&SMALL.replace("vds_lin_v = 0.01", "vds_lin_v = 0.01\nvds_mid_v = 0.6"), "vds_mid_v ... (line 17)");
    }

    #[test]
    fn garbled_value() {
        refused(&SMALL.replace("lengths_um = [0.5]", "lengths_um = [0.5,, 1.0]"), "line");
        refused(&SMALL.replace("polarity = \"nmos\"", "polarity = \"nfet\""), "nfet");
        refused(&SMALL.replace("vds_sat_v = 1.2", "vds_sat_v = \"1.2\""), "line");
    }

    #[test]
    fn wrong_kit() {
        refused(&SMALL.replace("\"sky130A\"", "\"nokit\""), "nokit");
    }

    #[test]
    fn refused_grids() {
        refused(&SMALL.replace("[5.0, 7.0]", "[7.0, 5.0]"), "rise");
        refused(&SMALL.replace("[5.0, 7.0]", "[]"), "empty");
        refused(&SMALL.replace("[0.0, 0.2, 0.4]", "[0.0, 0.2, 0.5]"), "evenly");
        refused(&SMALL.replace("[0.0, 0.2, 0.4]", "[-0.2, 0.0, 0.2]"), "vsb_v");
        refused(&SMALL.replace("step = 0.025", "step = 0.07"), "whole step");
        refused(&SMALL.replace("w_bin_edges_um = []", "w_bin_edges_um = [6.0]"), "bin edge");
        refused(&SMALL.replace("w_bin_edges_um = []", "w_bin_edges_um = [5.0]"), "bin edge");
        // an edge needs the width one 5 nm step below it, and no more than that
        let edged = SMALL.replace("w_bin_edges_um = []", "w_bin_edges_um = [6.0]");
        parse(&edged.replace("[5.0, 7.0]", "[5.0, 5.995, 6.0, 7.0]")).unwrap();
        refused(&edged.replace("[5.0, 7.0]", "[5.0, 5.99, 6.0, 7.0]"), "5.995 um just below");
        refused(&SMALL.replace("vds_sat_v = 1.2", "vds_sat_v = 0.005"), "vds_sat_v");
        refused(&SMALL.replace("corners = [\"tt\"]", "corners = [\"tt\", \"tt\"]"), "twice");
        refused(&SMALL.replace("corners = [\"tt\"]", "corners = [\"xx\"]"), "xx");
        refused(&SMALL.replace("[27.0]", "[27.0, 151.0]"), "151");
        refused(&SMALL.replace("ie_stop_a = 1e-4", "ie_stop_a = 1.5e-4"), "whole number");
        refused(&SMALL.replace("fit_ie_a = [0.125e-6, 8e-6]", "fit_ie_a = [0.125e-6, 2e-4]"), "fit_ie_a");
        refused(&SMALL.replace("device = \"sky130_fd_pr__nfet_g5v0d10v5\"", "device = \"x y\""), "device");
    }

    #[test]
    fn limits() {
        // grid points: 1 W, 1 L, 1 VSB and the VGS sweep alone
        let grid = |step: &str| {
            SMALL
                .replace("[5.0, 7.0]", "[5.0]")
                .replace("[0.0, 0.2, 0.4]", "[0.0]")
                .replace("{ start = 0.0, stop = 3.6, step = 0.025 }", &format!("{{ start = 0.0, stop = 1.0, step = {step} }}"))
        };
        let at_limit = parse(&grid(&format!("{:e}", 1.0 / 999_999.0))).unwrap();
        assert_eq!(at_limit.mos[0].points().unwrap(), MAX_MOS_POINTS);
        refused(&grid("1e-6"), "1000001 grid points");

        // PNP sweep: 1000 points at 999 steps, then one more
        let pnp = |stop: &str, per_decade: &str| {
            SMALL.replace("ie_stop_a = 1e-4", &format!("ie_stop_a = {stop}")).replace("points_per_decade = 10", &format!("points_per_decade = {per_decade}"))
        };
        assert_eq!(parse(&pnp("1e-5", "333")).unwrap().pnp.points().unwrap(), 1000);
        refused(&pnp("1e-4", "250"), "1001 points");

        // time-out of one run
        parse(&SMALL.replace("run_timeout_s = 300.0", "run_timeout_s = 3600.0")).unwrap();
        refused(&SMALL.replace("run_timeout_s = 300.0", "run_timeout_s = 3600.5"), "run_timeout_s");
        refused(&SMALL.replace("run_timeout_s = 300.0", "run_timeout_s = 0.0"), "run_timeout_s");
    }

    // THE KIT'S BINS
    /// (lmin, lmax, wmin, wmax) in um of every model bin of `device` in the combined library.
    fn kit_bins(device: &str) -> Vec<[f64; 4]> {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
        let path = Path::new(&root).join("sky130A/libs.tech/combined/continuous/models_fet.spice");
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
        let lines: Vec<&str> = text.lines().collect();
        let start = lines.iter().position(|line| line.split_whitespace().take(2).eq([".subckt", device])).expect("the device's subcircuit");
        let instance = format!("m{device}");
        let model = lines[start..]
            .iter()
            .map(|line| line.split_whitespace().collect::<Vec<_>>())
            .find(|fields| fields.first().is_some_and(|first| first.to_ascii_lowercase() == instance))
            .map(|fields| fields[5].to_string())
            .expect("the device's instance line");
        let mut bins = Vec::new();
        let prefix = format!("{model}.");
        for (index, line) in lines.iter().enumerate() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() < 2 || fields[0] != ".model" || !fields[1].starts_with(&prefix) {
                continue;
            }
            let mut found = [f64::NAN; 4];
            for next in lines[index + 1..].iter().take_while(|next| next.starts_with('+')) {
                let tokens: Vec<&str> = next.split_whitespace().collect();
                for window in tokens.windows(3) {
                    if let (Some(slot), "=") = (["lmin", "lmax", "wmin", "wmax"].iter().position(|key| *key == window[0]), window[1]) {
                        found[slot] = window[2].parse::<f64>().unwrap() * 1e6;
                    }
                }
            }
            assert!(found.iter().all(|value| value.is_finite()), "{}: a bin without its limits", fields[1]);
            bins.push(found);
        }
        assert!(!bins.is_empty(), "no bins of {model}");
        bins
    }

    #[test]
    fn every_point_of_the_design_grid_has_a_model_and_every_edge_is_listed() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/gmid.toml");
        let config = load(&path).unwrap();
        for mos in &config.mos {
            let bins = kit_bins(&mos.device);
            let inside = |value: f64, low: f64, high: f64| value >= low - 1e-9 && value <= high + 1e-9;
            for width in &mos.widths_um {
                for length in &mos.lengths_um {
                    assert!(
                        bins.iter().any(|[lmin, lmax, wmin, wmax]| inside(*length, *lmin, *lmax) && inside(*width, *wmin, *wmax)),
                        "{}: no bin for W = {width} um, L = {length} um",
                        mos.device
                    );
                }
            }
            // every kit edge strictly inside the widths is listed, and no other
            let (narrowest, widest) = (mos.widths_um[0], mos.widths_um[mos.widths_um.len() - 1]);
            let mut edges: Vec<f64> = bins.iter().flat_map(|[_, _, wmin, wmax]| [*wmin, *wmax]).filter(|edge| *edge > narrowest + 1e-9 && *edge < widest - 1e-9).collect();
            edges.sort_by(f64::total_cmp);
            edges.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
            assert_eq!(edges, mos.w_bin_edges_um, "{}", mos.device);
        }
    }

    #[test]
    fn the_kit_reader_finds_the_bins() {
        // nhv_model.1 is the first bin of the nfet: L 8 to 20.2 um, W 20 to 1010 um
        let bins = kit_bins("sky130_fd_pr__nfet_g5v0d10v5");
        assert_eq!(bins.len(), 56);
        let first = bins[0];
        assert!((first[0] - 8.0).abs() < 1e-9 && (first[1] - 20.2).abs() < 1e-9 && (first[2] - 20.0).abs() < 1e-9 && (first[3] - 1010.0).abs() < 1e-9, "{first:?}");
        assert_eq!(kit_bins("sky130_fd_pr__pfet_g5v0d10v5").len(), 49);
    }
}
