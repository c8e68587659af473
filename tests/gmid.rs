use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;
use std::time::Duration;

use magpie::gmid::Tables;
use magpie::ngspice;

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gmid")
}

/// A fresh folder under target/, which the next run of the tests empties again.
fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("gmid-{name}"));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn gmid(case: &str, out: &Path, environment: &[(&str, &Path)]) -> Output {
    let config = cases().join(format!("{case}.toml"));
    let mut command = Command::new(env!("CARGO_BIN_EXE_magpie"));
    command.args(["gmid", config.to_str().unwrap(), "--out", out.to_str().unwrap(), "--jobs", "2"]);
    for (name, value) in environment {
        command.env(name, value);
    }
    command.output().unwrap()
}

/// Files that a table build writes: the tables and the manifest, not the run folders.
fn tables_in(folder: &Path) -> Vec<PathBuf> {
    match fs::read_dir(folder) {
        Ok(entries) => entries.map(|entry| entry.unwrap().path()).filter(|path| path.is_file()).collect(),
        Err(_) => Vec::new(),
    }
}

/// The reduced tables, built once for every test in this file.
fn small() -> &'static Path {
    static BUILT: OnceLock<PathBuf> = OnceLock::new();
    BUILT.get_or_init(|| {
        let out = scratch("small");
        let output = gmid("small", &out, &[]);
        let stdout = String::from_utf8_lossy(&output.stdout);
        assert!(output.status.success(), "{}{}", stdout, String::from_utf8_lossy(&output.stderr));
        assert!(stdout.contains("tt    27 C: PNP n = "), "{stdout}");
        out
    })
}

/// One device at one bias point, straight from ngspice: id_sat, gm_sat and gds_lin.
fn direct(device: &str, pmos: bool, w: f64, l: f64, vsb: f64, vgs: f64, name: &str) -> [f64; 3] {
    let sign = if pmos { -1.0 } else { 1.0 };
    let library = ngspice::kit_library(&ngspice::pdk_root(), "sky130A");
    let deck = format!(
        "* direct operating point of {device}\n.lib {} tt\n.temp 27\n.option reltol=1e-5\n\
         vg g 0 {}\nvb b 0 {}\nvdl dl 0 {}\nvds ds 0 {}\n\
         xl dl g 0 b {device} w={w} l={l}\nxs ds g 0 b {device} w={w} l={l}\n\
         .control\nset num_threads=1\nop\n\
         let id_sat = @m.xs.m{device}[id]\nlet gm_sat = @m.xs.m{device}[gm]\nlet gds_lin = @m.xl.m{device}[gds]\n\
         print id_sat gm_sat gds_lin\n.endc\n.end\n",
        library.display(),
        sign * vgs,
        -sign * vsb,
        sign * 0.01,
        sign * 1.2
    );
    let folder = scratch(&format!("direct-{name}"));
    let finished = ngspice::run(&folder, &deck, Duration::from_secs(300)).unwrap();
    let values = finished.values(&["id_sat", "gm_sat", "gds_lin"]).unwrap();
    fs::remove_dir_all(folder).unwrap();
    [values[0], values[1], values[2]]
}

/// Table against ngspice at one point between grid points in W, VSB and VGS.
fn holds(device: &str, pmos: bool, w: f64, l: f64, vsb: f64, vgs: f64, name: &str) {
    let tables = Tables::load(small()).unwrap();
    let table = tables.mos(device, "tt", 27.0).unwrap();
    let point = table.at(w, l, vsb, vgs).unwrap();
    let [id_sat, gm_sat, gds_lin] = direct(device, pmos, w, l, vsb, vgs, name);
    let mut lines = Vec::new();
    let mut worst: f64 = 0.0;
    for (figure, found, simulated) in [
        ("id_sat", point.id_sat, id_sat),
        ("gm_sat", point.gm_sat, gm_sat),
        ("ron_lin", 1.0 / point.gds_lin, 1.0 / gds_lin),
    ] {
        let error = found / simulated - 1.0;
        worst = worst.max(error.abs());
        lines.push(format!("{figure}: table {found:.6e}, ngspice {simulated:.6e}, {:+.4} %", 100.0 * error));
    }
    println!("{name}: W = {w} um, L = {l} um, VSB = {vsb} V, VGS = {vgs} V\n  {}", lines.join("\n  "));
    assert!(worst <= 0.01, "{name}: {}", lines.join("; "));
}

// ONE PER CENT AGAINST NGSPICE
#[test]
fn nfet_in_saturation_between_grid_points() {
    // W between 5 and 7, VSB between 0.2 and 0.4, VGS between 1.225 and 1.25: VDS = 1.2 V is past VDSsat
    holds("sky130_fd_pr__nfet_g5v0d10v5", false, 6.0, 0.5, 0.3, 1.2375, "nfet-saturation");
}

#[test]
fn nfet_as_a_switch_between_grid_points() {
    // boosted gate of the switch, source near the emitter
    holds("sky130_fd_pr__nfet_g5v0d10v5", false, 5.5, 0.5, 0.1, 2.8125, "nfet-switch");
}

#[test]
fn nfet_switch_at_its_sized_boosted_point() {
    // a finger of the sized switch at Q1's emitter and the boosted VGS of the sizing report, in the full
    // tables that make gmid builds before the tests
    let built = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/gmid");
    let tables = Tables::load(&built).expect("run make gmid first");
    let device = "sky130_fd_pr__nfet_g5v0d10v5";
    let point = tables.mos(device, "tt", 27.0).unwrap().at(2.18, 0.5, 0.604, 2.399).unwrap();
    let [_, _, gds_lin] = direct(device, false, 2.18, 0.5, 0.604, 2.399, "nfet-boosted");
    let error = gds_lin / point.gds_lin - 1.0;
    println!("Ron: table {:.2} ohm, ngspice {:.2} ohm, {:+.4} %", 1.0 / point.gds_lin, 1.0 / gds_lin, 100.0 * error);
    assert!(error.abs() <= 0.01, "{error}");
}

#[test]
fn nfet_near_threshold_between_grid_points() {
    holds("sky130_fd_pr__nfet_g5v0d10v5", false, 6.5, 0.5, 0.3, 0.6125, "nfet-threshold");
}

#[test]
fn pfet_mirror_finger_between_grid_points() {
    // a long finger near 0.5 uA, VBS between grid points
    holds("sky130_fd_pr__pfet_g5v0d10v5", true, 2.5, 20.0, 0.375, 1.3125, "pfet-mirror");
}

#[test]
fn pfet_with_body_bias_near_threshold() {
    holds("sky130_fd_pr__pfet_g5v0d10v5", true, 2.25, 20.0, 0.625, 0.9125, "pfet-threshold");
}

// THE BUILT TABLES
#[test]
fn the_reduced_build_writes_its_tables() {
    let out = small();
    let mut names: Vec<String> = tables_in(out).iter().map(|path| path.file_name().unwrap().to_string_lossy().to_string()).collect();
    names.sort();
    assert_eq!(names, ["manifest.txt", "nfet_g5v0d10v5_tt_27C.tbl", "pfet_g5v0d10v5_tt_27C.tbl", "pnp_05v5_W3p40L3p40_tt_27C.tbl"]);
    let tables = Tables::load(out).unwrap();
    let pnp = tables.pnp("tt", 27.0).unwrap();
    let fit = pnp.fit(0.125e-6, 8e-6).unwrap();
    assert!(fit.ideality > 1.0 && fit.ideality < 1.05, "{fit:?}");
    assert!(pnp.veb(1e-6).unwrap() > 0.5 && pnp.veb(1e-6).unwrap() < 0.8);

    // the mirror's look-up: a finger at 0.5 uA, and back
    let pfet = tables.mos("sky130_fd_pr__pfet_g5v0d10v5", "tt", 27.0).unwrap();
    let vsg = pfet.vgs_for_current(2.5, 20.0, 0.0, 0.5e-6).unwrap();
    let point = pfet.at(2.5, 20.0, 0.0, vsg).unwrap();
    assert!((point.id_sat / 0.5e-6 - 1.0).abs() < 1e-9, "{vsg} {point:?}");
    assert!(tables.mos("sky130_fd_pr__pfet_g5v0d10v5", "ss", 27.0).is_err());
}

// FAILED BUILDS
/// A failed build: status 2, one error line, and no table or manifest.
fn fails(case: &str, environment: &[(&str, &Path)], expected: &[&str]) {
    let out = scratch(&format!("failed-{case}"));
    let output = gmid(case, &out, environment);
    let error = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{case}: {error}");
    assert_eq!(error.trim_end().lines().count(), 1, "{case}: {error}");
    for part in expected {
        assert!(error.contains(part), "{case}: {error}");
    }
    assert!(tables_in(&out).is_empty(), "{case} wrote {:?}", tables_in(&out));
    fs::remove_dir_all(out).unwrap();
}

#[test]
fn a_size_without_a_model_fails_the_build() {
    fails("no_model", &[], &["could not find a valid modelname", "runs/tt_27C_nfet_g5v0d10v5"]);
}

#[test]
fn a_missing_kit_fails_the_build() {
    let empty = scratch("empty-pdk-root");
    fails("small", &[("PDK_ROOT", &empty)], &["runs/tt_27C_", "ngspice"]);
    fs::remove_dir_all(empty).unwrap();
}

#[test]
fn an_unknown_key_fails() {
    fails("unknown_key", &[], &["unknown_key.toml", "threads", "line 7"]);
}

#[test]
fn a_garbled_value_fails() {
    fails("garbled_value", &[], &["garbled_value.toml", "line 17"]);
}

#[test]
fn another_kit_fails() {
    fails("nokit", &[], &["nokit"]);
}

#[test]
fn no_worker_fails() {
    let out = scratch("no-worker");
    let config = cases().join("small.toml");
    let output = Command::new(env!("CARGO_BIN_EXE_magpie"))
        .args(["gmid", config.to_str().unwrap(), "--out", out.to_str().unwrap(), "--jobs", "0"])
        .output()
        .unwrap();
    let error = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "{error}");
    assert!(error.contains("--jobs must be at least 1"), "{error}");
    assert!(tables_in(&out).is_empty());
    fs::remove_dir_all(out).unwrap();
}

#[test]
fn a_missing_configuration_fails() {
    fails("absent", &[], &["absent.toml", "cannot read"]);
}

// BOOT SWITCH SIZING AT ITS MARGINS
#[test]
fn boot_switch_sizing_stops_at_the_first_width_and_plate_that_meet() {
    use magpie::description::boot::BoostCap;
    use magpie::predict::{boot_ron, CoreCurrents};

    let built = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/gmid");
    let tables = Tables::load(&built).expect("run make gmid first");
    let description = magpie::description::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/frontend.toml")).unwrap();
    let (sized, _) = magpie::sizing::size(&description, &tables).unwrap();
    let choice = &description.boot;
    let supply = description.requirements.supply_min_v;
    let currents = CoreCurrents::new(sized.bias.reference_current_ua * 1e-6, &sized.bias, &sized.pnp_array);
    let worst = |boot: &magpie::description::Boot, key: fn(f64, f64) -> f64| {
        let mut worst = f64::MIN;
        for corner in ["tt", "ss", "ff"] {
            for celsius in [0.0, 27.0, 100.0] {
                let point = boot_ron(&tables, boot, corner, celsius, supply, currents).unwrap();
                worst = worst.max(key(point.ron, point.vgs));
            }
        }
        worst
    };
    let limit = choice.ron_max_ohm / choice.ron_margin;
    assert!(worst(&sized.boot, |ron, _| ron) <= limit);
    let mut narrower = sized.boot.clone();
    let fingers = sized.boot.switch_fingers as i64;
    assert_eq!(50 % fingers, 0, "50 nm does not split over {fingers} fingers");
    narrower.switch_finger_width_nm -= 50 / fingers;
    assert!(worst(&narrower, |ron, _| ron) > limit, "a narrower switch still meets {limit} ohm");

    let least_vgs = |boot| -worst(boot, |_, vgs| -vgs);
    assert!(least_vgs(&sized.boot) >= choice.boost_min_fraction * supply);
    let mut smaller = sized.boot.clone();
    smaller.boost_cap = BoostCap { columns: 2, rows: 1, ..sized.boot.boost_cap };
    assert!(least_vgs(&smaller) < choice.boost_min_fraction * supply, "two plates would do");
}
