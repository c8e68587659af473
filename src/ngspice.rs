use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::thread;
use std::time::{Duration, Instant};

use anyhow::{bail, Context, Result};

/// The kit's own start-up settings (libs.tech/combined/spinit), and one thread.
const SPICEINIT: &str = "\
* Written by magpie for one ngspice run.
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
";

pub const DECK: &str = "deck.sp";
pub const STDOUT: &str = "ngspice.out";
pub const STDERR: &str = "ngspice.err";

/// Output that fails a run wherever it stands in a line, compared in lower case.
const ERROR_TEXT: &[&str] = &[
    "error:",
    "simulation(s) aborted",
    "warning from checkvalid",
    "timestep too small",
    "could not find a valid modelname",
    "fatal error",
    "iteration limit reached",
    "singular matrix",
];

/// Output that fails a run at the start of a line, compared in lower case.
const ERROR_START: &[&str] = &["error", "fatal"];

/// How often a running process is looked at.
const POLL: Duration = Duration::from_millis(20);

/// Error lines reported at most, so the message stays one readable line.
const ERROR_LINES: usize = 3;

/// The lines of ngspice's output that report an error, the first few joined in one line.
pub fn error_line(text: &str) -> Option<String> {
    let mut found: Vec<&str> = Vec::new();
    for line in text.lines().map(str::trim) {
        let lower = line.to_ascii_lowercase();
        let error = ERROR_START.iter().any(|start| lower.starts_with(start)) || ERROR_TEXT.iter().any(|part| lower.contains(part));
        if error && !found.contains(&line) {
            found.push(line);
        }
    }
    if found.is_empty() {
        return None;
    }
    let more = found.len().saturating_sub(ERROR_LINES);
    let mut joined = found[..found.len().min(ERROR_LINES)].join(" / ");
    if more > 0 {
        joined += &format!(" (and {more} more)");
    }
    Some(joined)
}

/// Path of the kit's combined library.
pub fn kit_library(pdk_root: &Path, kit: &str) -> PathBuf {
    pdk_root.join(kit).join("libs.tech/combined/sky130.lib.spice")
}

/// $PDK_ROOT, or /opt/pdk when it is not set.
pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

/// A run that ended without an error line, with a zero exit status and within its time.
#[derive(Debug)]
pub struct Finished {
    pub folder: PathBuf,
    pub stdout: String,
}

/// Runs `deck` with `ngspice -b` in `folder`, which is emptied first.
/// Every failure is one line that names the folder.
pub fn run(folder: &Path, deck: &str, timeout: Duration) -> Result<Finished> {
    let name = folder.display().to_string();
    run_inner(folder, deck, timeout).with_context(|| name)
}

fn run_inner(folder: &Path, deck: &str, timeout: Duration) -> Result<Finished> {
    if folder.exists() {
        fs::remove_dir_all(folder).context("cannot empty the run folder")?;
    }
    fs::create_dir_all(folder).context("cannot create the run folder")?;
    fs::write(folder.join(".spiceinit"), SPICEINIT).context("cannot write .spiceinit")?;
    fs::write(folder.join(DECK), deck).context("cannot write the deck")?;
    let stdout = fs::File::create(folder.join(STDOUT)).context("cannot create the output file")?;
    let stderr = fs::File::create(folder.join(STDERR)).context("cannot create the error file")?;

    let start = Instant::now();
    let mut child = Command::new("ngspice")
        .arg("-b")
        .arg(DECK)
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder.canonicalize().context("run folder")?)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(stdout)
        .stderr(stderr)
        .spawn()
        .context("cannot start ngspice")?;
    let status = loop {
        if let Some(status) = child.try_wait().context("cannot wait for ngspice")? {
            break status;
        }
        if start.elapsed() >= timeout {
            let _ = child.kill();
            let _ = child.wait();
            bail!("ngspice timed out after {:.0} s", timeout.as_secs_f64());
        }
        thread::sleep(POLL);
    };

    let read = |file: &str| fs::read(folder.join(file)).map(|bytes| String::from_utf8_lossy(&bytes).into_owned());
    let stdout = read(STDOUT).context("cannot read the output")?;
    let stderr = read(STDERR).context("cannot read the error output")?;
    if let Some(lines) = error_line(&format!("{stderr}\n{stdout}")) {
        bail!("ngspice: {lines}");
    }
    if !status.success() {
        let last = stderr.lines().chain(stdout.lines()).map(str::trim).rfind(|line| !line.is_empty()).unwrap_or("");
        bail!("ngspice exited with {status}: {last}");
    }
    Ok(Finished { folder: folder.to_path_buf(), stdout })
}

impl Finished {
    /// Values of `name = value` lines (as `print` writes them), one per name, each finite.
    pub fn values(&self, names: &[&str]) -> Result<Vec<f64>> {
        let found = name_values(&self.stdout);
        names
            .iter()
            .map(|name| match found.get(&name.to_ascii_lowercase()) {
                Some(Ok(value)) if value.is_finite() => Ok(*value),
                Some(Ok(value)) => bail!("{}: {name} = {value} is not finite", self.folder.display()),
                Some(Err(text)) => bail!("{}: {name} = {text} is not a number", self.folder.display()),
                None => bail!("{}: no line {name} = ... in the output", self.folder.display()),
            })
            .collect()
    }

    /// The binary raw file `file` that the deck wrote with `write`.
    pub fn raw(&self, file: &str) -> Result<Raw> {
        let path = self.folder.join(file);
        let bytes = fs::read(&path).with_context(|| format!("{}: missing output", path.display()))?;
        Raw::parse(&bytes).with_context(|| path.display().to_string())
    }
}

/// `name = value` lines, names in lower case. A later line of the same name wins.
pub fn name_values(text: &str) -> BTreeMap<String, Result<f64, String>> {
    let mut found = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            continue;
        }
        let value = value.trim();
        found.insert(name.to_ascii_lowercase(), value.parse::<f64>().map_err(|_| value.to_string()));
    }
    found
}

// RAW FILES
/// Real vectors of one plot, read from ngspice's binary raw format.
#[derive(Debug, Clone)]
pub struct Raw {
    pub names: Vec<String>,
    pub points: usize,
    data: Vec<f64>, // point after point, every vector at each point
}

impl Raw {
    pub fn parse(bytes: &[u8]) -> Result<Raw> {
        const MARK: &[u8] = b"Binary:\n";
        let Some(split) = bytes.windows(MARK.len()).position(|window| window == MARK) else {
            bail!("no Binary: section, the raw file is not complete")
        };
        let header = String::from_utf8_lossy(&bytes[..split]);
        let body = &bytes[split + MARK.len()..];
        let mut variables = None;
        let mut points = None;
        let mut names = Vec::new();
        let mut lines = header.lines();
        while let Some(line) = lines.next() {
            if let Some(flags) = line.strip_prefix("Flags:") {
                if flags.trim() != "real" {
                    bail!("flags \"{}\": only real vectors are read", flags.trim());
                }
            } else if let Some(count) = line.strip_prefix("No. Variables:") {
                variables = Some(count.trim().parse::<usize>().context("garbled No. Variables")?);
            } else if let Some(count) = line.strip_prefix("No. Points:") {
                points = Some(count.trim().parse::<usize>().context("garbled No. Points")?);
            } else if line.starts_with("Variables:") {
                let count = variables.context("Variables: before No. Variables:")?;
                for index in 0..count {
                    let entry = lines.next().context("the list of variables ends early")?;
                    let fields: Vec<&str> = entry.split_whitespace().collect();
                    if fields.len() < 3 || fields[0] != index.to_string() {
                        bail!("garbled variable line \"{}\"", entry.trim());
                    }
                    names.push(fields[1].to_ascii_lowercase());
                }
            }
        }
        let (Some(variables), Some(points)) = (variables, points) else { bail!("the header has no counts") };
        if names.len() != variables {
            bail!("the header lists {} of {variables} variables", names.len());
        }
        if body.len() != variables * points * 8 {
            bail!("{} bytes of data for {points} points of {variables} vectors", body.len());
        }
        let data = body.chunks_exact(8).map(|chunk| f64::from_le_bytes(chunk.try_into().expect("8 bytes"))).collect();
        Ok(Raw { names, points, data })
    }

    /// One vector by name. ngspice writes a device's current as i(@m...[id]), so that form is tried too.
    pub fn vector(&self, name: &str) -> Result<Vec<f64>> {
        let lower = name.to_ascii_lowercase();
        let wrapped = format!("i({lower})");
        let Some(index) = self.names.iter().position(|found| *found == lower || *found == wrapped) else {
            bail!("no vector {name}")
        };
        let values: Vec<f64> = self.data.iter().skip(index).step_by(self.names.len()).copied().collect();
        if let Some(point) = values.iter().position(|value| !value.is_finite()) {
            bail!("{name} is not finite at point {point}");
        }
        Ok(values)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("magpie-ngspice-{}-{name}", std::process::id()))
    }

    const DIVIDER: &str = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\nop\nprint v(b)\n";

    fn deck(extra: &str) -> String {
        format!("{DIVIDER}{extra}.endc\n.end\n")
    }

    #[test]
    fn reads_name_value_lines() {
        let folder = scratch("values");
        let finished = run(&folder, &deck(""), Duration::from_secs(60)).unwrap();
        assert_eq!(finished.values(&["v(b)"]).unwrap(), vec![1.0]);
        assert!(folder.join(".spiceinit").exists());
        let error = finished.values(&["v(c)"]).unwrap_err().to_string();
        assert!(error.contains("no line v(c)") && error.contains("values"), "{error}");
        fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn an_infinite_or_complex_value_is_refused() {
        let folder = scratch("infinite");
        let text = deck("let infinite = ln(0*v(b))\nlet complex = sqrt(-1*v(b))\nprint infinite\nprint complex\n");
        let finished = run(&folder, &text, Duration::from_secs(60)).unwrap();
        let error = finished.values(&["infinite"]).unwrap_err().to_string();
        assert!(error.contains("not finite"), "{error}");
        let error = finished.values(&["complex"]).unwrap_err().to_string();
        assert!(error.contains("not a number"), "{error}");
        fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn an_error_line_fails_the_run() {
        let folder = scratch("error");
        let error = run(&folder, &deck("print v(nowhere)\n"), Duration::from_secs(60)).unwrap_err();
        let text = format!("{error:#}");
        assert!(text.contains("magpie-ngspice") && text.contains("error"), "{text}");
        fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn a_missing_library_fails_the_run() {
        let folder = scratch("nolib");
        let missing = kit_library(&folder.join("empty"), "sky130A");
        let text = format!("* no kit\n.lib {} tt\n{}", missing.display(), deck("").lines().skip(1).collect::<Vec<_>>().join("\n"));
        assert!(run(&folder, &text, Duration::from_secs(60)).is_err());
        fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn a_run_past_its_time_fails() {
        let folder = scratch("timeout");
        let slow = deck("dc v1 0 2 1e-6\n");
        let error = format!("{:#}", run(&folder, &slow, Duration::from_millis(50)).unwrap_err());
        assert!(error.contains("timed out"), "{error}");
        fs::remove_dir_all(folder).unwrap();
    }

    #[test]
    fn error_lines() {
        for line in [
            "Error: no such vector v(x)",
            "error: could not open file",
            "run simulation(s) aborted",
            "Warning from checkvalid: vector v(1) is not available",
            "doAnalyses: TRAN:  Timestep too small",
            "could not find a valid modelname",
            "ERROR: fatal error in ngspice, exit(1)",
        ] {
            assert_eq!(error_line(&format!("note\n  {line}\n")).as_deref(), Some(line), "{line}");
        }
        assert_eq!(error_line("Note: Simulation executed from .control section\nv(b) = 1.0\n"), None);
        let several = "Error on line 837 or its substitute:\nm.xn1 d g s b\ncould not find a valid modelname\nError: a\nError: b\n";
        assert_eq!(
            error_line(several).unwrap(),
            "Error on line 837 or its substitute: / could not find a valid modelname / Error: a (and 1 more)"
        );
    }

    #[test]
    fn raw_files() {
        let folder = scratch("raw");
        let text = deck("dc v1 0 2 0.5\nset filetype=binary\nwrite sweep.raw v(a) v(b)\n");
        let finished = run(&folder, &text, Duration::from_secs(60)).unwrap();
        let raw = finished.raw("sweep.raw").unwrap();
        assert_eq!(raw.points, 5);
        assert_eq!(raw.vector("v(b)").unwrap(), vec![0.0, 0.25, 0.5, 0.75, 1.0]);
        assert!(raw.vector("v(c)").is_err());
        assert!(finished.raw("other.raw").is_err());

        // a raw file cut short is refused
        let bytes = fs::read(folder.join("sweep.raw")).unwrap();
        let error = Raw::parse(&bytes[..bytes.len() - 3]).unwrap_err().to_string();
        assert!(error.contains("bytes of data"), "{error}");
        assert!(Raw::parse(&bytes[..100]).is_err());
        fs::remove_dir_all(folder).unwrap();
    }
}
