use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

pub mod schematic;

use crate::blocks;
use crate::description::{Sized, SizedDesign, TgSized};
use crate::gmid::Tables;
use crate::predict::noise::{dveb_noise, frontend_nodes, tg_nodes};
use crate::predict::tg::{pair_sample, tg_ron};
use crate::predict::{boost_capacitance, boot_point, boot_ron, dc_dveb, emitters, finger_point, mim_corner, pnp_sigma, sigma_parts, CoreCurrents};

/// Corners and temperatures at which the DC core's ΔVEB is compared.
pub const CORNERS: [&str; 3] = ["tt", "ss", "ff"];
pub const TEMPERATURES: [f64; 3] = [0.0, 27.0, 100.0];
pub const COMPARE_VDD: f64 = 2.5;

/// Relative tolerances of the comparisons.
pub const DVEB_TOLERANCE: f64 = 0.005;
pub const SWING_TOLERANCE: f64 = 0.01;
/// The sigma of 40 samples scatters by 1/sqrt(78), 11 %, so 25 % is 2.2 of its standard deviations.
pub const SIGMA_TOLERANCE: f64 = 0.25;
pub const RON_TOLERANCE: f64 = 0.10;
pub const SAMPLED_TOLERANCE: f64 = 0.005;

/// Inputs of benches/tg_track.sp, which prints the largest Ron over them.
pub const TG_TRACK_INPUTS: [f64; 3] = [0.4, 0.65, 0.9];

/// Corners of the tg_pair rows, at 27 C and 2.5 V.
pub const TG_PAIR_CELSIUS: f64 = 27.0;
pub const TG_PAIR_VDD: f64 = 2.5;

/// The point of the noise row, at which both blocks' noise is compared. The sampled figure of 200 samples
/// scatters by 1/sqrt(400), so 20 % is four of its standard deviations.
pub const NOISE_CORNER: &str = "tt";
pub const NOISE_CELSIUS: f64 = 100.0;
pub const NOISE_VDD: f64 = 2.5;
pub const NOISE_TOLERANCE: f64 = 0.20;

/// Supplies of the specification, at which the boot switch's Ron is compared.
pub const SUPPLIES: [f64; 3] = [2.5, 3.3, 3.6];

/// One predicted figure, held against one row of spec/values.csv at one point.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub key: String,          // predict:... on signoff/pending
    pub figures: Vec<Figure>, // one, or two that are subtracted (a swing: last minus first)
    pub value: f64,
    pub tolerance: f64, // relative
    pub unit: &'static str,
}

/// A row of values.csv at one point (its where column).
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Figure {
    pub row: String,
    pub point: String,
}

pub fn figure(row: &str, point: String) -> Vec<Figure> {
    vec![Figure { row: row.into(), point }]
}

/// Two figures, the second less the first.
pub fn swing(first_row: &str, first: String, last_row: &str, last: String) -> Vec<Figure> {
    vec![Figure { row: first_row.into(), point: first }, Figure { row: last_row.into(), point: last }]
}

impl Prediction {
    pub fn points(&self) -> String {
        self.figures.iter().map(|figure| format!("{} at {}", figure.row, figure.point)).collect::<Vec<_>>().join(" to ")
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub prediction: Prediction,
    pub simulated: f64,
    pub agrees: bool,
    pub listed: bool,
}

fn at(corner: &str, celsius: f64, vdd: f64) -> String {
    format!("{corner} temp={celsius} vdd={vdd}")
}

fn key_point(corner: &str, celsius: f64, vdd: f64) -> String {
    format!("{corner}_{celsius}C_{vdd}V")
}

fn point(corner: &str, celsius: f64) -> String {
    at(corner, celsius, COMPARE_VDD)
}

/// DC ΔVEB of the core in mV at its mirror's operating point.
fn core_dveb_mv(sized: &Sized, tables: &Tables, currents: CoreCurrents, corner: &str, celsius: f64) -> Result<f64> {
    let bias = &sized.bias;
    let table = tables.mos(&bias.device, corner, celsius)?;
    let finger = finger_point(table, bias.finger_width_nm as f64 / 1000.0, bias.finger_length_nm as f64 / 1000.0, currents.finger)?;
    Ok(1e3 * dc_dveb(tables, corner, celsius, sized.pnp_array.density_ratio, currents, finger)?)
}

/// The DC core's predictions at the sizes of `sized`; nothing is sized afresh here.
pub fn core_predictions(sized: &Sized, tables: &Tables) -> Result<Vec<Prediction>> {
    let bias = &sized.bias;
    let reference = bias.reference_current_ua * 1e-6;
    let array = &sized.pnp_array;
    let currents = CoreCurrents::new(reference, bias, array);
    let finger_um = (bias.finger_width_nm as f64 / 1000.0, bias.finger_length_nm as f64 / 1000.0);
    let mut predictions = Vec::new();
    for corner in CORNERS {
        let mut by_temperature = Vec::new();
        for celsius in TEMPERATURES {
            let value = core_dveb_mv(sized, tables, currents, corner, celsius)?;
            by_temperature.push(value);
            predictions.push(Prediction {
                key: format!("predict:core_dveb:{corner}_{celsius}C"),
                figures: figure("core_dveb", point(corner, celsius)),
                value,
                tolerance: DVEB_TOLERANCE,
                unit: "mV",
            });
        }
        let (first, last) = (TEMPERATURES[0], TEMPERATURES[TEMPERATURES.len() - 1]);
        predictions.push(Prediction {
            key: format!("predict:core_swing:{corner}"),
            figures: swing("core_dveb", point(corner, first), "core_dveb", point(corner, last)),
            value: by_temperature[by_temperature.len() - 1] - by_temperature[0],
            tolerance: SWING_TOLERANCE,
            unit: "mV",
        });
    }
    let pnp = pnp_sigma(tables, "tt", 27.0, array, currents)?;
    let sigma = sigma_parts(tables, "tt", 27.0, &bias.device, finger_um, bias.fingers_per_unit(), array, currents, pnp, 0.0)?;
    predictions.push(Prediction {
        key: "predict:core_sigma".into(),
        figures: figure("core_mismatch", "tt temp=27 vdd=2.5, sigma of 40 samples".into()),
        value: sigma.dc,
        tolerance: SIGMA_TOLERANCE,
        unit: "degC",
    });
    Ok(predictions)
}

/// Ron of the boot switch, the larger of the two emitters, at every corner, temperature and supply.
pub fn boot_predictions(sized: &Sized, tables: &Tables) -> Result<Vec<Prediction>> {
    let bias = &sized.bias;
    let currents = CoreCurrents::new(bias.reference_current_ua * 1e-6, bias, &sized.pnp_array);
    let mut predictions = Vec::new();
    for corner in CORNERS {
        for celsius in TEMPERATURES {
            for vdd in SUPPLIES {
                let point = boot_ron(tables, &sized.boot, corner, celsius, vdd, currents)?;
                predictions.push(Prediction {
                    key: format!("predict:boot_ron:{}", key_point(corner, celsius, vdd)),
                    figures: figure("boot_ron", at(corner, celsius, vdd)),
                    value: point.ron,
                    tolerance: RON_TOLERANCE,
                    unit: "Ohm",
                });
            }
        }
    }
    Ok(predictions)
}

/// The front end's figures of the track and linearity benches: each switch's Ron at its own emitter, sampled
/// ΔVEB at every point and its swing from 0 to 100 C in the linearity sweep.
pub fn frontend_predictions(sized: &Sized, tables: &Tables) -> Result<Vec<Prediction>> {
    let bias = &sized.bias;
    let currents = CoreCurrents::new(bias.reference_current_ua * 1e-6, bias, &sized.pnp_array);
    let boot = &sized.boot;
    let mut predictions = Vec::new();
    for corner in CORNERS {
        let boost = boost_capacitance(boot, mim_corner(corner));
        let mut by_temperature = Vec::new();
        for celsius in TEMPERATURES {
            let table = tables.mos(&boot.nfet, corner, celsius)?;
            let (q1, q2) = emitters(tables, corner, celsius, currents)?;
            let dveb = core_dveb_mv(sized, tables, currents, corner, celsius)?;
            by_temperature.push(dveb);
            for vdd in SUPPLIES {
                for (row, emitter) in [("fe_ron1", q1), ("fe_ron2", q2)] {
                    predictions.push(Prediction {
                        key: format!("predict:{row}:{}", key_point(corner, celsius, vdd)),
                        figures: figure(row, at(corner, celsius, vdd)),
                        value: boot_point(table, boot, boost, vdd, emitter)?.ron,
                        tolerance: RON_TOLERANCE,
                        unit: "Ohm",
                    });
                }
                predictions.push(Prediction {
                    key: format!("predict:fe_dveb:{}", key_point(corner, celsius, vdd)),
                    figures: figure("fe_dveb", at(corner, celsius, vdd)),
                    value: dveb,
                    tolerance: DVEB_TOLERANCE,
                    unit: "mV",
                });
            }
        }
        for vdd in SUPPLIES {
            predictions.push(Prediction {
                key: format!("predict:fe_swing:{corner}_{vdd}V"),
                figures: swing("fe_sweep_dveb_0c", format!("{corner} vdd={vdd}"), "fe_sweep_dveb_100c", format!("{corner} vdd={vdd}")),
                value: by_temperature[by_temperature.len() - 1] - by_temperature[0],
                tolerance: SWING_TOLERANCE,
                unit: "mV",
            });
        }
    }
    Ok(predictions)
}

/// The TG sampler's Ron at every point over the inputs of its bench, and the sampled and DC ΔVEB of two
/// samplers on the PNP pair.
pub fn tg_predictions(sized: &TgSized, tables: &Tables) -> Result<Vec<Prediction>> {
    let mut predictions = Vec::new();
    for corner in CORNERS {
        for celsius in TEMPERATURES {
            for vdd in SUPPLIES {
                predictions.push(Prediction {
                    key: format!("predict:tg_ron:{}", key_point(corner, celsius, vdd)),
                    figures: figure("tg_ron", at(corner, celsius, vdd)),
                    value: tg_ron(tables, &sized.tg, corner, celsius, vdd, &TG_TRACK_INPUTS)?.ron,
                    tolerance: RON_TOLERANCE,
                    unit: "Ohm",
                });
            }
        }
    }
    for corner in CORNERS {
        let sample = pair_sample(tables, &sized.tg, &sized.hold_cap, &sized.pair, corner, TG_PAIR_CELSIUS, TG_PAIR_VDD)?;
        let point = key_point(corner, TG_PAIR_CELSIUS, TG_PAIR_VDD);
        for (row, value) in [("tg_dc_dveb", sample.dc), ("tg_dveb", sample.sampled)] {
            predictions.push(Prediction {
                key: format!("predict:{row}:{point}"),
                figures: figure(row, at(corner, TG_PAIR_CELSIUS, TG_PAIR_VDD)),
                value: 1e3 * value,
                tolerance: if row == "tg_dveb" { SAMPLED_TOLERANCE } else { DVEB_TOLERANCE },
                unit: "mV",
            });
        }
    }
    Ok(predictions)
}

/// Sampled ΔVEB noise in µV at the noise row's point, held against the static .noise figure and the sampled one.
fn noise_predictions(value: f64, rows: [&str; 2]) -> Vec<Prediction> {
    rows.iter()
        .map(|row| Prediction {
            key: format!("predict:{row}"),
            figures: figure(row, at(NOISE_CORNER, NOISE_CELSIUS, NOISE_VDD)),
            value: 1e6 * value,
            tolerance: NOISE_TOLERANCE,
            unit: "uV",
        })
        .collect()
}

pub fn frontend_noise_predictions(sized: &Sized, tables: &Tables) -> Result<Vec<Prediction>> {
    let nodes = frontend_nodes(sized, tables, NOISE_CORNER, NOISE_CELSIUS)?;
    Ok(noise_predictions(dveb_noise(nodes), ["fe_static_noise", "noise"]))
}

pub fn tg_noise_predictions(sized: &TgSized, tables: &Tables) -> Result<Vec<Prediction>> {
    let nodes = tg_nodes(sized, tables, NOISE_CORNER, NOISE_CELSIUS)?;
    Ok(noise_predictions(dveb_noise(nodes), ["tg_static_noise", "tg_sampled_noise"]))
}

/// Every prediction of a block at the sizes of its sized description.
pub fn predictions(sized: &SizedDesign, tables: &Tables) -> Result<Vec<Prediction>> {
    match sized {
        SizedDesign::Frontend(sized) => {
            let mut predictions = core_predictions(sized, tables)?;
            predictions.extend(boot_predictions(sized, tables)?);
            predictions.extend(frontend_predictions(sized, tables)?);
            predictions.extend(frontend_noise_predictions(sized, tables)?);
            Ok(predictions)
        }
        SizedDesign::Tg(sized) => {
            let mut predictions = tg_predictions(sized, tables)?;
            predictions.extend(tg_noise_predictions(sized, tables)?);
            Ok(predictions)
        }
    }
}

/// The schematic netlists of `sized` against those in `cells`, line for line after the generated first line,
/// so a prediction is never held against a netlist drawn from other sizes.
pub fn check_drawn(sized: &SizedDesign, cells: &Path) -> Result<Vec<PathBuf>> {
    let views = match sized {
        SizedDesign::Frontend(sized) => blocks::frontend(sized, ""),
        SizedDesign::Tg(sized) => blocks::tg_sampler(sized, ""),
    };
    let mut paths = Vec::new();
    for view in views {
        let path = cells.join(format!("{}.spice", view.name));
        let drawn = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let body = |text: &str| text.lines().skip(1).map(str::to_string).collect::<Vec<_>>();
        if body(&drawn) != body(&view.spice) {
            bail!("{} was not drawn from the sizes of {}", path.display(), sized.name());
        }
        paths.push(path.canonicalize().with_context(|| format!("cannot resolve {}", path.display()))?);
    }
    Ok(paths)
}

/// Figures of spec/values.csv by (row, where). A line that does not parse is an error.
pub fn read_values(text: &str) -> Result<BTreeMap<(String, String), f64>> {
    let mut lines = text.lines();
    let header = lines.next().context("values file is empty")?;
    if header.trim() != "row,where,value,unit,netlist" {
        bail!("values file has the header {header:?}, not row,where,value,unit,netlist");
    }
    let mut values = BTreeMap::new();
    for (index, line) in lines.enumerate() {
        let number = index + 2;
        let fields = split_csv(line).with_context(|| format!("values line {number}"))?;
        if fields.len() != 5 {
            bail!("values line {number} has {} fields, not 5: {line:?}", fields.len());
        }
        let value: f64 = fields[2].parse().with_context(|| format!("values line {number}: {:?} is not a number", fields[2]))?;
        if !value.is_finite() {
            bail!("values line {number}: {value} is not finite");
        }
        if values.insert((fields[0].clone(), fields[1].clone()), value).is_some() {
            bail!("values line {number} repeats {} at {}", fields[0], fields[1]);
        }
    }
    Ok(values)
}

fn split_csv(line: &str) -> Result<Vec<String>> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    for character in line.chars() {
        match (character, quoted) {
            ('"', _) => quoted = !quoted,
            (',', false) => fields.push(String::new()),
            (c, _) => fields.last_mut().expect("one field").push(c),
        }
    }
    if quoted {
        bail!("unclosed quote in {line:?}");
    }
    Ok(fields)
}

/// Keys of the predict: rows on the pending list.
pub fn listed_keys(pending: &str) -> BTreeSet<String> {
    pending
        .lines()
        .filter_map(|line| line.split_whitespace().next())
        .filter(|key| key.starts_with("predict:"))
        .map(String::from)
        .collect()
}

pub fn compare(predictions: &[Prediction], values: &BTreeMap<(String, String), f64>, listed: &BTreeSet<String>) -> Result<Vec<Outcome>> {
    let mut outcomes = Vec::new();
    for prediction in predictions {
        let mut simulated = Vec::new();
        for Figure { row, point } in &prediction.figures {
            let value = values
                .get(&(row.clone(), point.clone()))
                .with_context(|| format!("no figure of row {row} at {point} in the values file"))?;
            simulated.push(*value);
        }
        let simulated = match simulated.as_slice() {
            [one] => *one,
            [first, last] => last - first,
            _ => bail!("{}: a prediction is held against one point or the difference of two", prediction.key),
        };
        let agrees = (prediction.value - simulated).abs() <= prediction.tolerance * simulated.abs();
        outcomes.push(Outcome { prediction: prediction.clone(), simulated, agrees, listed: listed.contains(&prediction.key) });
    }
    Ok(outcomes)
}

/// The outcome farthest outside its tolerance, as a multiple of it; the first of equals.
pub fn worst(outcomes: &[Outcome]) -> Option<(&Outcome, f64)> {
    let mut worst: Option<(&Outcome, f64)> = None;
    for outcome in outcomes {
        let prediction = &outcome.prediction;
        let ratio = (prediction.value - outcome.simulated).abs() / (prediction.tolerance * outcome.simulated.abs());
        if worst.is_none_or(|(_, held)| ratio > held) {
            worst = Some((outcome, ratio));
        }
    }
    worst
}

/// One line per figure, and the errors that fail the command: an unlisted miss or a listed row that agrees.
pub fn report(outcomes: &[Outcome]) -> (Vec<String>, Vec<String>) {
    let mut lines = Vec::new();
    let mut errors = Vec::new();
    for outcome in outcomes {
        let prediction = &outcome.prediction;
        let difference = 100.0 * (prediction.value - outcome.simulated) / outcome.simulated;
        let verdict = match (outcome.agrees, outcome.listed) {
            (true, false) => "agrees",
            (true, true) => "agrees, but is listed on signoff/pending",
            (false, true) => "miss, listed",
            (false, false) => "miss, not listed",
        };
        lines.push(format!(
            "{:<32} predicted {:>10.4} {}, ngspice {:>10.4} {}, {:+.2} % (tolerance {:.1} %): {verdict}",
            prediction.key,
            prediction.value,
            prediction.unit,
            outcome.simulated,
            prediction.unit,
            difference,
            100.0 * prediction.tolerance
        ));
        match (outcome.agrees, outcome.listed) {
            (true, true) => errors.push(format!("{} agrees now and must leave signoff/pending", prediction.key)),
            (false, false) => errors.push(format!(
                "{} misses: predicted {:.4} {}, ngspice {:.4} {} at {}",
                prediction.key,
                prediction.value,
                prediction.unit,
                outcome.simulated,
                prediction.unit,
                prediction.points()
            )),
            _ => {}
        }
    }
    (lines, errors)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VALUES: &str = "row,where,value,unit,netlist
core_dveb,tt temp=0 vdd=2.5,100.0,mV,layout
core_dveb,tt temp=100 vdd=2.5,136.0,mV,layout
core_mismatch,\"tt temp=27 vdd=2.5, sigma of 40 samples\",0.40,degC,layout
";

    fn prediction(key: &str, row: &str, points: &[&str], value: f64, tolerance: f64) -> Prediction {
        Prediction {
            key: key.into(),
            figures: points.iter().map(|point| Figure { row: row.into(), point: point.to_string() }).collect(),
            value,
            tolerance,
            unit: "mV",
        }
    }

    fn outcome(prediction: Prediction, pending: &str) -> Result<Outcome> {
        let values = read_values(VALUES)?;
        Ok(compare(&[prediction], &values, &listed_keys(pending))?.remove(0))
    }

    #[test]
    fn reads_quoted_points() {
        let values = read_values(VALUES).unwrap();
        assert_eq!(values[&("core_mismatch".into(), "tt temp=27 vdd=2.5, sigma of 40 samples".into())], 0.40);
        assert_eq!(values.len(), 3);
    }

    #[test]
    fn edge_of_the_tolerance() {
        // 0.5 % of 100 mV is 0.5 mV
        let inside = outcome(prediction("predict:a", "core_dveb", &["tt temp=0 vdd=2.5"], 100.49, 0.005), "").unwrap();
        assert!(inside.agrees);
        let past = outcome(prediction("predict:a", "core_dveb", &["tt temp=0 vdd=2.5"], 100.51, 0.005), "").unwrap();
        assert!(!past.agrees);
        let below = outcome(prediction("predict:a", "core_dveb", &["tt temp=0 vdd=2.5"], 99.49, 0.005), "").unwrap();
        assert!(!below.agrees);
    }

    #[test]
    fn swing_is_hot_minus_cold() {
        let points = ["tt temp=0 vdd=2.5", "tt temp=100 vdd=2.5"];
        let swing = outcome(prediction("predict:s", "core_dveb", &points, 36.0, 0.01), "").unwrap();
        assert_eq!(swing.simulated, 36.0);
        assert!(swing.agrees);
        let reversed = outcome(prediction("predict:s", "core_dveb", &[points[1], points[0]], 36.0, 0.01), "").unwrap();
        assert_eq!(reversed.simulated, -36.0);
        assert!(!reversed.agrees);
    }

    #[test]
    fn unlisted_miss_and_listed_agreement_fail() {
        let miss = outcome(prediction("predict:m", "core_dveb", &["tt temp=0 vdd=2.5"], 110.0, 0.005), "").unwrap();
        assert_eq!(report(&[miss.clone()]).1.len(), 1);
        let listed = outcome(prediction("predict:m", "core_dveb", &["tt temp=0 vdd=2.5"], 110.0, 0.005), "predict:m  predicted 110").unwrap();
        assert!(listed.listed);
        assert!(report(&[listed]).1.is_empty());
        let agrees = outcome(prediction("predict:m", "core_dveb", &["tt temp=0 vdd=2.5"], 100.0, 0.005), "predict:m  old miss").unwrap();
        assert!(report(&[agrees]).1[0].contains("must leave"));
    }

    #[test]
    fn missing_figure_fails() {
        let missing = outcome(prediction("predict:a", "core_dveb", &["tt temp=27 vdd=2.5"], 100.0, 0.005), "");
        assert!(missing.unwrap_err().to_string().contains("no figure of row core_dveb"));
        let other_row = outcome(prediction("predict:a", "core_slope", &["tt temp=0 vdd=2.5"], 100.0, 0.005), "");
        assert!(other_row.is_err());
    }

    #[test]
    fn garbled_values_fail() {
        assert!(read_values("").is_err());
        assert!(read_values("row,where,value\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\ncore_dveb,tt,abc,mV,layout\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\ncore_dveb,tt,1.0,mV\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\ncore_dveb,\"tt,1.0,mV,layout\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\ncore_dveb,tt,nan,mV,layout\n").is_err());
        assert!(read_values("row,where,value,unit,netlist\ncore_dveb,tt,1,mV,layout\ncore_dveb,tt,2,mV,layout\n").is_err());
    }

    fn values_at(lines: &[(&str, &str, f64)]) -> BTreeMap<(String, String), f64> {
        lines.iter().map(|(row, point, value)| ((row.to_string(), point.to_string()), *value)).collect()
    }

    #[test]
    fn each_tolerance_at_its_edge() {
        // Ron 10 % of 400 Ohm, sampled dVEB of the TG pair 0.5 % of 110 mV, swing 1 % of 36 mV
        let values = values_at(&[("tg_ron", "ss temp=100 vdd=2.5", 400.0), ("tg_dveb", "tt temp=27 vdd=2.5", 110.0),
            ("fe_sweep_dveb_0c", "tt vdd=2.5", 99.0), ("fe_sweep_dveb_100c", "tt vdd=2.5", 135.0)]);
        let held = |row: &str, point: &str, value: f64, tolerance: f64| {
            compare(&[prediction("predict:x", row, &[point], value, tolerance)], &values, &BTreeSet::new()).unwrap()[0].agrees
        };
        for (row, point, simulated, tolerance) in [("tg_ron", "ss temp=100 vdd=2.5", 400.0, RON_TOLERANCE), ("tg_dveb", "tt temp=27 vdd=2.5", 110.0, SAMPLED_TOLERANCE)] {
            let edge = tolerance * simulated;
            assert!(held(row, point, simulated + 0.99 * edge, tolerance), "{row} just inside above");
            assert!(held(row, point, simulated - 0.99 * edge, tolerance), "{row} just inside below");
            assert!(!held(row, point, simulated + 1.01 * edge, tolerance), "{row} just past above");
            assert!(!held(row, point, simulated - 1.01 * edge, tolerance), "{row} just past below");
        }
        let swing_of = |value: f64| {
            let figures = swing("fe_sweep_dveb_0c", "tt vdd=2.5".into(), "fe_sweep_dveb_100c", "tt vdd=2.5".into());
            let prediction = Prediction { key: "predict:s".into(), figures, value, tolerance: SWING_TOLERANCE, unit: "mV" };
            compare(&[prediction], &values, &BTreeSet::new()).unwrap()[0].clone()
        };
        assert_eq!(swing_of(36.0).simulated, 36.0);
        assert!(swing_of(36.0 * 1.0099).agrees);
        assert!(!swing_of(36.0 * 1.0101).agrees);
        assert!(!swing_of(36.0 * 0.9899).agrees);
    }

    #[test]
    fn noise_tolerance_at_its_edge() {
        let point = at(NOISE_CORNER, NOISE_CELSIUS, NOISE_VDD);
        assert_eq!(point, "tt temp=100 vdd=2.5");
        let values = values_at(&[("noise", "tt temp=100 vdd=2.5", 40.0), ("tg_static_noise", "tt temp=100 vdd=2.5", 115.0)]);
        for (row, simulated) in [("noise", 40.0), ("tg_static_noise", 115.0)] {
            let held = |value: f64| {
                let prediction = &noise_predictions(value * 1e-6, [row, row])[0];
                assert_eq!(prediction.key, format!("predict:{row}"));
                compare(std::slice::from_ref(prediction), &values, &BTreeSet::new()).unwrap()[0].agrees
            };
            assert!(held(simulated * 1.199), "{row} just inside above");
            assert!(held(simulated * 0.801), "{row} just inside below");
            assert!(!held(simulated * 1.201), "{row} just past above");
            assert!(!held(simulated * 0.799), "{row} just past below");
        }
    }

    #[test]
    fn worst_miss_in_either_order() {
        let values = values_at(&[("tg_ron", "tt temp=0 vdd=2.5", 300.0), ("tg_ron", "ss temp=100 vdd=2.5", 400.0)]);
        let small = prediction("predict:tg_ron:tt", "tg_ron", &["tt temp=0 vdd=2.5"], 336.0, RON_TOLERANCE); // 12 %
        let large = prediction("predict:tg_ron:ss", "tg_ron", &["ss temp=100 vdd=2.5"], 480.0, RON_TOLERANCE); // 20 %
        for order in [[small.clone(), large.clone()], [large.clone(), small.clone()]] {
            let outcomes = compare(&order, &values, &BTreeSet::new()).unwrap();
            let (outcome, ratio) = worst(&outcomes).unwrap();
            assert_eq!(outcome.prediction.key, "predict:tg_ron:ss");
            assert!((ratio - 2.0).abs() < 1e-9, "{ratio}");
            assert_eq!(report(&outcomes).1.len(), 2);
        }
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn missing_point_fails() {
        let values = values_at(&[("tg_ron", "tt temp=0 vdd=2.5", 300.0)]);
        let other_point = prediction("predict:x", "tg_ron", &["tt temp=0 vdd=3.3"], 300.0, RON_TOLERANCE);
        let error = compare(&[other_point], &values, &BTreeSet::new()).unwrap_err().to_string();
        assert!(error.contains("no figure of row tg_ron at tt temp=0 vdd=3.3"), "{error}");
    }

    #[test]
    fn only_predict_rows_are_keys() {
        let keys = listed_keys("magpie:spec:ron  not met\npredict:core_sigma  predicted 0.4\n\n# note\n");
        assert_eq!(keys.into_iter().collect::<Vec<_>>(), vec!["predict:core_sigma".to_string()]);
    }
}
