use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, Context, Result};

use crate::description::Sized;
use crate::gmid::Tables;
use crate::predict::{boot_ron, dc_dveb, finger_point, pnp_sigma, sigma_parts, CoreCurrents};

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

/// Supplies of the specification, at which the boot switch's Ron is compared.
pub const SUPPLIES: [f64; 3] = [2.5, 3.3, 3.6];

/// One predicted figure, held against one row of spec/values.csv at one point.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub key: String,     // predict:... on signoff/pending
    pub row: String,     // the row in values.csv
    pub points: Vec<String>, // its where column; two points are subtracted (a swing: last minus first)
    pub value: f64,
    pub tolerance: f64, // relative
    pub unit: &'static str,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub prediction: Prediction,
    pub simulated: f64,
    pub agrees: bool,
    pub listed: bool,
}

fn point(corner: &str, celsius: f64) -> String {
    format!("{corner} temp={celsius} vdd={COMPARE_VDD}")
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
            let table = tables.mos(&bias.device, corner, celsius)?;
            let finger = finger_point(table, finger_um.0, finger_um.1, currents.finger)?;
            let value = 1e3 * dc_dveb(tables, corner, celsius, array.density_ratio, currents, finger)?;
            by_temperature.push(value);
            predictions.push(Prediction {
                key: format!("predict:core_dveb:{corner}_{celsius}C"),
                row: "core_dveb".into(),
                points: vec![point(corner, celsius)],
                value,
                tolerance: DVEB_TOLERANCE,
                unit: "mV",
            });
        }
        let (first, last) = (TEMPERATURES[0], TEMPERATURES[TEMPERATURES.len() - 1]);
        predictions.push(Prediction {
            key: format!("predict:core_swing:{corner}"),
            row: "core_dveb".into(),
            points: vec![point(corner, first), point(corner, last)],
            value: by_temperature[by_temperature.len() - 1] - by_temperature[0],
            tolerance: SWING_TOLERANCE,
            unit: "mV",
        });
    }
    let pnp = pnp_sigma(tables, "tt", 27.0, array, currents)?;
    let sigma = sigma_parts(tables, "tt", 27.0, &bias.device, finger_um, bias.fingers_per_unit(), array, currents, pnp, 0.0)?;
    predictions.push(Prediction {
        key: "predict:core_sigma".into(),
        row: "core_mismatch".into(),
        points: vec!["tt temp=27 vdd=2.5, sigma of 40 samples".into()],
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
                    key: format!("predict:boot_ron:{corner}_{celsius}C_{vdd}V"),
                    row: "boot_ron".into(),
                    points: vec![format!("{corner} temp={celsius} vdd={vdd}")],
                    value: point.ron,
                    tolerance: RON_TOLERANCE,
                    unit: "Ohm",
                });
            }
        }
    }
    Ok(predictions)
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
        for point in &prediction.points {
            let value = values
                .get(&(prediction.row.clone(), point.clone()))
                .with_context(|| format!("no figure of row {} at {point} in the values file", prediction.row))?;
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
                prediction.points.join(" to ")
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
            row: row.into(),
            points: points.iter().map(|p| p.to_string()).collect(),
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

    #[test]
    fn only_predict_rows_are_keys() {
        let keys = listed_keys("magpie:spec:ron  not met\npredict:core_sigma  predicted 0.4\n\n# note\n");
        assert_eq!(keys.into_iter().collect::<Vec<_>>(), vec!["predict:core_sigma".to_string()]);
    }
}
