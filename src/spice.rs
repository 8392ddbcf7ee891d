// ---------------------------------------------------------------------------
// spice.rs : ngspice runs, result parsing and the deck cache
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};

// ---------------------------------------------------------------------------
// Output parsing
// ---------------------------------------------------------------------------

/// Values of one run. A name that failed, or never appeared, is in `failed`
/// with the reason; `errors` holds faults of the whole deck.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Outcome {
    pub values: BTreeMap<String, f64>,
    pub failed: BTreeMap<String, String>,
    pub errors: Vec<String>,
    /// ngspice cpu-seconds of this run, zero when it came from the cache.
    pub cpu_seconds: f64,
}

impl Outcome {
    pub fn is_clean(&self) -> bool {
        self.failed.is_empty() && self.errors.is_empty()
    }

    /// A value, or the reason it has none.
    pub fn get(&self, name: &str) -> Result<f64> {
        if let Some(error) = self.errors.first() {
            bail!("deck failed: {error}");
        }
        if let Some(reason) = self.failed.get(name) {
            bail!("{name}: {reason}");
        }
        self.values.get(name).copied().ok_or_else(|| anyhow!("{name}: not printed"))
    }
}

/// ngspice status lines that hold '=' but no result.
const STATUS_LINES: [&str; 2] = ["doing analysis at temp", "reference value"];

/// Words that void a whole deck. A warning counts, because ngspice warns where it
/// drops part of a deck (an unreadable seed, an unknown option).
const DECK_FAULTS: [&str; 7] = ["error", "warning", "interrupted", "timestep too small", "singular", "aborted", "fatal"];

/// BSIM4's parameter check warns when a process draw takes eta0 below zero, and
/// simulates on with the drawn value, so that one warning does not void a deck.
fn model_check(lower: &str) -> bool {
    lower
        .strip_prefix("warning: eta0 = ")
        .and_then(|rest| rest.strip_suffix(" is negative."))
        .is_some_and(|value| value.parse::<f64>().is_ok_and(|v| v < 0.0))
}

pub fn parse_output(stdout: &str, stderr: &str, status_ok: bool, expected: &[String]) -> Outcome {
    let wanted: BTreeSet<&str> = expected.iter().map(String::as_str).collect();
    let mut outcome = Outcome::default();
    if !status_ok {
        outcome.errors.push("ngspice exited with an error".to_string());
    }

    for line in stdout.lines().chain(stderr.lines()) {
        let trimmed = line.trim();
        let lower = trimmed.to_ascii_lowercase();

        // failed measurements
        if let Some(rest) = lower.strip_prefix("error: measure") {
            match rest.split_whitespace().next() {
                Some(name) if wanted.contains(name) => {
                    outcome.failed.insert(name.to_string(), trimmed.to_string());
                }
                _ => outcome.errors.push(trimmed.to_string()),
            }
            continue;
        }
        if lower.starts_with("meas") && lower.ends_with("failed!") {
            match lower.split_whitespace().nth(2) {
                Some(name) if wanted.contains(name) => {
                    outcome.failed.insert(name.to_string(), trimmed.to_string());
                }
                _ => outcome.errors.push(trimmed.to_string()),
            }
            continue;
        }

        // name = value
        if STATUS_LINES.iter().any(|status| lower.starts_with(status)) || model_check(&lower) {
            continue;
        }
        if let Some((left, right)) = trimmed.split_once('=') {
            let name = left.trim().to_ascii_lowercase();
            if wanted.contains(name.as_str()) {
                let token = right.split_whitespace().next().unwrap_or("");
                match token.parse::<f64>() {
                    Ok(value) if value.is_finite() => {
                        if outcome.values.insert(name.clone(), value).is_some() {
                            outcome.errors.push(format!("{name} printed twice"));
                        }
                    }
                    _ => {
                        outcome.failed.insert(name, format!("unparsed value in '{trimmed}'"));
                    }
                }
            } else {
                outcome.errors.push(format!("unparsed line '{trimmed}'"));
            }
            continue;
        }

        if DECK_FAULTS.iter().any(|fault| lower.contains(fault)) {
            outcome.errors.push(trimmed.to_string());
        }
    }

    for name in &wanted {
        if !outcome.values.contains_key(*name) && !outcome.failed.contains_key(*name) {
            outcome.failed.insert(name.to_string(), "not printed".to_string());
        }
    }
    outcome
}

// ---------------------------------------------------------------------------
// Runner and cache
// ---------------------------------------------------------------------------

pub struct Runner {
    pub cache: PathBuf,
    pub work: PathBuf,
    pub version: String,
    /// The build folder as decks name it, which the cache key leaves out.
    build: String,
    counter: AtomicUsize,
    pub stats: Mutex<Stats>,
}

#[derive(Clone, Debug, Default)]
pub struct Stats {
    pub runs: usize,
    pub cached: usize,
    pub failed: usize,
    pub cpu_seconds: f64,
    /// cpu-seconds, result count and title of every deck run.
    pub log: Vec<String>,
}

impl Runner {
    pub fn new(build: &Path) -> Result<Runner> {
        let output = Command::new("ngspice").arg("--version").output().context("running ngspice --version")?;
        if !output.status.success() {
            bail!("ngspice --version failed");
        }
        let version = String::from_utf8_lossy(&output.stdout)
            .lines()
            .find(|l| l.contains("ngspice-"))
            .ok_or_else(|| anyhow!("ngspice --version printed no version"))?
            .trim()
            .to_string();
        let cache = build.join("cache");
        let work = build.join("runs");
        fs::create_dir_all(&cache)?;
        fs::create_dir_all(&work)?;
        let build = fs::canonicalize(build)?.to_string_lossy().to_string();
        Ok(Runner { cache, work, version, build, counter: AtomicUsize::new(0), stats: Mutex::new(Stats::default()) })
    }

    /// The cache key: deck text, every included file's content and the ngspice
    /// version. Decks name the model copies of the build folder by their whole
    /// path, and a copy of the project (a planted fault's) sits at another, so
    /// the key takes the build folder's path out of the deck and of each file's
    /// name; the files' contents still enter it.
    pub fn key(&self, deck: &str, includes: &[PathBuf]) -> Result<String> {
        let local = |text: &str| text.replace(&self.build, "<build>");
        let mut hash = Sha256::new();
        hash.update(self.version.as_bytes());
        hash.update([0u8]);
        hash.update(local(deck).as_bytes());
        for path in includes {
            hash.update([0u8]);
            hash.update(local(&path.to_string_lossy()).as_bytes());
            hash.update(fs::read(path).with_context(|| format!("reading {}", path.display()))?);
        }
        Ok(hash.finalize().iter().map(|b| format!("{b:02x}")).collect())
    }

    /// Runs one deck in its own folder, or returns its cached outcome.
    /// `includes` lists every file the deck reads, for the cache key.
    pub fn run(&self, deck: &str, includes: &[PathBuf], expected: &[String]) -> Result<Outcome> {
        let key = self.key(deck, includes)?;
        let cached = self.cache.join(format!("{key}.out"));
        if let Ok(text) = fs::read_to_string(&cached) {
            let outcome = parse_output(&text, "", true, expected);
            if outcome.is_clean() {
                self.stats.lock().unwrap().cached += 1;
                return Ok(outcome);
            }
        }

        let folder = self.work.join(format!("run{:06}", self.counter.fetch_add(1, Ordering::SeqCst)));
        if folder.exists() {
            fs::remove_dir_all(&folder)?;
        }
        fs::create_dir_all(&folder)?;
        fs::write(folder.join("deck.sp"), deck)?;
        let (output, cpu) = run_measured(
            Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).env("OMP_NUM_THREADS", "1"),
        )
        .context("running ngspice")?;
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        let stderr = String::from_utf8_lossy(&output.stderr).to_string();
        let mut outcome = parse_output(&stdout, &stderr, output.status.success(), expected);
        outcome.cpu_seconds = cpu.max(0.0);

        let mut stats = self.stats.lock().unwrap();
        let title = deck.lines().next().unwrap_or("").trim_start_matches('*').trim().to_string();
        stats.log.push(format!("{cpu:.2}\t{}\t{title}", expected.len()));
        stats.runs += 1;
        stats.cpu_seconds += cpu.max(0.0);
        if outcome.is_clean() {
            let kept: String = stdout
                .lines()
                .filter(|l| l.split_once('=').is_some_and(|(n, _)| expected.contains(&n.trim().to_ascii_lowercase())))
                .map(|l| format!("{l}\n"))
                .collect();
            fs::write(&cached, kept)?;
            fs::remove_dir_all(&folder)?;
        } else {
            stats.failed += 1;
            fs::write(folder.join("stdout.txt"), &stdout)?;
            fs::write(folder.join("stderr.txt"), &stderr)?;
        }
        Ok(outcome)
    }
}

#[repr(C)]
struct TimeVal {
    seconds: i64,
    micros: i64,
}

#[repr(C)]
struct Usage {
    user: TimeVal,
    system: TimeVal,
    rest: [i64; 14],
}

extern "C" {
    fn getrusage(who: i32, usage: *mut Usage) -> i32;
    fn wait4(pid: i32, status: *mut i32, options: i32, usage: *mut Usage) -> i32;
}

fn seconds_of(usage: &Usage) -> f64 {
    usage.user.seconds as f64 + usage.user.micros as f64 * 1e-6 + usage.system.seconds as f64 + usage.system.micros as f64 * 1e-6
}

fn empty_usage() -> Usage {
    Usage { user: TimeVal { seconds: 0, micros: 0 }, system: TimeVal { seconds: 0, micros: 0 }, rest: [0; 14] }
}

/// Output of one child and its own cpu-seconds, from wait4, so that parallel
/// runs do not count each other's time.
pub fn run_measured(command: &mut Command) -> Result<(std::process::Output, f64)> {
    use std::io::Read;
    use std::os::unix::process::ExitStatusExt;
    use std::process::Stdio;

    let mut child = command.stdout(Stdio::piped()).stderr(Stdio::piped()).spawn()?;
    let mut stdout_pipe = child.stdout.take().ok_or_else(|| anyhow!("no stdout"))?;
    let mut stderr_pipe = child.stderr.take().ok_or_else(|| anyhow!("no stderr"))?;
    let reader = std::thread::spawn(move || {
        let mut text = Vec::new();
        stderr_pipe.read_to_end(&mut text).map(|_| text)
    });
    let mut stdout = Vec::new();
    stdout_pipe.read_to_end(&mut stdout)?;
    let stderr = reader.join().map_err(|_| anyhow!("stderr reader panicked"))??;

    let mut status = 0i32;
    let mut usage = empty_usage();
    let pid = child.id() as i32;
    let waited = unsafe { wait4(pid, &mut status, 0, &mut usage) };
    if waited != pid {
        bail!("wait4 on ngspice failed");
    }
    let output = std::process::Output { status: std::process::ExitStatus::from_raw(status), stdout, stderr };
    Ok((output, seconds_of(&usage)))
}

/// Cpu-seconds of finished children of this process, from getrusage.
pub fn cpu_of_children() -> f64 {
    let mut usage = empty_usage();
    // RUSAGE_CHILDREN is -1 on Linux
    if unsafe { getrusage(-1, &mut usage) } != 0 {
        return f64::NAN;
    }
    seconds_of(&usage)
}

#[cfg(test)]
mod tests {

    #[test]
    fn key_leaves_out_the_build_folder() {
        let base = std::env::temp_dir().join(format!("epav_key_{}", std::process::id()));
        let mut keys = Vec::new();
        for (folder, content) in [("one", "x"), ("two", "x"), ("three", "y")] {
            let build = base.join(folder).join("build");
            std::fs::create_dir_all(build.join("models")).unwrap();
            let runner = Runner::new(&build).unwrap();
            let file = std::fs::canonicalize(build.join("models")).unwrap().join("nokit.spice");
            std::fs::write(&file, content).unwrap();
            let deck = format!("* nokit\n.include \"{}\"\n.end\n", file.display());
            keys.push(runner.key(&deck, &[file]).unwrap());
        }
        // the same deck and file under two folders, and another file's content
        assert_eq!(keys[0], keys[1]);
        assert_ne!(keys[0], keys[2]);
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn eta0_check_keeps_the_deck() {
        let expected = vec!["p0d".to_string()];
        let outcome = parse_output("Warning: Eta0 = -0.000691153 is negative.\np0d = 1.5e-11\n", "", true, &expected);
        assert!(outcome.is_clean(), "{outcome:?}");
        for other in ["Warning: Eta0 = 0.1 is negative.", "Warning: Eta0 = x is negative.", "Warning: Vth0 = -0.1 is negative."] {
            let outcome = parse_output(&format!("{other}\np0d = 1.5e-11\n"), "", true, &expected);
            assert!(!outcome.is_clean(), "{other}");
        }
    }
    use super::*;

    fn names(list: &[&str]) -> Vec<String> {
        list.iter().map(|s| s.to_string()).collect()
    }

    #[test]
    fn reads_values() {
        let out = "p1_d                =  7.679685e-11 targ=  2.788589e-10 trig=  2.020621e-10\n\
                   No. of Data Rows : 2014\np1_s = 5.2e-11\n";
        let outcome = parse_output(out, "Note: No compatibility mode selected!\n", true, &names(&["p1_d", "p1_s"]));
        assert!(outcome.is_clean(), "{outcome:?}");
        assert_eq!(outcome.get("p1_d").unwrap(), 7.679685e-11);
    }

    #[test]
    fn failed_measure_voids_its_name() {
        let out = "Error: measure  p1_d  trig(TARG) : out of interval\n \
                   meas tran p1_d trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=3 failed!\np1_s = 5.2e-11\n";
        let outcome = parse_output(out, "", true, &names(&["p1_d", "p1_s"]));
        assert!(outcome.get("p1_d").is_err());
        assert!(outcome.get("p1_s").is_ok());
        assert!(outcome.errors.is_empty());
    }

    #[test]
    fn missing_name_fails() {
        let outcome = parse_output("p1_d = 1e-11\n", "", true, &names(&["p1_d", "p1_s"]));
        assert!(outcome.get("p1_s").is_err());
        assert!(!outcome.is_clean());
    }

    #[test]
    fn garbled_value_fails() {
        let outcome = parse_output("p1_d = 1.2.3e-11\n", "", true, &names(&["p1_d"]));
        assert!(outcome.get("p1_d").is_err());
    }

    #[test]
    fn unexpected_name_is_unparsed() {
        let outcome = parse_output("p1_d = 1e-11\nq7 = 3\n", "", true, &names(&["p1_d"]));
        assert!(!outcome.is_clean());
        assert!(outcome.get("p1_d").is_err());
    }

    #[test]
    fn deck_faults_void_the_deck() {
        let cases = [
            ("p1_d = 1e-11\n", "Error: incomplete or empty netlist\n", true),
            ("p1_d = 1e-11\n", "", false),
            ("doAnalyses: TRAN:  Timestep too small\np1_d = 1e-11\n", "", true),
            ("p1_d = 1e-11\n", "Warning: Cannot convert 'option seed' to seed value, skipped!\n", true),
            ("p1_d = 1e-11\nWarning: unknown option\n", "", true),
        ];
        for (stdout, stderr, status_ok) in cases {
            let outcome = parse_output(stdout, stderr, status_ok, &names(&["p1_d"]));
            assert!(outcome.get("p1_d").is_err(), "{stdout:?} {stderr:?} {status_ok}");
        }
    }

    #[test]
    fn infinite_value_fails() {
        let outcome = parse_output("p1_d = inf\n", "", true, &names(&["p1_d"]));
        assert!(outcome.get("p1_d").is_err());
    }
}
