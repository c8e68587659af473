use std::fs;
use std::path::{Path, PathBuf};
use std::time::Duration;

use magpie::kit::{MimCorner, MIM_HIGH, MIM_LOW, MIM_TYPICAL};
use magpie::layout::mim::MimArray;
use magpie::ngspice;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("capacitance-{name}"));
    let _ = fs::remove_dir_all(&folder);
    folder
}

/// Capacitance of one kit device from the current of a 1 V AC source at 1 MHz, run in its own folder.
fn simulated(section: &str, width_um: f64, length_um: f64, run: &str) -> f64 {
    let library = ngspice::kit_library(&ngspice::pdk_root(), "sky130A");
    let deck = format!(
        "* one cap_mim_m3_1 at the {section} section\n.lib {} {section}\n.temp 27\n\
         v1 top 0 dc 0 ac 1\nxc top 0 sky130_fd_pr__cap_mim_m3_1 w={width_um} l={length_um}\n\
         .control\nac lin 1 1e6 1e6\nlet capacitance = mag(i(v1)) / (2 * pi * 1e6)\nprint capacitance\n.endc\n.end\n",
        library.display()
    );
    let folder = scratch(run);
    let finished = ngspice::run(&folder, &deck, Duration::from_secs(300)).unwrap();
    let value = finished.values(&["capacitance"]).unwrap()[0];
    fs::remove_dir_all(folder).unwrap();
    value
}

fn holds(section: &str, corner: &MimCorner) {
    let unit = MimArray::new(10000, 10000, 1, 1);
    let predicted = unit.capacitance(corner);
    let found = simulated(section, 10.0, 10.0, section);
    let error = predicted / found - 1.0;
    println!("{section}: {} corner {:.3} fF, ngspice {:.3} fF, {:+.3} %", corner.name, predicted * 1e15, found * 1e15, 100.0 * error);
    assert!(error.abs() <= 0.02, "{section}: {predicted:e} against {found:e}");
}

// TWO PER CENT AGAINST NGSPICE
#[test]
fn typical_unit_against_the_kit() {
    holds("tt", &MIM_TYPICAL);
}

#[test]
fn low_unit_against_the_kit() {
    // ll loads parameters_cap_low.spice, the file that signoff puts in for cap = "low"
    holds("ll", &MIM_LOW);
}

#[test]
fn high_unit_against_the_kit() {
    holds("hh", &MIM_HIGH);
}

#[test]
fn corners_are_told_apart() {
    // the low figure must not pass against the typical device
    let low = MimArray::new(10000, 10000, 1, 1).capacitance(&MIM_LOW);
    let typical = simulated("tt", 10.0, 10.0, "low-against-tt");
    assert!((low / typical - 1.0).abs() > 0.02);
}
