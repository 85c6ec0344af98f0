//! Bench runs outside signoff

use crate::corners::{self, sample_header, Corner};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Whether a deck line loads a file (.lib, .include or .inc)
fn loads_a_file(line: &str) -> bool {
    let first = line.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
    matches!(first.as_str(), ".lib" | ".include" | ".inc")
}

/// Deck text with the corner's models, supply and the given cells in place of the deck's own
pub fn compose(deck: &str, corner: &Corner, cells: &[PathBuf]) -> Result<String, String> {
    compose_sample(deck, corner, None, cells)
}

/// As compose, with one mismatch sample drawn from `seed`
pub fn compose_sample(deck: &str, corner: &Corner, seed: Option<u32>, cells: &[PathBuf]) -> Result<String, String> {
    let mut lines = deck.lines();
    let title = lines.next().ok_or("the deck is empty, so it has no title line")?;
    let mut out = format!("{title}\n");
    out += &sample_header(corner, seed)?;
    out += &format!(".param vdd={}\n", corner.vdd);

    // Include each cell by its absolute path, because ngspice runs in the run's own folder
    for cell in cells {
        let path = std::fs::canonicalize(cell).map_err(|e| format!("cannot find cell file {}: {e}", cell.display()))?;
        out += &format!(".include {}\n", path.display());
    }

    for line in lines.filter(|l| !loads_a_file(l)) {
        out += line;
        out.push('\n');
    }
    Ok(out)
}

/// Every "name = number" line of a log, with each expected name present and finite
pub fn parse_figures(log: &str, expected: &[String], run: &str) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let mut figures: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for line in log.lines() {
        let Some((name, rest)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            continue;
        }

        // Take the first token, because a measure line goes on with "at=" or "targ="
        let token = rest.split_whitespace().next().unwrap_or("");
        match token.parse::<f64>() {
            Ok(value) => figures.entry(name.to_string()).or_default().push(value),
            Err(_) if expected.iter().any(|e| e == name) => {
                return Err(format!("{run}: {name} = '{token}' is not a number"));
            }
            Err(_) => {}
        }
    }

    for name in expected {
        let values = figures
            .get(name)
            .ok_or_else(|| format!("{run}: the log prints no {name}"))?;
        if let Some(bad) = values.iter().find(|v| !v.is_finite()) {
            return Err(format!("{run}: {name} = {bad}, not a finite number"));
        }
    }
    Ok(figures)
}

/// The one value printed under `name`, refusing a missing or repeated figure
pub fn one(figures: &BTreeMap<String, Vec<f64>>, name: &str, run: &str) -> Result<f64, String> {
    match figures.get(name).map(Vec::as_slice) {
        Some([value]) => Ok(*value),
        Some(values) => Err(format!("{run}: {name} was printed {} times", values.len())),
        None => Err(format!("{run}: the log prints no {name}")),
    }
}

/// One ngspice run of a deck at a corner in its own folder
pub fn run(
    deck_path: &Path,
    corner: &Corner,
    cells: &[PathBuf],
    dir: &Path,
    expected: &[String],
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    run_sample(deck_path, corner, None, cells, dir, expected)
}

/// One ngspice run of a deck at a corner and, with a seed, one mismatch sample
pub fn run_sample(
    deck_path: &Path,
    corner: &Corner,
    seed: Option<u32>,
    cells: &[PathBuf],
    dir: &Path,
    expected: &[String],
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let name = dir.display().to_string();
    let deck =
        std::fs::read_to_string(deck_path).map_err(|e| format!("{name}: cannot read {}: {e}", deck_path.display()))?;
    let text = compose_sample(&deck, corner, seed, cells).map_err(|e| format!("{name}: {e}"))?;
    std::fs::create_dir_all(dir).map_err(|e| format!("{name}: cannot create the folder: {e}"))?;
    std::fs::write(dir.join("run.sp"), text).map_err(|e| format!("{name}: cannot write run.sp: {e}"))?;

    // Start ngspice as signoff does, because ngspice takes two threads and no compatibility mode by default
    corners::write_spiceinit(dir).map_err(|e| format!("{name}: {e}"))?;

    let log_path = dir.join("run.log");
    let log = std::fs::File::create(&log_path).map_err(|e| format!("{name}: cannot write run.log: {e}"))?;
    let status = Command::new("ngspice")
        .args(["-b", "run.sp"])
        .current_dir(dir)
        .stdout(log.try_clone().map_err(|e| format!("{name}: {e}"))?)
        .stderr(log)
        .status()
        .map_err(|e| format!("{name}: cannot start ngspice: {e}"))?;
    let log = std::fs::read_to_string(&log_path).map_err(|e| format!("{name}: cannot read run.log: {e}"))?;
    if !status.success() {
        return Err(format!(
            "{name}: ngspice failed ({status}){}; see {}",
            error_lines(&log),
            log_path.display()
        ));
    }

    // Void a run that ngspice ends with exit 0 after an error, as signoff does, and name the figures it left out
    if !voiding_lines(&log).is_empty() {
        let printed = parse_figures(&log, &[], &name)?;
        let missing: Vec<&str> = expected
            .iter()
            .filter(|e| !printed.contains_key(e.as_str()))
            .map(String::as_str)
            .collect();
        let missing = if missing.is_empty() {
            String::new()
        } else {
            format!(", and the log prints no {}", missing.join(", "))
        };
        return Err(format!(
            "{name}: the run is void{}{missing}; see {}",
            error_lines(&log),
            log_path.display()
        ));
    }
    parse_figures(&log, expected, &name)
}

/// One run of many, each in its own folder
#[derive(Debug, Clone)]
pub struct Job {
    pub deck: PathBuf,
    pub corner: Corner,
    pub seed: Option<u32>,
    pub dir: PathBuf,
}

/// Run a bench with extra control lines after one of its own lines, from a copy of the deck
#[allow(clippy::too_many_arguments)]
pub fn run_inserted(
    deck: &Path,
    anchor: &str,
    lines: &str,
    copy: &Path,
    corner: &Corner,
    cells: &[PathBuf],
    dir: &Path,
    expected: &[String],
) -> Result<BTreeMap<String, Vec<f64>>, String> {
    let text = std::fs::read_to_string(deck).map_err(|e| format!("cannot read {}: {e}", deck.display()))?;
    let at = text
        .find(anchor)
        .ok_or_else(|| format!("{} has no line '{}'", deck.display(), anchor.trim()))?
        + anchor.len();
    crate::write_text(copy, &format!("{}{lines}{}", &text[..at], &text[at..]))?;
    run(copy, corner, cells, dir, expected)
}

/// Run every job on up to `workers` parallel ngspice processes, results in the jobs' order
pub fn run_all(
    jobs: &[Job],
    cells: &[PathBuf],
    expected: &[String],
    workers: usize,
) -> Vec<Result<BTreeMap<String, Vec<f64>>, String>> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: std::sync::Mutex<Vec<Option<Result<BTreeMap<String, Vec<f64>>, String>>>> =
        std::sync::Mutex::new(vec![None; jobs.len()]);
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some(job) = jobs.get(k) else { break };
                let result = run_sample(&job.deck, &job.corner, job.seed, cells, &job.dir, expected);
                results.lock().expect("no worker panics while holding the results")[k] = Some(result);
            });
        }
    });
    results
        .into_inner()
        .expect("every worker has finished")
        .into_iter()
        .map(|r| r.unwrap_or_else(|| Err("the run was never started".into())))
        .collect()
}

/// Lines of a log that void its run, each once
pub fn voiding_lines(log: &str) -> Vec<&str> {
    let mut lines: Vec<&str> = Vec::new();
    for line in log.lines().map(str::trim) {
        // Pass a failed measure's own report, because only a line that reads the measure voids the run.
        // That read prints an error or a warning that the vector is not available.
        let first = line.split_whitespace().next().unwrap_or("").trim_end_matches(':');
        let error = first.eq_ignore_ascii_case("error") && !line.starts_with("Error: measure ");
        let aborted = line.contains("simulation(s) aborted");
        let unknown = line.ends_with("no such command available in ngspice");
        let missing = line.starts_with("Warning from checkvalid: vector") && line.contains("is not available");
        if (error || aborted || unknown || missing) && !lines.contains(&line) {
            lines.push(line);
        }
    }
    lines
}

/// Voiding lines of a log on one line, such as a deck's own reason for quitting
fn error_lines(log: &str) -> String {
    const SHOWN: usize = 6;
    let lines = voiding_lines(log);
    match lines.len() {
        0 => String::new(),
        n if n <= SHOWN => format!(": {}", lines.join("; ")),
        n => format!(": {} and {} more", lines[..SHOWN].join("; "), n - SHOWN),
    }
}

fn read_toml(path: &Path) -> Result<toml::Table, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    text.parse()
        .map_err(|e: toml::de::Error| format!("{}: {}", path.display(), e.message().trim()))
}

/// Files that a configuration includes, relative to the project's root
fn includes(config: &Path, table: &toml::Table) -> Result<Vec<PathBuf>, String> {
    let bad = || format!("{}: include must be a path or a list of paths", config.display());
    match table.get("include") {
        None => Ok(Vec::new()),
        Some(toml::Value::String(path)) => Ok(vec![PathBuf::from(path)]),
        Some(toml::Value::Array(list)) => list
            .iter()
            .map(|v| v.as_str().map(PathBuf::from).ok_or_else(bad))
            .collect(),
        Some(_) => Err(bad()),
    }
}

/// Entries of one array of tables, such as [[bench]]
fn entries<'a>(table: &'a toml::Table, key: &str) -> Vec<&'a toml::Table> {
    table
        .get(key)
        .and_then(|v| v.as_array())
        .map(|list| list.iter().filter_map(|v| v.as_table()).collect())
        .unwrap_or_default()
}

/// Deck of a bench, from the configuration's [[bench]] entries
pub fn deck_of(config: &Path, bench: &str) -> Result<PathBuf, String> {
    let table = read_toml(config)?;
    let benches = entries(&table, "bench");
    let entry = benches
        .iter()
        .find(|b| b.get("name").and_then(|v| v.as_str()) == Some(bench));
    let Some(entry) = entry else {
        let names: Vec<&str> = benches
            .iter()
            .filter_map(|b| b.get("name").and_then(|v| v.as_str()))
            .collect();
        return Err(format!(
            "{}: no bench {bench} (the benches are {})",
            config.display(),
            names.join(", ")
        ));
    };
    entry
        .get("deck")
        .and_then(|v| v.as_str())
        .map(PathBuf::from)
        .ok_or_else(|| format!("{}: bench {bench} has no deck", config.display()))
}

/// [[spec]] rows of the configuration and its included files that judge a figure of a bench
pub fn rows_of(config: &Path, bench: &str) -> Result<Vec<toml::Table>, String> {
    deck_of(config, bench)?;
    let top = read_toml(config)?;
    let mut tables = vec![top.clone()];
    for path in includes(config, &top)? {
        tables.push(read_toml(&path)?);
    }

    let prefix = format!("{bench}.");
    let mut rows = Vec::new();
    for table in &tables {
        for row in entries(table, "spec") {
            let figure = row.get("figure").and_then(|v| v.as_str()).unwrap_or("");
            if figure.starts_with(&prefix) {
                rows.push(row.clone());
            }
        }
    }
    if rows.is_empty() {
        return Err(format!(
            "{}: no [[spec]] row judges a figure of bench {bench}",
            config.display()
        ));
    }
    Ok(rows)
}

/// Figures of a bench that the [[spec]] rows of the configuration and its included files judge
pub fn figures_of(config: &Path, bench: &str) -> Result<Vec<String>, String> {
    let prefix = format!("{bench}.");
    let mut figures: Vec<String> = Vec::new();
    for row in rows_of(config, bench)? {
        let figure = row.get("figure").and_then(|v| v.as_str()).unwrap_or("");
        if let Some(name) = figure.strip_prefix(&prefix) {
            if !figures.iter().any(|f| f == name) {
                figures.push(name.to_string());
            }
        }
    }
    Ok(figures)
}

/// Corner of that name from the configuration or a limits file that it includes
pub fn corner_of(config: &Path, name: &str) -> Result<Corner, String> {
    let top = read_toml(config)?;
    let mut searched = Vec::new();
    let mut files = vec![config.to_path_buf()];
    files.extend(includes(config, &top)?);
    for path in files {
        if read_toml(&path)?.contains_key("corner") {
            if let Some(corner) = corners::from_limits(&path)?.into_iter().find(|c| c.name == name) {
                return Ok(corner);
            }
            searched.push(path.display().to_string());
        }
    }
    if searched.is_empty() {
        return Err(format!(
            "{}: neither it nor an included file holds [[corner]] entries",
            config.display()
        ));
    }
    Err(format!("no corner {name} in {}", searched.join(" or ")))
}

/// SPICE views of a folder (FOLDER/*.spice), sorted by name
pub fn views(folder: &Path) -> Result<Vec<PathBuf>, String> {
    let listing = std::fs::read_dir(folder).map_err(|e| format!("cannot list {}: {e}", folder.display()))?;
    let mut cells = Vec::new();
    for entry in listing {
        let path = entry
            .map_err(|e| format!("cannot list {}: {e}", folder.display()))?
            .path();
        if path.extension().is_some_and(|x| x == "spice") {
            cells.push(path);
        }
    }
    cells.sort();
    if cells.is_empty() {
        return Err(format!("{} holds no .spice view", folder.display()));
    }
    Ok(cells)
}

/// Run one bench of a configuration on a folder of views at one corner and print its figures
pub fn run_named(name: &str, corner: &str, config: &Path, out: &Path, folder: &Path) -> Result<(), String> {
    let deck = deck_of(config, name)?;
    let expected = figures_of(config, name)?;
    let corner = corner_of(config, corner)?;
    let cells = views(folder)?;
    let dir = out.join(format!("{name}_{}", corner.name));
    let figures = run(&deck, &corner, &cells, &dir, &expected)?;
    for (figure, values) in &figures {
        for value in values {
            println!("{figure} = {value}");
        }
    }
    println!("run folder {}", dir.display());
    Ok(())
}
