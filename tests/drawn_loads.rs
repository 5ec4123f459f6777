// Drawn loads of the 4 mA pad as listed misses

mod common;

use common::text;
use serde::Deserialize;
use std::path::Path;
use std::time::Instant;
use wedge_ibis::timing::{crossing_miss, transition_miss, CrossingMiss, Trace};
use wedge_ibis::verify::{load_figures, read_traces, Schedule};

const CASE: &str = "tests/cases/drawn_loads.toml";

#[derive(Deserialize)]
struct Case {
    seed: u64,
    pad: String,
    ibs: String,
    load: Vec<Drawn>,
}

#[derive(Deserialize)]
struct Drawn {
    name: String,
    r_series: f64,
    z0: f64,
    delay: f64,
    c: f64,
    column: String,
    edge: String,
    figure: String,
    drawn_pct: f64,
    pending: String,
}

impl Drawn {
    fn rising(&self) -> bool {
        match self.edge.as_str() {
            "rising" => true,
            "falling" => false,
            other => panic!("{CASE}: load {} has edge {other:?}, not rising or falling", self.name),
        }
    }

    fn is_delay(&self) -> bool {
        match self.figure.as_str() {
            "delay_err_pct" => true,
            "edge_err_pct" => false,
            other => panic!("{CASE}: load {} has figure {other:?}, not delay_err_pct or edge_err_pct", self.name),
        }
    }

    fn elements(&self) -> String {
        format!("{:.1} ohm in series, a lossless line of {:.1} ohm and {:.2} ns, {:.2} pF at its far end", self.r_series, self.z0, self.delay * 1e9, self.c * 1e12)
    }

    /// The pad description with this load as its only verification load.
    fn pad_copy(&self, original: &str) -> String {
        let kept = &original[..original.find("[[verify_load]]").expect("no verify_load in the pad description")];
        format!(
            "{kept}[[verify_load]]\nname = \"{}\"\nr_series = {}\nz0 = {}\ndelay = {:e}\nc = {:e}\nquick = true\n",
            self.name, self.r_series, self.z0, self.delay, self.c
        )
    }
}

/// One edge row of the tran report.
#[derive(Debug, Clone, Copy)]
struct Row {
    transistor_delay: f64,
    playback_delay: f64,
    transistor_transition: f64,
    playback_transition: f64,
    delay_pct: f64,
    transition_pct: f64,
    voltage_pct: f64,
}

impl Row {
    fn figure(&self, delay: bool) -> f64 {
        if delay {
            self.delay_pct
        } else {
            self.transition_pct
        }
    }

    fn times(&self, delay: bool) -> (f64, f64) {
        if delay {
            (self.transistor_delay, self.playback_delay)
        } else {
            (self.transistor_transition, self.playback_transition)
        }
    }
}

/// The edge row of `probe` at `column` in one section of the report.
fn edge_row(section: &str, column: &str, probe: &str, edge: &str) -> Option<Row> {
    let start = format!("| {column} | {probe} | {edge} | ");
    let line = section.lines().find(|line| line.starts_with(&start))?;
    let values: Vec<f64> = line[start.len()..].trim_end_matches(" |").split(" | ").map(|cell| cell.trim().parse().unwrap()).collect();
    assert_eq!(values.len(), 7, "garbled report row: {line}");
    Some(Row {
        transistor_delay: values[0],
        playback_delay: values[1],
        transistor_transition: values[2],
        playback_transition: values[3],
        delay_pct: values[4],
        transition_pct: values[5],
        voltage_pct: values[6],
    })
}

/// The report's loads and its two-waveform playback, in that order.
fn sections(report: &str) -> (&str, &str) {
    let loads_end = report.find("\nPlayback into the model's own fixtures").unwrap_or(report.len());
    let two = report.find("\nPlayback of only the first two waveforms").expect("the report has no two-waveform section");
    (&report[..loads_end], &report[two..])
}

/// The limit of a figure in the locked limits of the IHP configuration.
fn limit(figure: &str) -> f64 {
    let text = std::fs::read_to_string("signoff/ihp_sg13g2.limits.toml").unwrap();
    let table: toml::Table = text.parse().unwrap();
    let specs = table["spec"].as_array().unwrap();
    let spec = specs.iter().find(|spec| spec["name"].as_str() == Some(figure)).unwrap_or_else(|| panic!("no spec row {figure}"));
    spec["max"].as_float().or_else(|| spec["max"].as_integer().map(|max| max as f64)).unwrap()
}

fn early_or_late(time: f64) -> String {
    format!("{:.1} ps {}", time.abs() * 1e12, if time < 0.0 { "early" } else { "late" })
}

fn ahead_or_behind(volts: f64) -> String {
    format!("{:.2} mV {}", volts.abs() * 1e3, if volts < 0.0 { "behind" } else { "ahead" })
}

fn verdict(found: &CrossingMiss) -> &'static str {
    if found.offset_explains() {
        "equal to voltage error over slope, as on a plateau or a slow tail"
    } else if found.ratio() < -1.0 {
        "larger than voltage error over slope, and of the other sign"
    } else if found.ratio() < 0.0 {
        "of the other sign than voltage error over slope"
    } else if found.ratio() > 1.0 {
        "larger than voltage error over slope"
    } else {
        "smaller than voltage error over slope"
    }
}

fn crossing_words(found: &CrossingMiss) -> String {
    format!(
        "the playback crosses the {:.0} % level {} where the transistor's slope is {:.4} V/ns and the playback is {}, which alone gives {} (ratio {:.2}, {}); the transistor lies {:.2} mV short of the level when the playback crosses",
        100.0 * found.share,
        early_or_late(found.time_error()),
        found.slope * 1e-9,
        ahead_or_behind(found.voltage_error),
        early_or_late(found.offset_time()),
        found.ratio(),
        verdict(found),
        found.transistor_short * 1e3
    )
}

/// The pad and playback traces of a run folder of the tran bench, with the pattern they were run on.
fn traces(folder: &Path) -> (Vec<Trace>, Vec<Trace>, Schedule) {
    let path = folder.join("pad/loads.txt");
    let times = wedge_ibis::spice::output::read_data(&path, 3).unwrap().column(0);
    let stop = *times.last().unwrap();
    // rebuild the edges from the stop time, because the step takes no part in the figures
    let plan = Schedule::pattern(0.0, (stop - wedge_ibis::simulate::EDGE_AT) / 2.0, true);
    let pad = read_traces(&path, 2, plan.stop).unwrap();
    let played = read_traces(&folder.join("play/loads.txt"), 2, plan.stop).unwrap();
    (pad, played, plan)
}

#[test]
fn drawn_loads_stand_as_listed_misses() {
    let case: Case = toml::from_str(&std::fs::read_to_string(CASE).unwrap()).unwrap();
    println!("drawn loads of seed {} on {} with {}: each runs alone through the tran bench at the column where it missed", case.seed, case.pad, case.ibs);
    let original = std::fs::read_to_string(&case.pad).unwrap();
    let pending = std::fs::read_to_string("signoff/pending").unwrap();
    let rows = wedge_ibis::pending::rows(&pending).unwrap();
    let folder = common::fresh("drawn_loads");
    let build = folder.join("build");
    let mut problems = Vec::new();
    let mut listed = Vec::new();

    for drawn in &case.load {
        let (rising, delay) = (drawn.rising(), drawn.is_delay());
        let limit = limit(&drawn.figure);
        println!("\n{}: {}, {} {} edge, {} when drawn {:.1} %, limit {limit} %", drawn.name, drawn.elements(), drawn.column, drawn.edge, drawn.figure, drawn.drawn_pct);

        // run the load alone at its column
        let pad = folder.join(format!("{}.toml", drawn.name));
        std::fs::write(&pad, drawn.pad_copy(&original)).unwrap();
        let started = Instant::now();
        let outcome = common::wedge(&["verify", text(&pad), "--bench", "tran", "--column", &drawn.column, "--ibs", &case.ibs, "--jobs", "2", "--build", text(&build)]);
        assert!(outcome.success, "the tran bench failed on {}:\n{}", drawn.name, outcome.stderr);
        println!("  tran bench done in {:.1} s", started.elapsed().as_secs_f64());
        for line in outcome.stdout.lines() {
            println!("  column {}: {line}", drawn.column);
        }

        // every edge row of the load and its far end, playback and two-waveform playback
        let report = std::fs::read_to_string(build.join(format!("reports/{}.tran.given.md", drawn.name))).unwrap();
        let (loads, two) = sections(&report);
        println!("  | playback | probe | edge | delay transistor (ps) | delay playback (ps) | 20-80 % transistor (ps) | 20-80 % playback (ps) | delay error (%) | 20-80 % error (%) | largest voltage error (% of swing) |");
        for (side, section) in [("whole", loads), ("two-waveform", two)] {
            for probe in [drawn.name.clone(), format!("{} far end", drawn.name)] {
                for edge in ["rising", "falling"] {
                    let row = edge_row(section, &drawn.column, &probe, edge).unwrap_or_else(|| panic!("no {side} row of {probe}, {edge}, in the report:\n{report}"));
                    println!(
                        "  | {side} | {probe} | {edge} | {:.1} | {:.1} | {:.1} | {:.1} | {:.3} | {:.3} | {:.3} |",
                        row.transistor_delay, row.playback_delay, row.transistor_transition, row.playback_transition, row.delay_pct, row.transition_pct, row.voltage_pct
                    );
                }
            }
        }
        let row = edge_row(loads, &drawn.column, &drawn.name, &drawn.edge).unwrap();
        let two_row = edge_row(two, &drawn.column, &drawn.name, &drawn.edge).unwrap();
        let value = row.figure(delay);
        let missed = value > limit;
        println!("  near end, {} {}: {} = {value:.3} % against {limit} %, {}", drawn.column, drawn.edge, drawn.figure, if missed { "the miss stands" } else { "no longer a miss" });

        // slope and voltage error at the crossing that misses, from the run folders
        let runs = build.join("runs").join(&drawn.name).join(&drawn.column).join("tran").join(&drawn.name);
        let (pad_traces, played, plan) = traces(&runs);
        let index = if rising { 0 } else { 1 };
        let again = load_figures(&drawn.name, &pad_traces[0], &played[0], &plan).edges[index].expect("the transistor pad does not switch");
        let recomputed = if delay { again.delay_pct } else { again.transition_pct };
        println!("  from the traces of {}: {} = {recomputed:.3} %", runs.display(), drawn.figure);
        assert!((recomputed - value).abs() < 1.5e-3, "the traces give {recomputed} % where the report gives {value} %");
        let edge = &plan.edges[index];
        let found = if delay { crossing_miss(&pad_traces[0], &played[0], edge, 0.1e-9, 0.5) } else { transition_miss(&pad_traces[0], &played[0], edge, 0.1e-9) };
        let found = found.unwrap_or_else(|error| panic!("{}: {error:#}", drawn.name));
        println!(
            "  {:.0} % crossing: transistor at {:.1} ps, playback at {:.1} ps, time error {:.1} ps; slope {:.4} V/ns; voltage error {:.3} mV; voltage error over slope {:.1} ps; ratio {:.3}; transistor short of the level at the playback's crossing {:.3} mV; {}",
            100.0 * found.share,
            found.transistor_at * 1e12,
            found.playback_at * 1e12,
            found.time_error() * 1e12,
            found.slope * 1e-9,
            found.voltage_error * 1e3,
            found.offset_time() * 1e12,
            found.ratio(),
            found.transistor_short * 1e3,
            verdict(&found)
        );

        // the row of the miss, in the form signoff/pending takes it
        let what = if delay { "delay" } else { "20 % to 80 % time" };
        let (transistor, playback) = row.times(delay);
        let command = format!(
            "wedge-ibis verify --bench tran --column {} --ibs {} on a copy of {} with this load alone (cargo test --release --offline --test drawn_loads)",
            drawn.column, case.ibs, case.pad
        );
        let reason = format!(
            "drawn load of seed {}, a score and not a verification load ({CASE}): {}; near end, {} {} {what} {transistor:.1} ps on the pad against {playback:.1} ps on the playback, {value:.3} % over the {limit} % limit (two-waveform playback {:.3} %), largest voltage error {:.3} % of the swing; {}; measured by {command}",
            case.seed,
            drawn.elements(),
            drawn.column,
            drawn.edge,
            two_row.figure(delay),
            row.voltage_pct,
            crossing_words(&found)
        );
        println!("  pending row:\n{}  {reason}", drawn.pending);

        let row_found = rows.iter().find(|row| row.key == drawn.pending);
        match (missed, row_found) {
            (true, None) => problems.push(format!("{} misses and has no row {} in signoff/pending; add:\n{}  {reason}", drawn.name, drawn.pending, drawn.pending)),
            (true, Some(row)) if !row.reason.contains("--bench tran") || !row.reason.contains(&format!("--column {}", drawn.column)) => {
                problems.push(format!("{}: the row {} in signoff/pending does not give the command that measured it", drawn.name, drawn.pending))
            }
            (true, Some(_)) => listed.push(drawn.pending.clone()),
            (false, Some(_)) => problems.push(format!("{} no longer misses ({value:.3} % against {limit} %): remove the row {} from signoff/pending", drawn.name, drawn.pending)),
            (false, None) => println!("  met, and not on the pending list"),
        }
    }

    println!("\nlisted misses that stand: {listed:?}");
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}
