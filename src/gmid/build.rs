use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicBool, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

use anyhow::{bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;

use super::config::{self, Config, MosSweep, PnpSweep};
use super::table::{self, Entry, MosGrid, MosValues, PnpData, MANIFEST};
use super::{MosTable, PnpTable};
use crate::ngspice::{self, Finished};
use crate::views::write_atomic;

/// Emitter current checked against KCL, IE = IB + IC, to this fraction.
const KCL_TOLERANCE: f64 = 1e-3;

/// One ngspice run: one MOS device at one corner and temperature, and the PNP with one of them.
#[derive(Debug, Clone)]
struct Job {
    corner: String,
    temp_c: f64,
    mos: usize, // index into config.mos
    pnp: bool,
    cost: usize, // grid points, which the run time follows
}

impl Job {
    fn folder(&self, config: &Config, out: &Path) -> PathBuf {
        out.join("runs").join(format!("{}_{}C_{}", self.corner, self.temp_c, short(&config.mos[self.mos].device)))
    }
}

/// A device's name without the kit's library prefix.
fn short(device: &str) -> &str {
    device.strip_prefix("sky130_fd_pr__").unwrap_or(device)
}

fn table_file(device: &str, corner: &str, temp_c: f64) -> String {
    format!("{}_{corner}_{temp_c}C.tbl", short(device))
}

/// Jobs, the longest first. The PNP joins the run of the smallest MOS grid, so it adds no load of the kit.
fn plan(config: &Config) -> Result<Vec<Job>> {
    let mut smallest = 0;
    let mut costs = Vec::new();
    for (index, mos) in config.mos.iter().enumerate() {
        costs.push(mos.points()?);
        if costs[index] < costs[smallest] {
            smallest = index;
        }
    }
    let mut jobs = Vec::new();
    for corner in &config.corners {
        for temp_c in &config.temperatures_c {
            for (index, cost) in costs.iter().enumerate() {
                jobs.push(Job { corner: corner.clone(), temp_c: *temp_c, mos: index, pnp: index == smallest, cost: *cost });
            }
        }
    }
    jobs.sort_by_key(|job| std::cmp::Reverse(job.cost));
    Ok(jobs)
}

// DECKS
fn parameter(instance: &str, device: &str, name: &str) -> String {
    format!("@m.{instance}.m{device}[{name}]")
}

fn instance(kind: char, w: usize, l: usize) -> String {
    format!("x{kind}_{w}_{l}")
}

/// ngspice's names of a MOS table's seven figures at one W and L, in MOS_FIELDS order.
fn mos_vectors(device: &str, w: usize, l: usize) -> [String; 7] {
    let (lin, sat) = (instance('l', w, l), instance('s', w, l));
    [
        parameter(&lin, device, "id"),
        parameter(&lin, device, "gds"),
        parameter(&lin, device, "cgg"),
        parameter(&sat, device, "id"),
        parameter(&sat, device, "gm"),
        parameter(&sat, device, "gds"),
        parameter(&sat, device, "cgg"),
    ]
}

/// rpe across the PNP's current source: a short during the MOS sweep, open for the PNP's own,
/// where it takes 7e-16 A at 0.7 V, 7e-8 of the least emitter current and outside the ammeter.
const SHORT_OHM: f64 = 1e-3;
const OPEN_OHM: f64 = 1e15;

const MOS_RAW: &str = "mos.raw";
const PNP_RAW: &str = "pnp.raw";

/// A voltage for the netlist, with no negative zero.
fn volts(value: f64) -> f64 {
    value + 0.0
}

fn deck(config: &Config, job: &Job) -> String {
    let pdk_root = ngspice::pdk_root();
    let mos = &config.mos[job.mos];
    let sign = mos.polarity.sign();
    let mut text = format!("* magpie gmid: {} at {}, {} C\n", mos.device, job.corner, job.temp_c);
    let _ = writeln!(text, ".lib {} {}", ngspice::kit_library(&pdk_root, &config.kit).display(), job.corner);
    let _ = writeln!(text, ".temp {}", job.temp_c);
    if !config.spice_options.trim().is_empty() {
        let _ = writeln!(text, ".option {}", config.spice_options.trim());
    }
    let mut saves = vec!["v(mb)".to_string()];

    // MOS: source on ground, gate, bulk and drains from sources; pmos voltages below the source
    let _ = write!(
        text,
        "\n* {}: source on ground, {} voltages\nvmg mg 0 {}\nvmb mb 0 {}\nvmdl mdl 0 {}\nvmds mds 0 {}\n",
        mos.device,
        if sign > 0.0 { "positive" } else { "negative" },
        volts(sign * mos.vgs_v.start),
        volts(-sign * mos.vsb_v[0]),
        volts(sign * mos.vds_lin_v),
        volts(sign * mos.vds_sat_v)
    );
    for (w, width) in mos.widths_um.iter().enumerate() {
        for (l, length) in mos.lengths_um.iter().enumerate() {
            let _ = writeln!(text, "{} mdl mg 0 mb {} w={width} l={length}", instance('l', w, l), mos.device);
            let _ = writeln!(text, "{} mds mg 0 mb {} w={width} l={length}", instance('s', w, l), mos.device);
            saves.extend(mos_vectors(&mos.device, w, l));
        }
    }

    // PNP: a current of exp(v(px)) into the emitter, so a linear sweep of v(px) is a logarithmic one of IE.
    // rpe shorts the source during the MOS sweep, whose every point the biased PNP would slow threefold.
    let pnp = &config.pnp;
    if job.pnp {
        let _ = write!(
            text,
            "\n* {}: emitter forced, base and collector on ground through ammeters\nvpx px 0 {:.17e}\nbpie 0 pf i=exp(v(px))\nrpe pf 0 {SHORT_OHM:e}\nvpie pf pe 0\nvpb pb 0 0\nvpc pc 0 0\nxpnp pc pb pe {}\n",
            pnp.device,
            pnp.ie_start_a.ln(),
            pnp.device
        );
        saves.extend(["v(pe)", "i(vpie)", "i(vpb)", "i(vpc)"].map(String::from));
    }

    text += "\n.control\nset num_threads=1\nset filetype=binary\n";
    for chunk in saves.chunks(10) {
        let _ = writeln!(text, "save {}", chunk.join(" "));
    }
    let vgs = mos.vgs_v;
    let _ = write!(text, "dc vmg {} {} {}", volts(sign * vgs.start), volts(sign * vgs.stop), volts(sign * vgs.step));
    if let [first, second, ..] = mos.vsb_v[..] {
        let last = mos.vsb_v[mos.vsb_v.len() - 1];
        let _ = write!(text, " vmb {} {} {}", volts(-sign * first), volts(-sign * last), volts(-sign * (second - first)));
    }
    let _ = writeln!(text, "\nwrite {MOS_RAW}");
    if job.pnp {
        let step = 10f64.ln() / pnp.points_per_decade as f64;
        let _ = writeln!(
            text,
            "alter rpe = {OPEN_OHM:e}\ndc vpx {:.17e} {:.17e} {:.17e}\nwrite {PNP_RAW}",
            pnp.ie_start_a.ln(),
            pnp.ie_stop_a.ln(),
            step
        );
    }
    text += ".endc\n.end\n";
    text
}

// READING THE RUNS
fn close(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

fn read_mos(config: &Config, job: &Job, finished: &Finished) -> Result<MosTable> {
    let mos: &MosSweep = &config.mos[job.mos];
    let folder = finished.folder.display();
    let raw = finished.raw(MOS_RAW)?;
    let grid = MosGrid {
        device: mos.device.clone(),
        polarity: mos.polarity,
        corner: job.corner.clone(),
        temp_c: job.temp_c,
        widths_um: mos.widths_um.clone(),
        w_bin_edges_um: mos.w_bin_edges_um.clone(),
        lengths_um: mos.lengths_um.clone(),
        vsb_v: mos.vsb_v.clone(),
        vgs_v: mos.vgs_v,
        vds_lin_v: mos.vds_lin_v,
        vds_sat_v: mos.vds_sat_v,
    };
    let (vsb_count, vgs_count) = (grid.vsb_v.len(), grid.vgs_points());
    if raw.points != vsb_count * vgs_count {
        bail!("{folder}: {MOS_RAW} holds {} points, the grid {vsb_count} x {vgs_count}", raw.points);
    }

    // the sweep order: VGS inside, VSB outside
    let sign = mos.polarity.sign();
    let gate = raw.vector("v(v-sweep)").with_context(|| format!("{folder}: {MOS_RAW}"))?;
    let body = raw.vector("v(mb)").with_context(|| format!("{folder}: {MOS_RAW}"))?;
    let vgs_nodes = grid.vgs_nodes();
    for point in 0..raw.points {
        let (b, g) = (point / vgs_count, point % vgs_count);
        if !close(sign * gate[point], vgs_nodes[g], 1e-9) || !close(-sign * body[point], grid.vsb_v[b], 1e-9) {
            bail!("{folder}: point {point} of {MOS_RAW} lies at VGS = {}, VSB = {}, off the grid", sign * gate[point], -sign * body[point]);
        }
    }

    let mut values: Vec<MosValues> = vec![[0.0; 7]; grid.len()];
    for w in 0..grid.widths_um.len() {
        for l in 0..grid.lengths_um.len() {
            for (column, name) in mos_vectors(&mos.device, w, l).iter().enumerate() {
                let vector = raw.vector(name).with_context(|| format!("{folder}: {MOS_RAW}"))?;
                for (point, value) in vector.iter().enumerate() {
                    values[grid.index(w, l, point / vgs_count, point % vgs_count)][column] = *value as f32;
                }
            }
            // a device turned fully on conducts: a wrong polarity or a lost sign shows here
            let on = values[grid.index(w, l, 0, vgs_count - 1)];
            if !on.iter().all(|value| *value > 0.0) {
                bail!(
                    "{folder}: at W = {}, L = {}, VGS = {} V the figures {:?} are not all positive; is {} a {}?",
                    grid.widths_um[w],
                    grid.lengths_um[l],
                    grid.vgs_v.stop,
                    on,
                    mos.device,
                    mos.polarity.name()
                );
            }
        }
    }
    MosTable::new(grid, values).with_context(|| folder.to_string())
}

fn read_pnp(pnp: &PnpSweep, job: &Job, finished: &Finished) -> Result<PnpTable> {
    let folder = finished.folder.display();
    let raw = finished.raw(PNP_RAW)?;
    let count = pnp.points()?;
    if raw.points != count {
        bail!("{folder}: {PNP_RAW} holds {} points, the sweep {count}", raw.points);
    }
    let vector = |name: &str| raw.vector(name).with_context(|| format!("{folder}: {PNP_RAW}"));
    let (ie, veb, ib, ic) = (vector("i(vpie)")?, vector("v(pe)")?, vector("i(vpb)")?, vector("i(vpc)")?);
    for index in 0..count {
        let nominal = pnp.current(index);
        if (ie[index] / nominal - 1.0).abs() > 1e-6 {
            bail!("{folder}: IE = {:e} A at point {index} of {PNP_RAW}, where the sweep forces {nominal:e} A", ie[index]);
        }
        if !(ib[index] > 0.0 && ic[index] > 0.0 && (ie[index] - ib[index] - ic[index]).abs() <= KCL_TOLERANCE * ie[index]) {
            bail!("{folder}: IE = {:e} A, IB = {:e} A and IC = {:e} A at point {index} do not add up", ie[index], ib[index], ic[index]);
        }
        if !(veb[index] > 0.0 && veb[index] < 1.5) {
            bail!("{folder}: VEB = {} V at IE = {:e} A; the emitter is not biased", veb[index], ie[index]);
        }
    }
    let data = PnpData {
        device: pnp.device.clone(),
        corner: job.corner.clone(),
        temp_c: job.temp_c,
        ie_start_a: pnp.ie_start_a,
        ie_stop_a: pnp.ie_stop_a,
        points_per_decade: pnp.points_per_decade,
        ie,
        veb,
        ib,
        ic,
    };
    PnpTable::new(data).with_context(|| folder.to_string())
}

/// A table formatted and staged in its run folder, to be moved into place once every run has succeeded.
struct Staged {
    entry: Entry,
    staged: PathBuf,
}

struct Outcome {
    tables: Vec<Staged>,
    pnp: Option<PnpTable>,
}

fn stage(folder: &Path, entry: Entry, text: &str) -> Result<Staged> {
    let staged = folder.join(format!("{}.partial", entry.file));
    std::fs::write(&staged, text).with_context(|| format!("cannot write {}", staged.display()))?;
    Ok(Staged { entry, staged })
}

fn run_job(config: &Config, job: &Job, out: &Path, source: &str) -> Result<Outcome> {
    let folder = job.folder(config, out);
    let timeout = Duration::from_secs_f64(config.run_timeout_s);
    let finished = ngspice::run(&folder, &deck(config, job), timeout)?;
    let mos = read_mos(config, job, &finished)?;
    let pnp = if job.pnp { Some(read_pnp(&config.pnp, job, &finished)?) } else { None };
    // a run that was read keeps its deck and logs; the raw files, hundreds of MB in all, go
    for raw in [MOS_RAW, PNP_RAW] {
        let path = folder.join(raw);
        if path.exists() {
            std::fs::remove_file(&path).with_context(|| format!("cannot remove {}", path.display()))?;
        }
    }

    let grid = mos.grid();
    let entry = |kind: &str, device: &str| Entry {
        kind: kind.into(),
        device: device.into(),
        corner: job.corner.clone(),
        temp_c: job.temp_c,
        file: table_file(device, &job.corner, job.temp_c),
    };
    let mut tables = vec![stage(&folder, entry("mos", &grid.device), &table::write_mos(source, grid, &mos.values))?];
    if let Some(pnp) = &pnp {
        tables.push(stage(&folder, entry("pnp", &pnp.data().device), &table::write_pnp(source, pnp.data()))?);
    }
    Ok(Outcome { tables, pnp })
}

// BUILD
/// Number of runs at once when none is asked for: one per core.
pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

/// Runs the sweeps of `config` and writes the tables under `out`, one run per core.
pub fn build(config: &Path, out: &Path) -> Result<()> {
    build_jobs(config, out, None)
}

/// As build, with at most `jobs` ngspice runs at once.
pub fn build_jobs(config_path: &Path, out: &Path, jobs: Option<usize>) -> Result<()> {
    let start = Instant::now();
    let config = config::load(config_path)?;
    let jobs = jobs.unwrap_or_else(default_jobs);
    if jobs == 0 {
        bail!("--jobs must be at least 1");
    }
    let plan = plan(&config)?;
    let source = config_path.file_name().unwrap_or_default().to_string_lossy().to_string();

    let progress = ProgressBar::new(plan.len() as u64);
    if let Ok(style) = ProgressStyle::with_template("gmid {bar:30} {pos}/{len} runs, {elapsed} {msg}") {
        progress.set_style(style);
    }

    // each worker takes the next job, the longest first; after a failure none starts
    let next = AtomicUsize::new(0);
    let failed = AtomicBool::new(false);
    let results: Mutex<Vec<Option<Result<Outcome>>>> = Mutex::new((0..plan.len()).map(|_| None).collect());
    let pool = rayon::ThreadPoolBuilder::new().num_threads(jobs).build().context("cannot start the worker threads")?;
    pool.install(|| {
        (0..jobs.min(plan.len())).into_par_iter().for_each(|_| loop {
            let index = next.fetch_add(1, Ordering::SeqCst);
            if index >= plan.len() || failed.load(Ordering::SeqCst) {
                break;
            }
            let result = run_job(&config, &plan[index], out, &source);
            if result.is_err() {
                failed.store(true, Ordering::SeqCst);
            }
            progress.inc(1);
            results.lock().expect("no worker panics holding the lock")[index] = Some(result);
        });
    });
    let results = results.into_inner().expect("no worker panics holding the lock");
    let mut outcomes = Vec::new();
    for result in results {
        match result {
            Some(Ok(outcome)) => outcomes.push(outcome),
            Some(Err(error)) => {
                progress.abandon();
                return Err(error);
            }
            None => {}
        }
    }
    if outcomes.len() != plan.len() {
        progress.abandon();
        bail!("{} of {} runs did not finish", plan.len() - outcomes.len(), plan.len());
    }
    progress.finish_and_clear();

    // WRITING: every run succeeded, so the staged tables move into place, the manifest last.
    // The old manifest goes first, so a failure in between leaves no manifest over a mixed set.
    let manifest = out.join(MANIFEST);
    match std::fs::remove_file(&manifest) {
        Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
            return Err(error).with_context(|| format!("cannot remove {}", manifest.display()));
        }
        _ => {}
    }
    let mut entries: Vec<&Entry> = outcomes.iter().flat_map(|outcome| outcome.tables.iter().map(|table| &table.entry)).collect();
    entries.sort_by(|a, b| (&a.kind, &a.device, &a.corner).cmp(&(&b.kind, &b.device, &b.corner)).then(a.temp_c.total_cmp(&b.temp_c)));
    for table in outcomes.iter().flat_map(|outcome| &outcome.tables) {
        let target = out.join(&table.entry.file);
        std::fs::rename(&table.staged, &target).with_context(|| format!("cannot move {} to {}", table.staged.display(), target.display()))?;
    }
    let entries: Vec<Entry> = entries.into_iter().cloned().collect();
    write_atomic(&manifest, table::write_manifest(&source, &entries).as_bytes())?;

    // SUMMARY
    let [low, high] = config.pnp.fit_ie_a;
    println!("gmid: {} runs, {} tables written to {} in {:.1} s", plan.len(), entries.len(), out.display(), start.elapsed().as_secs_f64());
    for corner in &config.corners {
        for temp_c in &config.temperatures_c {
            let table = outcomes.iter().filter_map(|outcome| outcome.pnp.as_ref()).find(|pnp| pnp.data().corner == *corner && pnp.data().temp_c == *temp_c);
            let Some(table) = table else { bail!("no PNP table at {corner}, {temp_c} C") };
            let fit = table.fit(low, high)?;
            println!(
                "{corner} {temp_c:>5} C: PNP n = {:.4}, IS = {:.4e} A (ln IE against VEB, {:e} to {:e} A, {} points)",
                fit.ideality, fit.saturation_current, low, high, fit.points
            );
        }
    }
    Ok(())
}
