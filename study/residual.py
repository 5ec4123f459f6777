# Playback study: fit residual of the switching representations
"""Fits the driven current of every fixture waveform of each model, column and edge with four
representations and prints their residual current as a markdown table.

  (a) Ku(t), Kd(t) alone
  (b) Ku(t), Kd(t) and the slope term c(t), as the shipped playback fits it
  (c) Ku(t), Kd(t) and a gate state g = V - lowpass(V) with one coupling pair bu, bd for the edge
  (d) as (c) with bu(t), bd(t) fitted at each time

The fit runs only where some fixture's slope is at least 0.1 of the edge's fastest, as in the
playback. Each cell gives the rms and the worst single residual (mA) over those times and every
fixture of the edge. Progress and the figures for every tau go to stderr, the table to stdout.
Needs numpy.

Usage: python3 study/residual.py FILE.ibs ..."""
import math
import re
import sys
import time

import numpy as np

TABLES = {"pulldown": "pulldown", "pullup": "pullup", "gnd clamp": "gnd_clamp", "power clamp": "power_clamp"}
WAVE_KEYS = {"r_fixture": "r_fixture", "v_fixture": 0, "v_fixture_min": 1, "v_fixture_max": 2, "c_fixture": "c_fixture"}
SCALES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
COLUMNS = ("typ", "min", "max")
TAUS = (25e-12, 50e-12, 100e-12, 200e-12, 400e-12)
SLOPE_SHARE = 0.1
SLOPE_SPAN = 1e-2
ROUNDS = 50
SETTLED = 1e-9


class Unreadable(Exception):
    pass


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf])[A-Za-z]*", word)
        if not match:
            raise Unreadable(f"{where}: not a number: {word!r}")
        value = float(match.group(1)) * SCALES[match.group(2)]
    if not math.isfinite(value):
        raise Unreadable(f"{where}: not a finite number: {word!r}")
    return value


def three(words, where):
    if len(words) != 3:
        raise Unreadable(f"{where}: expected typ, min and max, found {len(words)} values")
    return [number(word, where) for word in words]


def read_ibs(path):
    """Models of a written .ibs: C_comp, supply, the four I-V tables and the waveforms."""
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise Unreadable(f"{path}: cannot read: {error.strerror}")
    models, model, section, ended = [], None, None, False
    for line_number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{line_number}"
        line = raw.split("|", 1)[0].strip()
        if not line:
            continue

        # keywords
        if line.startswith("["):
            close = line.find("]")
            if close < 0:
                raise Unreadable(f"{where}: keyword without ]")
            keyword = " ".join(line[1:close].split()).lower()
            argument = line[close + 1:].split()
            section = None
            if keyword == "end":
                ended = True
                break
            if keyword == "model":
                if not argument:
                    raise Unreadable(f"{where}: [Model] without a name")
                model = {"name": argument[0], "line": line_number, "waves": []}
                models.append(model)
                section = "model"
            elif model is None:
                continue
            elif keyword == "voltage range":
                model["supply"] = three(argument, where)
            elif keyword in TABLES:
                name = TABLES[keyword]
                if name in model:
                    raise Unreadable(f"{where}: second [{line[1:close]}] in model {model['name']}")
                model[name] = {"line": line_number, "keyword": line[1:close], "rows": []}
                section = name
            elif keyword in ("rising waveform", "falling waveform"):
                model["waves"].append({"rising": keyword.startswith("rising"), "line": line_number, "v_fixture": [None] * 3, "c_fixture": 0.0, "rows": []})
                section = "wave"
            continue

        # model subparameters, I-V rows and waveforms
        words = line.split()
        if section == "model":
            if words[0].lower() == "c_comp":
                model["c_comp"] = three(words[1:], where)
        elif section in TABLES.values():
            if len(words) != 4:
                raise Unreadable(f"{where}: an I-V row needs a voltage and three currents, found {len(words)} values")
            model[section]["rows"].append([number(words[0], where)] + three(words[1:], where) + [line_number])
        elif section == "wave":
            wave = model["waves"][-1]
            if "=" in line:
                key, _, value = line.partition("=")
                key = key.strip().lower()
                if key not in WAVE_KEYS or len(value.split()) != 1:
                    raise Unreadable(f"{where}: waveform subparameter {line!r} is not read here")
                slot = WAVE_KEYS[key]
                if isinstance(slot, int):
                    wave["v_fixture"][slot] = number(value.strip(), where)
                else:
                    wave[slot] = number(value.strip(), where)
            elif len(words) != 4:
                raise Unreadable(f"{where}: a V-T row needs a time and three voltages, found {len(words)} values")
            else:
                wave["rows"].append([number(words[0], where)] + three(words[1:], where) + [line_number])
    if not ended:
        raise Unreadable(f"{path}: no [End], so the file may be cut short")
    if not models:
        raise Unreadable(f"{path}: no [Model]")
    for model in models:
        finish(path, model)
    return models


def finish(path, model):
    where = f"{path}:{model['line']}: model {model['name']}"
    for key, label in (("c_comp", "C_comp"), ("supply", "[Voltage Range]")):
        if key not in model:
            raise Unreadable(f"{where} has no {label}")

    # check the I-V tables
    for name, label in (("pulldown", "Pulldown"), ("pullup", "Pullup"), ("gnd_clamp", "GND Clamp"), ("power_clamp", "POWER Clamp")):
        if name not in model:
            raise Unreadable(f"{where} has no [{label}]")
        table = model[name]
        rows = np.array(table["rows"]).reshape(-1, 5)
        if len(rows) < 2:
            raise Unreadable(f"{path}:{table['line']}: [{table['keyword']}] has {len(rows)} rows, and interpolation needs two")
        falls = np.flatnonzero(np.diff(rows[:, 0]) <= 0)
        if len(falls):
            raise Unreadable(f"{path}:{rows[falls[0] + 1, 4]:.0f}: [{table['keyword']}] voltage does not rise from the row before")
        table["volts"], table["amps"] = rows[:, 0], rows[:, 1:4]

    # check the waveforms
    for wave in model["waves"]:
        at = f"{path}:{wave['line']}: {'rising' if wave['rising'] else 'falling'} waveform"
        if "r_fixture" not in wave:
            raise Unreadable(f"{at} has no R_fixture")
        if not wave["r_fixture"] > 0:
            raise Unreadable(f"{at} has R_fixture {wave['r_fixture']} ohm, and the driven current needs a resistor")
        if wave["c_fixture"] < 0:
            raise Unreadable(f"{at} has C_fixture {wave['c_fixture']} F")
        if wave["v_fixture"][0] is None:
            raise Unreadable(f"{at} has no V_fixture")
        wave["v_fixture"] = [wave["v_fixture"][0] if value is None else value for value in wave["v_fixture"]]
        rows = np.array(wave["rows"]).reshape(-1, 5)
        if len(rows) < 3:
            raise Unreadable(f"{at} has {len(rows)} points, and its slope needs three")
        falls = np.flatnonzero(np.diff(rows[:, 0]) <= 0)
        if len(falls):
            raise Unreadable(f"{path}:{rows[falls[0] + 1, 4]:.0f}: waveform time does not rise from the row before")
        wave["times"], wave["volts"] = rows[:, 0], rows[:, 1:4]
    for rising in (True, False):
        count = sum(wave["rising"] == rising for wave in model["waves"])
        if count < 2:
            raise Unreadable(f"{where} has {count} {'rising' if rising else 'falling'} waveform(s), and the fit needs two or more")


def table_at(table, column, volts):
    """Linear in the table and extended along its end segments, as the playback's pwl() is."""
    xs, ys = table["volts"], table["amps"][:, column]
    found = np.interp(volts, xs, ys)
    low, high = volts < xs[0], volts > xs[-1]
    found[low] = ys[0] + (ys[1] - ys[0]) / (xs[1] - xs[0]) * (volts[low] - xs[0])
    found[high] = ys[-1] + (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]) * (volts[high] - xs[-1])
    return found


def union_times(waves):
    merged = []
    for value in sorted(t for wave in waves for t in wave["times"]):
        if not merged or abs(value - merged[-1]) >= 1e-18:
            merged.append(value)
    return np.array(merged)


def edge_data(model, column, rising):
    """Pad voltages, slopes, pullup and pulldown currents and driven currents, fixture by time."""
    waves = [wave for wave in model["waves"] if wave["rising"] == rising]
    supply = model["supply"][column]
    times = union_times(waves)
    volts = np.array([np.interp(times, wave["times"], wave["volts"][:, column]) for wave in waves])

    # slopes by central difference, one-sided at the ends
    index = np.arange(len(times))
    before, after = np.maximum(index - 1, 0), np.minimum(index + 1, len(times) - 1)
    slopes = (volts[:, after] - volts[:, before]) / (times[after] - times[before])

    # driven current of each fixture
    fixture = np.array([[wave["v_fixture"][column]] for wave in waves])
    resistance = np.array([[wave["r_fixture"]] for wave in waves])
    capacitance = np.array([[wave["c_fixture"] + model["c_comp"][column]] for wave in waves])
    clamps = np.array([table_at(model["gnd_clamp"], column, row) + table_at(model["power_clamp"], column, supply - row) for row in volts])
    raw = (fixture - volts) / resistance - capacitance * slopes - clamps
    pullup = np.array([table_at(model["pullup"], column, supply - row) for row in volts])
    pulldown = np.array([table_at(model["pulldown"], column, row) for row in volts])

    # remove the settled error, spread by each fixture's progress
    (ku0, kd0), (ku1, kd1) = ((0.0, 1.0), (1.0, 0.0)) if rising else ((1.0, 0.0), (0.0, 1.0))
    start_error = raw[:, 0] - (ku0 * pullup[:, 0] + kd0 * pulldown[:, 0])
    end_error = raw[:, -1] - (ku1 * pullup[:, -1] + kd1 * pulldown[:, -1])
    first, last = volts[:, :1], volts[:, -1:]
    span = last - first
    moved = np.abs(span) > 1e-12
    progress = np.where(moved, np.clip((volts - first) / np.where(moved, span, 1.0), 0.0, 1.0), 0.0)
    driven = raw - start_error[:, None] * (1.0 - progress) - end_error[:, None] * progress
    return times, volts, slopes, pullup, pulldown, driven


def gate_state(times, volts, tau):
    """V less its first-order low-pass, exact for the piecewise-linear waveform, settled at the start."""
    state = np.zeros_like(volts)
    steps = np.diff(times)
    decay = np.exp(-steps / tau)
    gradient = np.diff(volts, axis=1) / steps
    for index in range(len(steps)):
        state[:, index + 1] = decay[index] * state[:, index] + tau * (1.0 - decay[index]) * gradient[:, index]
    return state


def scaled_pinv(design):
    """Pseudo-inverse of each time's design (time, fixture, unknown) with its columns scaled to unit length."""
    norms = np.linalg.norm(design, axis=1, keepdims=True)
    norms = np.where(norms > 0, norms, 1.0)
    return np.linalg.pinv(design / norms) / np.swapaxes(norms, 1, 2)


def apply(design, coefficients):
    return np.einsum("tfk,tk->tf", design, coefficients)


def shipped_fit(pullup, pulldown, slopes, targets):
    """Ku, Kd and the slope term by the playback's rule: the slope term only where it adds a tenth
    of its length outside the Ku, Kd span and comes out as a positive capacitance."""
    rows = np.stack([pullup, pulldown, slopes * 1e-12], axis=2)
    normal = np.einsum("tfi,tfj->tij", rows, rows)
    right = np.einsum("tfi,tf->ti", rows, targets)
    aa, ab, bb = normal[:, 0, 0], normal[:, 0, 1], normal[:, 1, 1]
    det = aa * bb - ab * ab
    if np.any(~(np.abs(det) > 1e-12 * aa * bb)):
        raise ValueError("the fixtures cannot tell the pullup from the pulldown at a fitted time")

    # pair by the 2 x 2 normal equations
    ay, by = right[:, 0], right[:, 1]
    pair = np.stack([(ay * bb - ab * by) / det, (aa * by - ab * ay) / det], axis=1)

    # slope term where the playback takes it
    sa, sb, ss = normal[:, 0, 2], normal[:, 1, 2], normal[:, 2, 2]
    inside = (sa * (bb * sa - ab * sb) + sb * (aa * sb - ab * sa)) / det
    spanned = (ss > 0) & (ss - inside >= SLOPE_SPAN * ss)
    triple = np.zeros((len(targets), 3))
    if spanned.any():
        triple[spanned] = np.linalg.solve(normal[spanned], right[spanned][:, :, None])[:, :, 0]
    taken = spanned & (triple[:, 2] > 0)
    chosen = np.where(taken[:, None], triple, np.concatenate([pair, np.zeros((len(targets), 1))], axis=1))
    return targets - apply(rows, chosen), targets - apply(rows[:, :, :2], pair), int(taken.sum())


def global_gate_fit(base, gate, targets):
    """Ku, Kd at each time and one bu, bd for the edge, by alternation, and the joint optimum."""
    inverse = scaled_pinv(base)
    coupling, rounds = np.zeros(2), 0
    for rounds in range(1, ROUNDS + 1):
        pair = np.einsum("tkf,tf->tk", inverse, targets - apply(gate, np.broadcast_to(coupling, (len(targets), 2))))
        left = targets - apply(base, pair)
        found = np.linalg.lstsq(gate.reshape(-1, 2), left.reshape(-1), rcond=None)[0]
        change = np.max(np.abs(found - coupling))
        coupling = found
        if change < SETTLED:
            break
    shared = np.broadcast_to(coupling, (len(targets), 2))
    pair = np.einsum("tkf,tf->tk", inverse, targets - apply(gate, shared))
    residual = targets - apply(base, pair) - apply(gate, shared)

    # joint solve with the per-time pair projected out, for comparison
    projected_gate = gate - np.einsum("tfk,tkj->tfj", base, np.einsum("tkf,tfj->tkj", inverse, gate))
    projected_targets = targets - apply(base, np.einsum("tkf,tf->tk", inverse, targets))
    joint = np.linalg.lstsq(projected_gate.reshape(-1, 2), projected_targets.reshape(-1), rcond=None)[0]
    joint_residual = projected_targets - np.einsum("tfk,k->tf", projected_gate, joint)
    return residual, coupling, rounds, change < SETTLED, joint_residual, joint


def figures(residual):
    return math.sqrt(np.mean(residual ** 2)) * 1e3, np.max(np.abs(residual)) * 1e3


def study_edge(model, column, rising):
    times, volts, slopes, pullup, pulldown, driven = edge_data(model, column, rising)
    fastest = np.max(np.abs(slopes))
    moving = np.any(np.abs(slopes) >= SLOPE_SHARE * fastest, axis=0) if fastest > 0 else np.zeros(len(times), bool)
    if not moving.any():
        raise ValueError("no fixture moves")

    # fitted times, time by fixture
    targets = driven[:, moving].T
    up, down, rate = pullup[:, moving].T, pulldown[:, moving].T, slopes[:, moving].T
    base = np.stack([up, down], axis=2)
    result = {"times": int(moving.sum()), "all_times": len(times), "fixtures": volts.shape[0]}

    # (a) and (b)
    shipped, pair, taken = shipped_fit(up, down, rate, targets)
    result["a"], result["b"], result["slope_taken"] = figures(pair), figures(shipped), taken

    # (c) and (d) for each tau
    result["c"], result["d"] = {}, {}
    for tau in TAUS:
        state = gate_state(times, volts, tau)[:, moving].T
        gate = np.stack([state * up, state * down], axis=2)
        residual, coupling, rounds, settled, joint_residual, joint = global_gate_fit(base, gate, targets)
        result["c"][tau] = {"figures": figures(residual), "coupling": coupling, "rounds": rounds, "settled": settled, "joint": figures(joint_residual), "joint_coupling": joint}
        design = np.concatenate([base, gate], axis=2)
        result["d"][tau] = figures(targets - apply(design, np.einsum("tkf,tf->tk", scaled_pinv(design), targets)))
    return result


def cell(pair, tau=None):
    text = f"{pair[0]:.3f} / {pair[1]:.3f}"
    return text if tau is None else f"{text} ({tau * 1e12:.0f} ps)"


def main():
    if len(sys.argv) < 2 or sys.argv[1] in ("-h", "--help"):
        raise SystemExit(__doc__)
    start = time.perf_counter()
    rows, misses = [], []
    for path in sys.argv[1:]:
        try:
            models = read_ibs(path)
        except Unreadable as error:
            raise SystemExit(f"residual: {error}")
        print(f"residual: read {path}, {len(models)} model(s)", file=sys.stderr)
        for model in models:
            for column, column_name in enumerate(COLUMNS):
                for rising in (True, False):
                    edge = "rising" if rising else "falling"
                    label = f"{model['name']} {column_name} {edge}"
                    try:
                        result = study_edge(model, column, rising)
                    except (ValueError, np.linalg.LinAlgError) as error:
                        raise SystemExit(f"residual: {path}: {label}: {error}")

                    # report each tau
                    print(f"residual: {label}: {result['times']} of {result['all_times']} times fitted on {result['fixtures']} fixtures, "
                          f"(a) {cell(result['a'])} mA, (b) {cell(result['b'])} mA with the slope term at {result['slope_taken']} times", file=sys.stderr)
                    for tau in TAUS:
                        gate = result["c"][tau]
                        note = f"after {gate['rounds']} rounds" + ("" if gate["settled"] else " (not settled)")
                        print(f"residual:   tau {tau * 1e12:.0f} ps: (c) {cell(gate['figures'])} mA, bu {gate['coupling'][0]:.4g} bd {gate['coupling'][1]:.4g} /V {note}; "
                              f"joint solve {cell(gate['joint'])} mA, bu {gate['joint_coupling'][0]:.4g} bd {gate['joint_coupling'][1]:.4g} /V; "
                              f"(d) {cell(result['d'][tau])} mA", file=sys.stderr)

                    # best tau and sanity
                    best_c = min(TAUS, key=lambda tau: result["c"][tau]["figures"][0])
                    best_d = min(TAUS, key=lambda tau: result["d"][tau][0])
                    rms_a = result["a"][0]
                    checks = [("(b)", result["b"][0])] + [(f"(c) {tau * 1e12:.0f} ps", result["c"][tau]["figures"][0]) for tau in TAUS] + [(f"(d) {tau * 1e12:.0f} ps", result["d"][tau][0]) for tau in TAUS]
                    for name, rms in checks:
                        if rms > rms_a:
                            misses.append(f"{label}: {name} rms {rms:.6f} mA is above (a) {rms_a:.6f} mA")
                    rows.append([model["name"], column_name, edge, str(result["times"]), cell(result["a"]), cell(result["b"]),
                                 cell(result["c"][best_c]["figures"], best_c), cell(result["d"][best_d], best_d)])

    # table
    print("| Model | Column | Edge | Times | (a) Ku, Kd | (b) slope term | (c) gate state, best tau | (d) gate state, coupling per time |")
    print("| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()
    print("Each cell is the rms / worst residual current in mA over the fitted times and every fixture.")
    for miss in misses:
        print(f"residual: more unknowns fitted worse: {miss}", file=sys.stderr)
    print(f"residual: {len(rows)} edges, {'no' if not misses else len(misses)} sanity misses, {time.perf_counter() - start:.1f} s", file=sys.stderr)


main()
