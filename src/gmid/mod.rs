use std::path::Path;

use anyhow::{bail, Context, Result};
use rayon::prelude::*;

use crate::physics::{kelvin, thermal_voltage};

mod build;
pub mod config;
pub mod interpolate;
pub mod table;

pub use build::{build, build_jobs};
pub use config::Polarity;
pub use table::{MosGrid, PnpData};

use interpolate::{axis, blend, identity, reciprocal, Axis};
use table::{MosValues, MANIFEST};

/// Small-signal figures of one device per its own W, at one bias point.
/// pfet voltages and currents are magnitudes (VSG, VSD, VBS, ISD).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MosPoint {
    pub id_lin: f64,  // A, at vds_lin
    pub gds_lin: f64, // S, at vds_lin
    pub cgg_lin: f64, // F, at vds_lin
    pub id_sat: f64,  // A, at vds_sat
    pub gm_sat: f64,  // S, at vds_sat
    pub gds_sat: f64, // S, at vds_sat
    pub cgg_sat: f64, // F, at vds_sat
}

impl MosPoint {
    fn from_values(values: [f64; 7]) -> MosPoint {
        let [id_lin, gds_lin, cgg_lin, id_sat, gm_sat, gds_sat, cgg_sat] = values;
        MosPoint { id_lin, gds_lin, cgg_lin, id_sat, gm_sat, gds_sat, cgg_sat }
    }
}

/// Column of id_sat in a table line's values.
const ID_SAT: usize = 3;

/// Lengths match a table length to this, in um.
const LENGTH_TOLERANCE_UM: f64 = 1e-9;

/// One device at one corner and temperature.
///
/// VGS and VSB are interpolated by Lagrange polynomials through four neighbouring points,
/// on the logarithm of the value where all four are positive. W is interpolated on
/// ln(value/W) against 1/W, the form of the kit's binned parameters, with points of one
/// bin only; between a bin's last width and the next bin's edge, one 5 nm step, by the
/// two ends alone. L is not interpolated.
#[derive(Debug, Clone)]
pub struct MosTable {
    grid: MosGrid,
    values: Vec<MosValues>,
    vgs: Vec<f64>,
    w_bins: Vec<usize>, // indices of the widths at which a bin begins
}

impl MosTable {
    pub fn new(grid: MosGrid, values: Vec<MosValues>) -> Result<MosTable> {
        if values.len() != grid.len() {
            bail!("{} values for a grid of {} points", values.len(), grid.len());
        }
        let vgs = grid.vgs_nodes();
        let w_bins = grid
            .w_bin_edges_um
            .iter()
            .map(|edge| grid.widths_um.iter().position(|width| (width - edge).abs() < 1e-6))
            .collect::<Option<Vec<usize>>>()
            .context("a bin edge is not one of the widths")?;
        Ok(MosTable { grid, values, vgs, w_bins })
    }

    pub fn grid(&self) -> &MosGrid {
        &self.grid
    }

    fn name(&self) -> String {
        format!("{} at {}, {} C", self.grid.device, self.grid.corner, self.grid.temp_c)
    }

    fn inside(&self, what: &str, unit: &str, value: f64, low: f64, high: f64) -> Result<()> {
        // written so that a NaN fails too
        if !(value >= low && value <= high) {
            bail!("{what} = {value} {unit} lies outside the table's {low} to {high} {unit} ({})", self.name());
        }
        Ok(())
    }

    fn length_index(&self, l_um: f64) -> Result<usize> {
        match self.grid.lengths_um.iter().position(|length| (length - l_um).abs() <= LENGTH_TOLERANCE_UM) {
            Some(index) => Ok(index),
            None => bail!("L = {l_um} um is not one of the table's lengths {:?} ({})", self.grid.lengths_um, self.name()),
        }
    }

    fn axes(&self, w_um: f64, l_um: f64, vsb: f64) -> Result<(Axis, usize, Axis)> {
        let grid = &self.grid;
        let widths = &grid.widths_um;
        self.inside("W", "um", w_um, widths[0], widths[widths.len() - 1])?;
        let length = self.length_index(l_um)?;
        self.inside("VSB", "V", vsb, grid.vsb_v[0], grid.vsb_v[grid.vsb_v.len() - 1])?;
        Ok((axis(widths, &self.w_bins, w_um, reciprocal), length, axis(&grid.vsb_v, &[], vsb, identity)))
    }

    fn vgs_axis(&self, vgs: f64) -> Result<Axis> {
        self.inside("VGS", "V", vgs, self.grid.vgs_v.start, self.grid.vgs_v.stop)?;
        Ok(axis(&self.vgs, &[], vgs, identity))
    }

    /// One column, through W, VSB and VGS in turn.
    fn interpolate(&self, width: &Axis, length: usize, vsb: &Axis, vgs: &Axis, column: usize) -> f64 {
        let mut across_w = [0.0; 4];
        for (a, w) in width.indices().enumerate() {
            let mut across_vsb = [0.0; 4];
            for (c, b) in vsb.indices().enumerate() {
                let mut across_vgs = [0.0; 4];
                for (d, g) in vgs.indices().enumerate() {
                    across_vgs[d] = self.values[self.grid.index(w, length, b, g)][column] as f64;
                }
                across_vsb[c] = blend(&vgs.xs, &across_vgs[..vgs.xs.len()], vgs.x);
            }
            across_w[a] = blend(&vsb.xs, &across_vsb[..vsb.xs.len()], vsb.x) / self.grid.widths_um[w];
        }
        blend(&width.xs, &across_w[..width.xs.len()], width.x) / width.x
    }

    pub fn at(&self, w_um: f64, l_um: f64, vsb: f64, vgs: f64) -> Result<MosPoint> {
        let (width, length, body) = self.axes(w_um, l_um, vsb)?;
        let gate = self.vgs_axis(vgs)?;
        let mut values = [0.0; 7];
        for (column, value) in values.iter_mut().enumerate() {
            *value = self.interpolate(&width, length, &body, &gate, column);
        }
        Ok(MosPoint::from_values(values))
    }

    /// VGS at which the saturation current is `id_sat`, inside the table's sweep.
    pub fn vgs_for_current(&self, w_um: f64, l_um: f64, vsb: f64, id_sat: f64) -> Result<f64> {
        let (width, length, body) = self.axes(w_um, l_um, vsb)?;
        if !(id_sat.is_finite() && id_sat > 0.0) {
            bail!("the current {id_sat} A must be positive ({})", self.name());
        }
        let current = |gate: &Axis| self.interpolate(&width, length, &body, gate, ID_SAT);
        let nodes: Vec<f64> = (0..self.vgs.len()).map(|g| current(&Axis { first: g, xs: vec![self.vgs[g]], x: self.vgs[g] })).collect();
        let Some(segment) = nodes.windows(2).position(|pair| pair[0] <= id_sat && id_sat <= pair[1]) else {
            let (least, most) = nodes.iter().fold((f64::MAX, f64::MIN), |(low, high), value| (low.min(*value), high.max(*value)));
            bail!(
                "ID = {id_sat:e} A at W = {w_um} um, L = {l_um} um, VSB = {vsb} V is not reached inside the table's VGS sweep, which holds {least:e} to {most:e} A ({})",
                self.name()
            );
        };
        // bisection on the interpolant, which passes through both ends of the segment
        let (mut low, mut high) = (self.vgs[segment], self.vgs[segment + 1]);
        for _ in 0..100 {
            let middle = 0.5 * (low + high);
            if middle <= low || middle >= high {
                break;
            }
            if current(&axis(&self.vgs, &[], middle, identity)) < id_sat {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }

    pub fn widths_um(&self) -> &[f64] {
        &self.grid.widths_um
    }

    pub fn lengths_um(&self) -> &[f64] {
        &self.grid.lengths_um
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PnpFit {
    pub saturation_current: f64, // A, emitter current extrapolated to VEB = 0
    pub ideality: f64,
    pub points: usize, // table points in the fit
}

/// One PNP unit at one corner and temperature; interpolated linearly in ln(IE).
#[derive(Debug, Clone)]
pub struct PnpTable {
    data: PnpData,
    log_ie: Vec<f64>,
}

/// Currents that name a table point match it to this, relative.
const CURRENT_TOLERANCE: f64 = 1e-9;

impl PnpTable {
    pub fn new(data: PnpData) -> Result<PnpTable> {
        let count = data.ie.len();
        if count < 2 || [data.veb.len(), data.ib.len(), data.ic.len()].iter().any(|len| *len != count) {
            bail!("a PNP table needs at least two points and four equal columns");
        }
        if data.ie.windows(2).any(|pair| pair[1] <= pair[0]) || data.ie[0] <= 0.0 {
            bail!("the PNP table's emitter currents must be positive and rise");
        }
        let log_ie = data.ie.iter().map(|ie| ie.ln()).collect();
        Ok(PnpTable { data, log_ie })
    }

    pub fn data(&self) -> &PnpData {
        &self.data
    }

    fn name(&self) -> String {
        format!("{} at {}, {} C", self.data.device, self.data.corner, self.data.temp_c)
    }

    fn inside(&self, ie: f64) -> Result<()> {
        let (low, high) = (self.data.ie[0], self.data.ie[self.data.ie.len() - 1]);
        if !(ie >= low && ie <= high) {
            bail!("IE = {ie:e} A lies outside the table's {low:e} to {high:e} A ({})", self.name());
        }
        Ok(())
    }

    fn linear(&self, ie: f64, column: impl Fn(usize) -> f64) -> Result<f64> {
        self.inside(ie)?;
        let x = ie.ln();
        let j = self.log_ie.partition_point(|value| *value <= x).saturating_sub(1).min(self.log_ie.len() - 2);
        let t = ((x - self.log_ie[j]) / (self.log_ie[j + 1] - self.log_ie[j])).clamp(0.0, 1.0);
        Ok(column(j) + t * (column(j + 1) - column(j)))
    }

    pub fn veb(&self, ie: f64) -> Result<f64> {
        self.linear(ie, |index| self.data.veb[index])
    }

    /// Base current over collector current at emitter current `ie`.
    pub fn base_fraction(&self, ie: f64) -> Result<f64> {
        self.linear(ie, |index| self.data.ib[index] / self.data.ic[index])
    }

    /// Least-squares fit of ln(IE) against VEB over the table points from `ie_low` to `ie_high`, both included.
    pub fn fit(&self, ie_low: f64, ie_high: f64) -> Result<PnpFit> {
        self.inside(ie_low)?;
        self.inside(ie_high)?;
        if ie_low >= ie_high {
            bail!("the fit needs a rising range of current, found {ie_low:e} to {ie_high:e} A");
        }
        let chosen: Vec<usize> = (0..self.data.ie.len())
            .filter(|index| {
                let ie = self.data.ie[*index];
                ie >= ie_low * (1.0 - CURRENT_TOLERANCE) && ie <= ie_high * (1.0 + CURRENT_TOLERANCE)
            })
            .collect();
        if chosen.len() < 3 {
            bail!("{} table points between {ie_low:e} and {ie_high:e} A, the fit needs 3 ({})", chosen.len(), self.name());
        }
        let count = chosen.len() as f64;
        let mean_x = chosen.iter().map(|index| self.data.veb[*index]).sum::<f64>() / count;
        let mean_y = chosen.iter().map(|index| self.log_ie[*index]).sum::<f64>() / count;
        let (mut sxy, mut sxx) = (0.0, 0.0);
        for index in &chosen {
            let dx = self.data.veb[*index] - mean_x;
            sxy += dx * (self.log_ie[*index] - mean_y);
            sxx += dx * dx;
        }
        let slope = sxy / sxx;
        let ideality = 1.0 / (slope * thermal_voltage(kelvin(self.data.temp_c)));
        let saturation_current = (mean_y - slope * mean_x).exp();
        if !(ideality.is_finite() && ideality > 0.0 && saturation_current.is_finite()) {
            bail!("the fit between {ie_low:e} and {ie_high:e} A gives no finite ideality ({})", self.name());
        }
        Ok(PnpFit { saturation_current, ideality, points: chosen.len() })
    }
}

#[derive(Debug, Clone)]
pub struct Tables {
    mos: Vec<MosTable>,
    pnp: Vec<PnpTable>,
}

enum Loaded {
    Mos(MosTable),
    Pnp(PnpTable),
}

fn load_entry(folder: &Path, entry: &table::Entry) -> Result<Loaded> {
    let path = folder.join(&entry.file);
    let bytes = std::fs::read(&path).with_context(|| format!("{}: named by the manifest but cannot be read", path.display()))?;
    let text = std::str::from_utf8(&bytes).with_context(|| format!("{}: not text", path.display()))?;
    let named = |device: &str, corner: &str, temp_c: f64| -> Result<()> {
        if device != entry.device || corner != entry.corner || !same_temperature(temp_c, entry.temp_c) {
            bail!(
                "{}: the header holds {device} at {corner}, {temp_c} C, the manifest names {} at {}, {} C",
                path.display(),
                entry.device,
                entry.corner,
                entry.temp_c
            );
        }
        Ok(())
    };
    let context = || path.display().to_string();
    if entry.kind == "mos" {
        let (grid, values) = table::read_mos(&path, text)?;
        named(&grid.device, &grid.corner, grid.temp_c)?;
        Ok(Loaded::Mos(MosTable::new(grid, values).with_context(context)?))
    } else {
        let data = table::read_pnp(&path, text)?;
        named(&data.device, &data.corner, data.temp_c)?;
        Ok(Loaded::Pnp(PnpTable::new(data).with_context(context)?))
    }
}

fn same_temperature(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9
}

impl Tables {
    /// Every table that the folder's manifest names, each line checked.
    pub fn load(folder: &Path) -> Result<Tables> {
        let entries = table::read_manifest(&folder.join(MANIFEST))?;
        let loaded: Vec<Result<Loaded>> = entries.par_iter().map(|entry| load_entry(folder, entry)).collect();
        let mut tables = Tables { mos: Vec::new(), pnp: Vec::new() };
        for result in loaded {
            match result? {
                Loaded::Mos(table) => tables.mos.push(table),
                Loaded::Pnp(table) => tables.pnp.push(table),
            }
        }
        Ok(tables)
    }

    pub fn mos(&self, device: &str, corner: &str, temp_c: f64) -> Result<&MosTable> {
        let found = self.mos.iter().find(|table| {
            table.grid.device == device && table.grid.corner == corner && same_temperature(table.grid.temp_c, temp_c)
        });
        match found {
            Some(table) => Ok(table),
            None => {
                let held: Vec<String> = self.mos.iter().filter(|table| table.grid.device == device).map(|table| format!("{} {} C", table.grid.corner, table.grid.temp_c)).collect();
                bail!("no table for {device} at {corner}, {temp_c} C (the tables hold {})", if held.is_empty() { "none of it".to_string() } else { held.join(", ") })
            }
        }
    }

    pub fn pnp(&self, corner: &str, temp_c: f64) -> Result<&PnpTable> {
        match self.pnp.iter().find(|table| table.data.corner == corner && same_temperature(table.data.temp_c, temp_c)) {
            Some(table) => Ok(table),
            None => {
                let held: Vec<String> = self.pnp.iter().map(|table| format!("{} {} C", table.data.corner, table.data.temp_c)).collect();
                bail!("no PNP table at {corner}, {temp_c} C (the tables hold {})", held.join(", "))
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::config::Sweep;
    use super::table::{read_mos, read_pnp, write_manifest, write_mos, write_pnp, Entry};
    use super::*;
    use std::fs;
    use std::path::PathBuf;

    const NFET: &str = "sky130_fd_pr__nfet_g5v0d10v5";
    const PNP: &str = "sky130_fd_pr__pnp_05v5_W3p40L3p40";

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("magpie-tables-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn grid() -> MosGrid {
        MosGrid {
            device: NFET.into(),
            polarity: Polarity::Nmos,
            corner: "tt".into(),
            temp_c: 27.0,
            widths_um: vec![1.0, 2.0, 2.995, 3.0, 4.0],
            w_bin_edges_um: vec![3.0],
            lengths_um: vec![0.5, 1.0],
            vsb_v: vec![0.0, 0.5, 1.0],
            vgs_v: Sweep { start: 0.0, stop: 1.0, step: 0.25 },
            vds_lin_v: 0.01,
            vds_sat_v: 1.2,
        }
    }

    /// Figures that the interpolation reproduces exactly: proportional to W, exponential in VSB and VGS.
    fn synthetic(w: f64, l: f64, vsb: f64, vgs: f64) -> [f64; 7] {
        let base = w / l * (vgs / 0.25 - 0.8 * vsb).exp();
        [1e-9 * base, 2e-7 * base, 1e-15 * w * (1.0 + 0.1 * vgs).exp(), 3e-9 * base, 4e-8 * base, 5e-10 * base, 2e-15 * w]
    }

    fn table() -> MosTable {
        let grid = grid();
        let vgs = grid.vgs_nodes();
        let mut values = vec![[0.0f32; 7]; grid.len()];
        for (w, width) in grid.widths_um.iter().enumerate() {
            for (l, length) in grid.lengths_um.iter().enumerate() {
                for (b, vsb) in grid.vsb_v.iter().enumerate() {
                    for (g, gate) in vgs.iter().enumerate() {
                        values[grid.index(w, l, b, g)] = synthetic(*width, *length, *vsb, *gate).map(|value| value as f32);
                    }
                }
            }
        }
        MosTable::new(grid, values).unwrap()
    }

    fn pnp_data() -> PnpData {
        // ideal junction, n = 1.02, IS = 1e-17 A at 27 C; IB/IC rising from 0.1 to 0.2 over the sweep
        let (start, per_decade) = (1e-8, 10u32);
        let vt = thermal_voltage(kelvin(27.0));
        let ie: Vec<f64> = (0..41).map(|index| start * 10f64.powf(index as f64 / per_decade as f64)).collect();
        let fraction = |index: usize| 0.1 + 0.1 * index as f64 / 40.0;
        PnpData {
            device: PNP.into(),
            corner: "tt".into(),
            temp_c: 27.0,
            ie_start_a: start,
            ie_stop_a: 1e-4,
            points_per_decade: per_decade,
            veb: ie.iter().map(|current| 1.02 * vt * (current / 1e-17).ln()).collect(),
            ib: ie.iter().enumerate().map(|(index, current)| current * fraction(index) / (1.0 + fraction(index))).collect(),
            ic: ie.iter().enumerate().map(|(index, current)| current / (1.0 + fraction(index))).collect(),
            ie,
        }
    }

    fn mos_text() -> String {
        let table = table();
        write_mos("test", table.grid(), &table.values)
    }

    /// Writes a folder of one MOS and one PNP table with their manifest.
    fn folder_with(name: &str, mos: &str, pnp: &str) -> PathBuf {
        let folder = scratch(name);
        fs::write(folder.join("nfet.tbl"), mos).unwrap();
        fs::write(folder.join("pnp.tbl"), pnp).unwrap();
        let entries = [
            Entry { kind: "mos".into(), device: NFET.into(), corner: "tt".into(), temp_c: 27.0, file: "nfet.tbl".into() },
            Entry { kind: "pnp".into(), device: PNP.into(), corner: "tt".into(), temp_c: 27.0, file: "pnp.tbl".into() },
        ];
        fs::write(folder.join(MANIFEST), write_manifest("test", &entries)).unwrap();
        folder
    }

    fn load_error(name: &str, mos: &str) -> String {
        let folder = folder_with(name, mos, &write_pnp("test", &pnp_data()));
        let error = format!("{:#}", Tables::load(&folder).unwrap_err());
        fs::remove_dir_all(folder).unwrap();
        assert_eq!(error.lines().count(), 1, "{error}");
        error
    }

    /// The MOS table with line `number` (from 1) replaced.
    fn with_line(number: usize, line: &str) -> String {
        let text = mos_text();
        let mut lines: Vec<&str> = text.lines().collect();
        lines[number - 1] = line;
        lines.join("\n") + "\n"
    }

    /// Line number of the first data line: the generated line, 13 header lines, then the data.
    const FIRST_DATA: usize = 15;

    // READING
    #[test]
    fn tables_read_back() {
        let folder = folder_with("round-trip", &mos_text(), &write_pnp("test", &pnp_data()));
        let tables = Tables::load(&folder).unwrap();
        let mos = tables.mos(NFET, "tt", 27.0).unwrap();
        assert_eq!(mos.grid(), &grid());
        let point = mos.at(2.0, 1.0, 0.5, 0.75).unwrap();
        let expected = synthetic(2.0, 1.0, 0.5, 0.75);
        assert!((point.gm_sat / expected[4] - 1.0).abs() < 1e-6, "{point:?}");
        let pnp = tables.pnp("tt", 27.0).unwrap();
        assert_eq!(pnp.data().ie.len(), 41);
        fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn the_data_begins_where_the_tests_expect() {
        let text = mos_text();
        let line = text.lines().nth(FIRST_DATA - 1).unwrap();
        assert!(line.starts_with("1 0.5 0 0 "), "{line}");
        assert!(text.lines().nth(FIRST_DATA - 2).unwrap().starts_with("columns "));
    }

    #[test]
    fn a_garbled_line_fails() {
        let line = mos_text().lines().nth(FIRST_DATA + 2).unwrap().replacen("e-", "x-", 1);
        let error = load_error("garbled", &with_line(FIRST_DATA + 3, &line));
        assert!(error.contains("nfet.tbl: line 18") && error.contains("not a number"), "{error}");
    }

    #[test]
    fn a_wrong_column_count_fails() {
        let text = mos_text();
        let line = text.lines().nth(FIRST_DATA).unwrap();
        let short: Vec<&str> = line.split(' ').take(10).collect();
        let error = load_error("short", &with_line(FIRST_DATA + 1, &short.join(" ")));
        assert!(error.contains("line 16") && error.contains("10 columns, expected 11"), "{error}");
        let error = load_error("long", &with_line(FIRST_DATA + 1, &format!("{line} 1.0")));
        assert!(error.contains("line 16") && error.contains("more than 11"), "{error}");
    }

    #[test]
    fn a_non_finite_number_fails() {
        for word in ["nan", "inf", "-inf", "1e999"] {
            let line = format!("1 0.5 0 0 {word} 1 1 1 1 1 1");
            let error = load_error("finite", &with_line(FIRST_DATA, &line));
            assert!(error.contains("line 15") && error.contains("not finite"), "{word}: {error}");
        }
    }

    #[test]
    fn a_duplicate_point_fails() {
        let text = mos_text();
        let first = text.lines().nth(FIRST_DATA - 1).unwrap();
        let error = load_error("duplicate", &with_line(FIRST_DATA + 1, first));
        assert!(error.contains("line 16") && error.contains("given twice"), "{error}");
    }

    #[test]
    fn a_missing_point_fails() {
        let text = mos_text();
        let without: Vec<&str> = text.lines().enumerate().filter(|(index, _)| *index != FIRST_DATA + 4).map(|(_, line)| line).collect();
        let error = load_error("missing", &(without.join("\n") + "\n"));
        // the sixth data line, the first point at VSB = 0.5 V
        assert!(error.contains("line 164") && error.contains("W = 1, L = 0.5, VSB = 0.5, VGS = 0;"), "{error}");
    }

    #[test]
    fn a_header_that_disagrees_with_the_lines_fails() {
        // widths in the header without the 2 um that the lines hold
        let error = load_error("header-widths", &with_line(7, "widths_um 1 2.5 2.995 3 4"));
        assert!(error.contains("not a point of the header's grid") && error.contains("W = 2"), "{error}");
        // a VGS sweep that ends below the lines
        let error = load_error("header-sweep", &with_line(11, "vgs_v 0 0.75 0.25"));
        assert!(error.contains("VGS = 1 is not a point"), "{error}");
        // header lines out of order, or a column renamed
        let error = load_error("header-order", &with_line(7, "lengths_um 0.5 1"));
        assert!(error.contains("line 7") && error.contains("\"widths_um\""), "{error}");
        let error = load_error("columns", &with_line(FIRST_DATA - 1, &format!("columns {}", MOS_COLUMNS_RENAMED)));
        assert!(error.contains("line 14") && error.contains("columns"), "{error}");
        // a header naming another device than the manifest does
        let error = load_error("device", &with_line(3, "device sky130_fd_pr__pfet_g5v0d10v5"));
        assert!(error.contains("the manifest names"), "{error}");
        // no line of magpie gmid first
        let error = load_error("generated", &with_line(1, "# written by hand"));
        assert!(error.contains("line 1") && error.contains("magpie gmid"), "{error}");
    }

    const MOS_COLUMNS_RENAMED: &str = "w_um l_um vsb_v vgs_v id_lin gds_lin cgg_lin id_sat gm_sat gds_out cgg_sat";

    #[test]
    fn a_truncated_table_fails() {
        let text = mos_text();
        // inside a line
        let cut = &text[..text.len() - 7];
        let error = load_error("cut-line", cut);
        assert!(error.contains("truncated"), "{error}");
        // at the end of a line
        let lines: Vec<&str> = text.lines().collect();
        let cut = lines[..lines.len() - 3].join("\n") + "\n";
        let error = load_error("cut-lines", &cut);
        assert!(error.contains("truncated") && error.contains("W = 4, L = 1, VSB = 1, VGS = 0.5"), "{error}");
        // inside the header
        let cut = lines[..8].join("\n") + "\n";
        let error = load_error("cut-header", &cut);
        assert!(error.contains("line 9") && error.contains("truncated"), "{error}");
        // an empty file
        let error = load_error("empty", "");
        assert!(error.contains("magpie gmid"), "{error}");
    }

    #[test]
    fn a_garbled_pnp_table_fails() {
        let text = write_pnp("test", &pnp_data());
        let mut lines: Vec<String> = text.lines().map(String::from).collect();
        lines[8] = lines[8].replacen('e', "E+", 1).replacen("E+", "e++", 1);
        let folder = folder_with("pnp-garbled", &mos_text(), &(lines.join("\n") + "\n"));
        let error = format!("{:#}", Tables::load(&folder).unwrap_err());
        assert!(error.contains("pnp.tbl: line 9"), "{error}");
        fs::remove_dir_all(folder).unwrap();
        assert!(read_pnp(Path::new("pnp.tbl"), &text[..text.len() - 40]).unwrap_err().to_string().contains("truncated"));
    }

    #[test]
    fn a_missing_file_named_by_the_manifest_fails() {
        let folder = folder_with("missing-file", &mos_text(), &write_pnp("test", &pnp_data()));
        fs::remove_file(folder.join("pnp.tbl")).unwrap();
        let error = format!("{:#}", Tables::load(&folder).unwrap_err());
        assert!(error.contains("pnp.tbl: named by the manifest"), "{error}");
        fs::remove_file(folder.join(MANIFEST)).unwrap();
        let error = format!("{:#}", Tables::load(&folder).unwrap_err());
        assert!(error.contains("manifest.txt") && error.contains("run magpie gmid"), "{error}");
        fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn read_mos_needs_every_point() {
        let text = mos_text();
        let (grid, values) = read_mos(Path::new("x.tbl"), &text).unwrap();
        assert_eq!(values.len(), grid.len());
        assert_eq!(grid.len(), 5 * 2 * 3 * 5);
    }

    // LOOK-UPS
    #[test]
    fn look_ups_inside_the_grid() {
        let table = table();
        // exact for what is proportional to W and exponential in VSB and VGS, in and across segments
        for (w, l, vsb, vgs) in [(1.5, 0.5, 0.25, 0.6), (2.5, 1.0, 0.75, 0.1), (3.5, 1.0, 0.1, 0.9), (2.997, 0.5, 1.0, 1.0), (4.0, 1.0, 0.0, 0.0)] {
            let point = table.at(w, l, vsb, vgs).unwrap();
            let expected = synthetic(w, l, vsb, vgs);
            let found = [point.id_lin, point.gds_lin, point.cgg_lin, point.id_sat, point.gm_sat, point.gds_sat, point.cgg_sat];
            for (column, (a, b)) in found.iter().zip(expected).enumerate() {
                assert!((a / b - 1.0).abs() < 1e-6, "{column} at {w} {l} {vsb} {vgs}: {a} {b}");
            }
        }
        // VGS for a current, and back
        let vgs = table.vgs_for_current(2.5, 0.5, 0.3, 1e-7).unwrap();
        assert!((table.at(2.5, 0.5, 0.3, vgs).unwrap().id_sat / 1e-7 - 1.0).abs() < 1e-9);
        // 3e-9 A * 5 * exp(VGS / 0.25 V - 0.24) = 1e-7 A at VGS = 0.25 V * (ln(6.667) + 0.24) = 0.5343 V
        assert!((vgs - 0.25 * ((1e-7f64 / 1.5e-8).ln() + 0.24)).abs() < 1e-6, "{vgs}");
    }

    #[test]
    fn look_ups_just_outside_fail() {
        let table = table();
        let fails = |w: f64, l: f64, vsb: f64, vgs: f64, expected: &str| {
            let error = table.at(w, l, vsb, vgs).unwrap_err().to_string();
            assert!(error.contains(expected), "{w} {l} {vsb} {vgs}: {error}");
        };
        // the edges themselves hold
        table.at(1.0, 0.5, 0.0, 0.0).unwrap();
        table.at(4.0, 1.0, 1.0, 1.0).unwrap();
        table.at(2.0, 0.5 + 0.5e-9, 0.5, 0.5).unwrap();
        // one VGS step above the top, and the least amount above or below it
        fails(2.0, 0.5, 0.5, 1.25, "VGS = 1.25 V lies outside the table's 0 to 1 V");
        fails(2.0, 0.5, 0.5, 1.0 + 1e-12, "VGS");
        fails(2.0, 0.5, 0.5, -1e-12, "VGS");
        // VSB below 0 and above the top
        fails(2.0, 0.5, -1e-12, 0.5, "VSB");
        fails(2.0, 0.5, 1.0 + 1e-12, 0.5, "VSB");
        // W outside
        fails(1.0 - 1e-9, 0.5, 0.5, 0.5, "W = ");
        fails(4.0 + 1e-9, 0.5, 0.5, 0.5, "W = ");
        // L not one of the lengths, nor within 1e-9 um of one
        fails(2.0, 0.75, 0.5, 0.5, "L = 0.75 um is not one of the table's lengths");
        fails(2.0, 0.5 + 2e-9, 0.5, 0.5, "not one of the table's lengths");
        // nothing is a number that NaN passes
        fails(f64::NAN, 0.5, 0.5, 0.5, "W = NaN");
        fails(2.0, 0.5, 0.5, f64::NAN, "VGS = NaN");
        // a current that the sweep does not reach, either way
        let top = table.at(2.0, 0.5, 0.5, 1.0).unwrap().id_sat;
        let bottom = table.at(2.0, 0.5, 0.5, 0.0).unwrap().id_sat;
        assert!(table.vgs_for_current(2.0, 0.5, 0.5, top * 1.0001).unwrap_err().to_string().contains("not reached"));
        assert!(table.vgs_for_current(2.0, 0.5, 0.5, bottom * 0.9999).is_err());
        assert!((table.vgs_for_current(2.0, 0.5, 0.5, top).unwrap() - 1.0).abs() < 1e-9);
        assert!(table.vgs_for_current(2.0, 0.5, 0.5, 0.0).is_err());
        assert!(table.vgs_for_current(2.0, 0.5, -0.1, 1e-6).is_err());
    }

    #[test]
    fn an_unknown_corner_or_temperature_fails() {
        let tables = Tables { mos: vec![table()], pnp: vec![PnpTable::new(pnp_data()).unwrap()] };
        tables.mos(NFET, "tt", 27.0).unwrap();
        tables.mos(NFET, "tt", 27.0 + 1e-12).unwrap();
        let error = tables.mos(NFET, "ss", 27.0).unwrap_err().to_string();
        assert!(error.contains("no table for") && error.contains("tt 27 C"), "{error}");
        assert!(tables.mos(NFET, "tt", 26.0).is_err());
        assert!(tables.mos(NFET, "tt", 27.001).is_err());
        assert!(tables.mos("sky130_fd_pr__pfet_g5v0d10v5", "tt", 27.0).is_err());
        assert!(tables.pnp("ff", 27.0).is_err());
        assert!(tables.pnp("tt", 100.0).is_err());
    }

    // PNP
    #[test]
    fn pnp_fit_of_a_known_junction() {
        let pnp = PnpTable::new(pnp_data()).unwrap();
        // VT at 300.15 K = 25.865 mV; VEB(1 uA) = 1.02 * 25.865 mV * ln(1e-6 / 1e-17) = 1.02 * 25.865 * 25.328 mV = 668.2 mV
        assert!((pnp.veb(1e-6).unwrap() - 0.6682).abs() < 0.1e-3, "{}", pnp.veb(1e-6).unwrap());
        // 0.125 to 8 uA holds the points 1.259e-7 ... 7.943e-6 A, 19 of them at 10 per decade
        let fit = pnp.fit(0.125e-6, 8e-6).unwrap();
        assert_eq!(fit.points, 19);
        assert!((fit.ideality - 1.02).abs() < 1e-9, "{fit:?}");
        assert!((fit.saturation_current / 1e-17 - 1.0).abs() < 1e-7, "{fit:?}");
        // both ends are included: 1e-7 and 1e-6 are table points, 11 of them between
        assert_eq!(pnp.fit(1e-7, 1e-6).unwrap().points, 11);
    }

    #[test]
    fn pnp_look_ups() {
        let pnp = PnpTable::new(pnp_data()).unwrap();
        // IB/IC rises linearly in ln(IE): 0.1 at 10 nA, 0.2 at 100 uA, 0.15 at 1 uA
        assert!((pnp.base_fraction(1e-6).unwrap() - 0.15).abs() < 1e-12);
        assert!((pnp.base_fraction(1e-8).unwrap() - 0.1).abs() < 1e-12);
        // between two points of the sweep, halfway in ln(IE)
        let between = 1e-6 * 10f64.powf(0.05);
        assert!((pnp.base_fraction(between).unwrap() - 0.15125).abs() < 1e-12);
        // outside, or too few points
        assert!(pnp.veb(1e-8 * (1.0 - 1e-9)).is_err());
        assert!(pnp.veb(1e-4 * (1.0 + 1e-9)).is_err());
        assert!(pnp.base_fraction(2e-4).is_err());
        assert!(pnp.veb(f64::NAN).is_err());
        assert!(pnp.fit(0.9e-8, 1e-6).is_err());
        assert!(pnp.fit(1e-6, 2e-4).is_err());
        assert!(pnp.fit(1e-6, 1e-7).is_err());
        let error = pnp.fit(1e-6, 1.2e-6).unwrap_err().to_string();
        assert!(error.contains("1 table points") && error.contains("needs 3"), "{error}");
        assert!(pnp.fit(1e-6, 1e-6 * 10f64.powf(0.1)).is_err()); // two points
        assert_eq!(pnp.fit(1e-6, 1e-6 * 10f64.powf(0.2)).unwrap().points, 3);
    }
}
