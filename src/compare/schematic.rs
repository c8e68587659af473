use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Duration;

use anyhow::{bail, Context, Result};
use rayon::prelude::*;

use super::{Figure, Prediction};
use crate::ngspice;

const RUN_TIMEOUT: Duration = Duration::from_secs(900);

/// Benches, rows and corners of the signoff configuration and the files that it includes.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Configuration {
    pub benches: BTreeMap<String, PathBuf>,   // bench name to deck
    pub rows: BTreeMap<String, (String, String)>, // row name to bench and figure
    pub corners: BTreeMap<String, Corner>,
    pub options: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub process: String,
    pub res: String,
    pub cap: String,
}

fn text<'a>(table: &'a toml::Table, key: &str, what: &str) -> Result<&'a str> {
    table.get(key).and_then(|value| value.as_str()).with_context(|| format!("{what} has no {key}"))
}

fn tables<'a>(table: &'a toml::Table, key: &str) -> Vec<&'a toml::Table> {
    table.get(key).and_then(|value| value.as_array()).map(|items| items.iter().filter_map(|item| item.as_table()).collect()).unwrap_or_default()
}

impl Configuration {
    /// Reads `path` and its includes, whose paths are relative to `root`.
    pub fn load(root: &Path, path: &Path) -> Result<Configuration> {
        let mut configuration = Configuration::default();
        configuration.read(root, path, 0)?;
        Ok(configuration)
    }

    fn read(&mut self, root: &Path, path: &Path, depth: usize) -> Result<()> {
        if depth > 4 {
            bail!("{}: includes nest too deep", path.display());
        }
        let source = std::fs::read_to_string(root.join(path)).with_context(|| format!("cannot read {}", path.display()))?;
        let table: toml::Table = toml::from_str(&source).with_context(|| format!("cannot parse {}", path.display()))?;
        let where_ = path.display().to_string();
        match table.get("include") {
            None => {}
            Some(toml::Value::String(include)) => self.read(root, Path::new(include), depth + 1)?,
            Some(toml::Value::Array(includes)) => {
                for include in includes {
                    let include = include.as_str().with_context(|| format!("{where_}: an include is not a path"))?;
                    self.read(root, Path::new(include), depth + 1)?;
                }
            }
            Some(_) => bail!("{where_}: include is not a path"),
        }
        for bench in tables(&table, "bench") {
            self.benches.insert(text(bench, "name", &where_)?.into(), root.join(text(bench, "deck", &where_)?));
        }
        for spec in tables(&table, "spec") {
            let name = text(spec, "name", &where_)?;
            let figure = text(spec, "figure", &format!("row {name}"))?;
            let (bench, value) = figure.split_once('.').with_context(|| format!("row {name}: figure {figure} is not BENCH.NAME"))?;
            self.rows.insert(name.into(), (bench.into(), value.into()));
        }
        for corner in tables(&table, "corner") {
            let name = text(corner, "name", &where_)?;
            let optional = |key: &str| corner.get(key).and_then(|value| value.as_str()).unwrap_or("typical").to_string();
            self.corners.insert(
                name.into(),
                Corner { process: text(corner, "process", &format!("corner {name}"))?.into(), res: optional("res"), cap: optional("cap") },
            );
        }
        if let Some(options) = table.get("spice").and_then(|spice| spice.as_table()).and_then(|spice| spice.get("options")) {
            self.options = options.as_str().with_context(|| format!("{where_}: [spice] options is not text"))?.into();
        }
        Ok(())
    }
}

/// One simulation point, as the where column of values.csv writes it.
#[derive(Debug, Clone, PartialEq, PartialOrd)]
pub struct Point {
    pub corner: String,
    pub celsius: f64,
    pub vdd: f64,
}

pub fn parse_point(text: &str) -> Result<Point> {
    let mut words = text.split_whitespace();
    let corner = words.next().with_context(|| format!("empty point {text:?}"))?.to_string();
    let mut celsius = None;
    let mut vdd = None;
    for word in words {
        let (key, value) = word.split_once('=').with_context(|| format!("point {text:?}: {word:?} is not KEY=VALUE"))?;
        let number: f64 = value.parse().with_context(|| format!("point {text:?}: {value:?} is not a number"))?;
        match key {
            "temp" => celsius = Some(number),
            "vdd" => vdd = Some(number),
            _ => bail!("point {text:?}: unknown key {key}"),
        }
    }
    match (celsius, vdd) {
        (Some(celsius), Some(vdd)) => Ok(Point { corner, celsius, vdd }),
        _ => bail!("point {text:?} needs both temp= and vdd= to be simulated"),
    }
}

/// The kit's model files for one corner, as the combined library splits them.
pub fn models(pdk_root: &Path, corner: &Corner) -> Vec<String> {
    let combined = pdk_root.join("sky130A/libs.tech/combined");
    let parameters = |kind: &str, level: &str| {
        let level = if level == "typical" { "nom" } else { level };
        format!(".include {}", combined.join(format!("continuous/parameters_{kind}_{level}.spice")).display())
    };
    let mut lines = vec![
        ".param MC_MM_SWITCH=0".to_string(),
        ".param MC_PR_SWITCH=0".into(),
        ".param corner_factor=1".into(),
        ".param process_mc_factor=1".into(),
        ".param mismatch_factor=1".into(),
        parameters("fet", &corner.process),
        parameters("res", &corner.res),
        parameters("cap", &corner.cap),
    ];
    for file in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"] {
        lines.push(format!(".include {}", combined.join(format!("continuous/models_{file}.spice")).display()));
    }
    lines.push(format!(".include {}", combined.join(format!("corners/{}.spice", corner.process)).display()));
    lines.push(format!(".include {}", combined.join(format!("corners/{}/specialized_cells.spice", corner.process)).display()));
    let rescap = format!("res_{}__cap_{}", corner.res, corner.cap);
    lines.push(format!(".include {}", combined.join(format!("rescap/{rescap}.spice")).display()));
    lines.push(format!(".include {}", combined.join(format!("rescap/{rescap}__lin.spice")).display()));
    lines
}

/// A bench on the schematic cells at one point; the supply is set again after the bench's own .param.
pub fn deck(bench: &str, models: &[String], options: &str, cells: &[PathBuf], point: &Point) -> Result<String> {
    let (title, body) = bench.split_once('\n').context("the bench has no title line")?;
    let mut lines = vec![title.to_string()];
    lines.extend(models.iter().cloned());
    if !options.is_empty() {
        lines.push(format!(".option {options}"));
    }
    lines.push(format!(".temp {}", point.celsius));
    lines.extend(cells.iter().map(|cell| format!(".include \"{}\"", cell.display())));
    lines.push(body.trim_end().trim_end_matches(".end").trim_end().to_string());
    lines.push(format!(".param vdd={}", point.vdd));
    lines.push(".end".into());
    Ok(lines.join("\n") + "\n")
}

/// Every figure that `predictions` need, each from one ngspice run of its bench on the schematic, runs of
/// the same bench and point shared.
pub fn simulate(
    predictions: &[Prediction],
    configuration: &Configuration,
    cells: &[PathBuf],
    out: &Path,
    jobs: usize,
) -> Result<BTreeMap<(String, String), f64>> {
    let mut runs: BTreeMap<(String, String), Vec<(String, String)>> = BTreeMap::new();
    for prediction in predictions {
        for Figure { row, point } in &prediction.figures {
            let (bench, figure) = configuration.rows.get(row).with_context(|| format!("no row {row} in the signoff configuration"))?;
            let names = runs.entry((bench.clone(), point.clone())).or_default();
            if !names.contains(&(row.clone(), figure.clone())) {
                names.push((row.clone(), figure.clone()));
            }
        }
    }
    if cells.is_empty() {
        bail!("no schematic cell to simulate");
    }
    let pdk_root = ngspice::pdk_root();
    let plan: Vec<_> = runs.into_iter().collect();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs.max(1)).build().context("cannot start the worker threads")?;
    let results: Vec<Result<Vec<((String, String), f64)>>> = pool.install(|| {
        plan.par_iter()
            .map(|((bench, where_), names)| {
                let point = parse_point(where_)?;
                let corner = configuration.corners.get(&point.corner).with_context(|| format!("no corner {} in the signoff configuration", point.corner))?;
                let deck_path = configuration.benches.get(bench).with_context(|| format!("no bench {bench} in the signoff configuration"))?;
                let bench_text = std::fs::read_to_string(deck_path).with_context(|| format!("cannot read {}", deck_path.display()))?;
                let text = deck(&bench_text, &models(&pdk_root, corner), &configuration.options, cells, &point)?;
                let folder = out.join(format!("{bench}_{}", where_.replace([' ', '='], "_")));
                let finished = ngspice::run(&folder, &text, RUN_TIMEOUT)?;
                let figures: Vec<&str> = names.iter().map(|(_, figure)| figure.as_str()).collect();
                let values = finished.values(&figures)?;
                Ok(names.iter().zip(values).map(|((row, _), value)| ((row.clone(), where_.clone()), value)).collect())
            })
            .collect()
    });
    let mut values = BTreeMap::new();
    for result in results {
        values.extend(result?);
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn points_need_temperature_and_supply() {
        assert_eq!(parse_point("ss temp=100 vdd=2.5").unwrap(), Point { corner: "ss".into(), celsius: 100.0, vdd: 2.5 });
        assert!(parse_point("tt vdd=2.5").is_err());
        assert!(parse_point("tt temp=27").is_err());
        assert!(parse_point("tt temp=hot vdd=2.5").is_err());
        assert!(parse_point("tt temp=27 vdd=2.5, sigma of 40 samples").is_err());
        assert!(parse_point("").is_err());
    }

    #[test]
    fn models_follow_the_corner() {
        let corner = Corner { process: "ss".into(), res: "high".into(), cap: "low".into() };
        let lines = models(Path::new("/kit"), &corner);
        assert!(lines.contains(&".include /kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice".to_string()));
        assert!(lines.contains(&".include /kit/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice".to_string()));
        assert!(lines.contains(&".include /kit/sky130A/libs.tech/combined/rescap/res_high__cap_low__lin.spice".to_string()));
        let typical = Corner { process: "tt".into(), res: "typical".into(), cap: "typical".into() };
        let lines = models(Path::new("/kit"), &typical);
        assert!(lines.contains(&".include /kit/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice".to_string()));
        assert!(lines.contains(&".include /kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice".to_string()));
    }

    #[test]
    fn deck_sets_the_supply_after_the_bench() {
        let point = Point { corner: "tt".into(), celsius: 100.0, vdd: 2.5 };
        let text = deck("* title\n.param vdd=3.3\nx1 a b c\n.end\n", &["* models".into()], "reltol=1e-5", &[PathBuf::from("c.spice")], &point).unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], "* title");
        assert_eq!(lines.iter().filter(|line| **line == ".end").count(), 1);
        let own = lines.iter().position(|line| *line == ".param vdd=3.3").unwrap();
        let set = lines.iter().position(|line| *line == ".param vdd=2.5").unwrap();
        assert!(set > own);
        assert!(lines.contains(&".temp 100"));
        assert!(lines.contains(&".include \"c.spice\""));
        assert!(deck("", &[], "", &[], &point).is_err());
    }

    #[test]
    fn configuration_reads_includes() {
        let folder = std::env::temp_dir().join(format!("magpie_configuration_{}", std::process::id()));
        std::fs::create_dir_all(folder.join("signoff")).unwrap();
        std::fs::write(
            folder.join("signoff/limits.toml"),
            "[[corner]]\nname = \"ss\"\nprocess = \"ss\"\nres = \"high\"\ncap = \"low\"\n\n[[spec]]\nname = \"tg_ron\"\nfigure = \"tg_track.ron_ohm\"\n",
        )
        .unwrap();
        std::fs::write(
            folder.join("signoff/own.toml"),
            "include = \"signoff/limits.toml\"\n[spice]\noptions = \"reltol=1e-5\"\n[[bench]]\nname = \"tg_track\"\ndeck = \"benches/tg_track.sp\"\n",
        )
        .unwrap();
        let configuration = Configuration::load(&folder, Path::new("signoff/own.toml")).unwrap();
        assert_eq!(configuration.rows["tg_ron"], ("tg_track".to_string(), "ron_ohm".to_string()));
        assert_eq!(configuration.benches["tg_track"], folder.join("benches/tg_track.sp"));
        assert_eq!(configuration.corners["ss"].cap, "low");
        assert_eq!(configuration.options, "reltol=1e-5");
        assert!(Configuration::load(&folder, Path::new("signoff/missing.toml")).is_err());
        std::fs::write(folder.join("signoff/bad.toml"), "[[spec]]\nname = \"x\"\nfigure = \"nodot\"\n").unwrap();
        assert!(Configuration::load(&folder, Path::new("signoff/bad.toml")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
