// Bench report

use super::{Bench, LoadFigures, Outcome};
use crate::pad::Pad;
use crate::timing::EdgeFigures;
use std::fmt::Write;

fn edge_rows(text: &mut String, column: &str, loads: &[LoadFigures]) {
    for load in loads {
        for (index, edge) in load.edges.iter().enumerate() {
            if let Some(edge) = edge {
                let _ = writeln!(
                    text,
                    "| {column} | {} | {} | {:.1} | {:.1} | {:.1} | {:.1} | {:.3} | {:.3} | {:.3} |",
                    load.load,
                    if index == 0 { "rising" } else { "falling" },
                    edge.transistor_delay * 1e12,
                    edge.playback_delay * 1e12,
                    edge.transistor_transition * 1e12,
                    edge.playback_transition * 1e12,
                    edge.delay_pct,
                    edge.transition_pct,
                    edge.voltage_pct
                );
            }
        }
    }
}

const EDGE_HEADER: &str = "| Column | Load | Edge | Delay transistor (ps) | Delay playback (ps) | 20-80 % transistor (ps) | 20-80 % playback (ps) | Delay error (%) | 20-80 % error (%) | Largest voltage error (% of swing) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |";

pub fn report(pad: &Pad, bench: Bench, outcomes: &[Outcome], command: &str) -> String {
    let mut text = format!("# {} {} bench\n\nMade by `{command}`.\n\n| Column | Figure | Value | Worst at |\n| --- | --- | --- | --- |\n", pad.cell, bench.name());
    for outcome in outcomes {
        for figure in &outcome.figures {
            let _ = writeln!(text, "| {} | {} | {:.3} | {} |", outcome.column, figure.name, figure.value, figure.at);
        }
    }
    let _ = writeln!(text, "\n{EDGE_HEADER}");
    for outcome in outcomes {
        edge_rows(&mut text, &outcome.column, &outcome.loads);
    }
    if outcomes.iter().any(|outcome| !outcome.fixtures.is_empty()) {
        let _ = writeln!(text, "\nPlayback into the model's own fixtures, against its waveform tables (in delay_err_pct and edge_err_pct):\n\n{EDGE_HEADER}");
        for outcome in outcomes {
            edge_rows(&mut text, &outcome.column, &outcome.fixtures);
        }
    }
    if outcomes.iter().any(|outcome| !outcome.two_waveform.is_empty()) {
        let _ = writeln!(text, "\nPlayback of only the first two waveforms of each edge, as a simulator that reads two gets it (reported, not judged):\n\n{EDGE_HEADER}");
        for outcome in outcomes {
            edge_rows(&mut text, &outcome.column, &outcome.two_waveform);
        }
        let _ = writeln!(text, "\n| Column | Two-waveform delay error, worst (%) | Two-waveform 20-80 % error, worst (%) |\n| --- | --- | --- |");
        for outcome in outcomes.iter().filter(|outcome| !outcome.two_waveform.is_empty()) {
            let worst = |pick: fn(&EdgeFigures) -> f64| outcome.two_waveform.iter().flat_map(|load| load.edges.iter().flatten().map(pick)).fold(0.0, f64::max);
            let _ = writeln!(text, "| {} | {:.3} | {:.3} |", outcome.column, worst(|e| e.delay_pct), worst(|e| e.transition_pct));
        }
    }
    if outcomes.iter().any(|outcome| !outcome.gates.is_empty()) {
        let _ = writeln!(
            text,
            "\nInner nodes of the transistor pad, from the input's 50 % time (settled: last time outside {} % of the node's swing around its final value):\n\n| Column | Load | Node | Edge | From (V) | To (V) | Mid level at (ns) | Settled at (ns) | Move over the last tenth (% of swing) |\n| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
            crate::timing::GATE_BAND_PCT
        );
        let shown = |value: Option<f64>| value.map_or("no swing".to_string(), |time| format!("{:.3}", time * 1e9));
        for outcome in outcomes {
            for row in &outcome.gates {
                for (index, timing) in row.timing.iter().enumerate() {
                    let _ = writeln!(
                        text,
                        "| {} | {} | {} | {} | {:.3} | {:.3} | {} | {} | {:.3} |",
                        outcome.column,
                        row.load,
                        row.node,
                        if index == 0 { "rising" } else { "falling" },
                        timing.start,
                        timing.end,
                        shown(timing.crossing),
                        shown(timing.settled),
                        timing.moved_pct
                    );
                }
            }
        }
    }
    let _ = writeln!(text, "\n| Column | Load | Duty cycle transistor (%) | Duty cycle playback (%) | Level error before and after each edge (% of swing) |\n| --- | --- | --- | --- | --- |");
    for outcome in outcomes {
        for load in &outcome.loads {
            let _ = writeln!(text, "| {} | {} | {:.3} | {:.3} | {:.3} |", outcome.column, load.load, 100.0 * load.duty_transistor, 100.0 * load.duty_playback, load.level_pct);
        }
    }
    text
}
