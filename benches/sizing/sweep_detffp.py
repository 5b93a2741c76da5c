#!/usr/bin/env python3
"""Go/no-go sizing sweep of dalyx_detffp_1."""

import argparse
import itertools
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from time import monotonic

sys.path.insert(0, str(Path(__file__).resolve().parent))

import size_detff
from size_detff import SizingError, crossing, crossings, need, pwl, value_at

REPO = size_detff.REPO
REPORT = REPO / "doc" / "detffp_sweep.md"
SCRIPT = "benches/sizing/sweep_detffp.py"
CELL = "dalyx_detffp_1"
TITLE = f"* {CELL}, the reference paper's single-clock DET flip-flop"

MN3_WIDTHS = [0.50, 1.00, 2.00]
MP3_WIDTHS = [0.50, 1.00, 2.00]
MP4_SIZES = [(0.30, 0.26), (0.30, 0.52)]
I5_SIZES = [(0.74, 0.74), (0.74, 1.12)]
STACK_NMOS = 0.42
STACK_PMOS = 0.64
# MP1 and MP2 are wider than the upper latch's MN1 and MN2, since the NMOS stack takes X low after a
# falling edge only once MP2 has written N4, and D may change soon after that edge.
LOWER_PASS = 0.80
NMOS_FINGER_LIMIT = 0.96
PMOS_FINGER_LIMIT = 1.24
NARROWEST_FINGER = 0.30
MOST_FINGERS = 8
MOST_JOBS = 8

# Edges alternate from a rising edge at FIRST_EDGE, so an even bit index is a rising edge.
FIRST_EDGE = 2e-9
DATA_EDGE = 50e-12
SEQUENCE_BITS = [0, 1, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
SETTLE = 1.9e-9
TAIL = 0.5e-9
RAIL_TOLERANCE = 0.10
KEEPER_HIGH_LIMIT = 0.9
KEEPER_LOW_LIMIT = 0.10
EDGE_KINDS = ("rising", "falling")

# Every crossing of the library's models, supplies and temperatures, the two Liberty corners first
CONDITIONS = list(size_detff.CORNERS) + [
    {"name": f"{process}_{vdd:.2f}V_{temperature}C", "models": f"mos_{process}", "vdd": vdd, "temp": temperature}
    for process in ("tt", "ss", "ff") for vdd in (1.08, 1.20, 1.32) for temperature in (-40, 25, 125)
    if (process, vdd, temperature) not in (("tt", 1.20, 25), ("ss", 1.08, 125))]
VECTORS = ["v(clk)", "v(q)", "v(xflop.x)", "v(xflop.n1)", "v(xflop.n3)"]
CLOCK_PIN_STOP = 9e-9


# Sizings and netlists

def sizings():
    return [{"mn3": mn3, "mp3": mp3, "mp4": mp4, "i5": i5}
            for mn3, mp3, mp4, i5 in itertools.product(MN3_WIDTHS, MP3_WIDTHS, MP4_SIZES, I5_SIZES)]


def sizing_name(sizing):
    return (f"mn3_{sizing['mn3']:.2f}_mp3_{sizing['mp3']:.2f}_mp4_{sizing['mp4'][0]:.2f}_{sizing['mp4'][1]:.2f}"
            f"_i5_{sizing['i5'][0]:.2f}_{sizing['i5'][1]:.2f}")


def sizing_label(sizing):
    return (f"MN3 {sizing['mn3']:.2f}, MP3 {sizing['mp3']:.2f}, MP4 {sizing['mp4'][0]:.2f}/{sizing['mp4'][1]:.2f}, "
            f"I5 {sizing['i5'][0]:.2f}/{sizing['i5'][1]:.2f}")


def device(name, drain, gate, source, kind, width, length=0.13):
    bulk = "VSS" if kind == "nmos" else "VDD"
    if abs(round(width * 100) - width * 100) > 1e-6 or abs(round(length * 100) - length * 100) > 1e-6:
        raise SizingError(f"{name} w={width} l={length} is off the 10 nm grid")
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} w={width:.2f}u l={length:.2f}u ng=1"


def netlist_text(sizing):
    (keeper_width, keeper_length), (output_n, output_p) = sizing["mp4"], sizing["i5"]
    return "\n".join([
        TITLE,
        "",
        f".subckt {CELL} Q CLK D VDD VSS",
        "",
        "* Buffer the data input",
        device("XDBN", "DB", "D", "VSS", "nmos", 0.42),
        device("XDBP", "DB", "D", "VDD", "pmos", 0.64),
        device("XDRN", "DR", "DB", "VSS", "nmos", 0.42),
        device("XDRP", "DR", "DB", "VDD", "pmos", 0.64),
        "",
        "* Sample into the upper latch while CLK is high",
        device("XMN1", "N1", "CLK", "DB", "nmos", 0.30),
        device("XMN2", "N2", "CLK", "DR", "nmos", 0.30),
        device("XI1N", "N2", "N1", "VSS", "nmos", 0.30),
        device("XI1P", "N2", "N1", "VDD", "pmos", 0.30),
        device("XI2N", "N1", "N2", "VSS", "nmos", 0.30),
        device("XI2P", "N1", "N2", "VDD", "pmos", 0.30),
        "",
        "* Sample into the lower latch while CLK is low",
        device("XMP1", "N3", "CLK", "DB", "pmos", LOWER_PASS),
        device("XMP2", "N4", "CLK", "DR", "pmos", LOWER_PASS),
        device("XI3N", "N4", "N3", "VSS", "nmos", 0.30),
        device("XI3P", "N4", "N3", "VDD", "pmos", 0.30),
        device("XI4N", "N3", "N4", "VSS", "nmos", 0.30),
        device("XI4P", "N3", "N4", "VDD", "pmos", 0.30),
        "",
        "* Pass the lower latch to X while CLK is high",
        device("XMN3", "X", "CLK", "N3", "nmos", sizing["mn3"]),
        "",
        "* Pass the upper latch to X while CLK is low",
        device("XMP3", "X", "CLK", "N1", "pmos", sizing["mp3"]),
        "",
        "* Drive the output",
        device("XI5N", "Q", "X", "VSS", "nmos", output_n),
        device("XI5P", "Q", "X", "VDD", "pmos", output_p),
        "",
        "* Keep X high while Q is low",
        device("XMP4", "X", "Q", "VDD", "pmos", keeper_width, keeper_length),
        "",
        "* Pull X low while both latches hold 1",
        device("XMN4", "X", "N4", "SL", "nmos", STACK_NMOS),
        device("XMN5", "SL", "N2", "VSS", "nmos", STACK_NMOS),
        "",
        "* Pull X high while both latches hold 0",
        device("XMP5", "X", "N4", "SH", "pmos", STACK_PMOS),
        device("XMP6", "SH", "N2", "VDD", "pmos", STACK_PMOS),
        ".ends",
        "",
    ])


# Bench

def sequence_bits():
    return size_detff.WARMUP_BITS + SEQUENCE_BITS


def bench_deck(corner, kit, netlist, name):
    """Clock edges every PHASE from FIRST_EDGE, D changes half a phase before each edge."""
    vdd = corner["vdd"]
    phase = size_detff.PHASE
    bits = sequence_bits()
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        change = FIRST_EDGE + (index - 1) * phase + phase / 2
        points.append((change, bits[index - 1] * vdd))
        points.append((change + DATA_EDGE, bits[index] * vdd))
    # The tail covers the check after the last edge, which comes late by the clock buffer's delay.
    stop = FIRST_EDGE + len(bits) * phase + TAIL
    lines = [size_detff.deck_header(f"{CELL} sizing sweep, {corner['name']}", corner, kit, netlist)]
    lines.append(f"VDATA data_source 0 {pwl(points)}")
    lines.append("XDATA d data_source vdd 0 sg13g2_buf_1")

    # The clock starts low, so the first edge rises at FIRST_EDGE.
    lines.append(f"VCLOCK clock_source 0 PULSE(0 {vdd} {FIRST_EDGE - 25e-12:.6g} 50p 50p "
                 f"{phase - 50e-12:.6g} {2 * phase:.6g})")
    lines.append("XCLOCK clk clock_source vdd 0 sg13g2_buf_1")
    lines.append(f"XFLOP q clk d vdd 0 {CELL}")
    for copy in range(5):
        lines.append(f"XLOAD{copy} load{copy} q vdd 0 sg13g2_inv_1")
        lines.append(f"CLOAD{copy} load{copy} 0 25f")
    lines.append("")
    text = "\n".join(lines) + size_detff.deck_control(stop, VECTORS, f"{name}.txt")
    return text, bits, stop


def clock_pin_deck(corner, kit, netlist, name):
    vdd = corner["vdd"]
    lines = [size_detff.deck_header(f"{CELL} clock pin charge, {corner['name']}", corner, kit, netlist)]

    # The first clock period settles the latches from the operating point, so the second is measured.
    lines.append(f"VCLOCK clk 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)")
    lines.append("VDATA d 0 0")
    lines.append(f"XFLOP q clk d vdd 0 {CELL}")
    lines.append("")
    return "\n".join(lines) + size_detff.deck_control(CLOCK_PIN_STOP, ["i(vclock)"], f"{name}.txt")


# Measurements

def require(waves, vectors, source):
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise SizingError(f"no {', '.join(missing)} in {source}")


def edge_figures(waves, vdd, bits, first_edge, source="the waveforms"):
    """Check Q, X and the latch read at every edge after the warm-up, by edge kind."""
    require(waves, ["time"] + VECTORS, source)
    time = waves["time"]
    clk, q, x = waves["v(clk)"], waves["v(q)"], waves["v(xflop.x)"]
    half = vdd / 2
    phase = size_detff.PHASE
    figures = {kind: {"failed": 0, "rises": 0, "falls": 0, "delays": [], "x_high": None, "x_low": None,
                      "x_peak": -vdd, "x_dip": 2 * vdd, "disturb": 0.0}
               for kind in EDGE_KINDS}
    errors = []
    for index in range(len(size_detff.WARMUP_BITS), len(bits)):
        rising = index % 2 == 0
        kind = EDGE_KINDS[0] if rising else EDGE_KINDS[1]
        entry = figures[kind]
        nominal = first_edge + index * phase
        edge = need(crossing(time, clk, half, +1 if rising else -1, nominal - phase / 2), f"clock edge {index}")
        start, check = edge - (phase - SETTLE), edge + SETTLE
        bit, changed = bits[index], bits[index] != bits[index - 1]

        # Read X as a fraction of VDD
        x_fraction = value_at(time, x, check) / vdd
        if bit == 0:
            entry["x_high"] = x_fraction if entry["x_high"] is None else min(entry["x_high"], x_fraction)
        else:
            entry["x_low"] = x_fraction if entry["x_low"] is None else max(entry["x_low"], x_fraction)
        swing = [v for t, v in zip(time, x) if edge <= t <= check]
        entry["x_peak"] = max(entry["x_peak"], max(swing))
        entry["x_dip"] = min(entry["x_dip"], min(swing))

        # Measure the read latch node against its rail
        node = waves["v(xflop.n3)"] if rising else waves["v(xflop.n1)"]
        rail = (1 - bit) * vdd
        excursion = max(abs(v - rail) for t, v in zip(time, node) if edge <= t <= check)
        entry["disturb"] = max(entry["disturb"], excursion / vdd)

        # Judge an edge only when Q was right before it, so a failed edge is not blamed on the next one.
        before = value_at(time, q, start)
        if abs(before - bits[index - 1] * vdd) > RAIL_TOLERANCE * vdd:
            errors.append(f"edge {index} ({kind}): not judged, Q was {before:.3f} V before it")
            continue
        if changed:
            entry["rises" if bit else "falls"] += 1
        problems = []

        # Check Q against its rail
        q_value = value_at(time, q, check)
        if abs(q_value - bit * vdd) > RAIL_TOLERANCE * vdd:
            problems.append(f"Q {q_value:.3f} V, D was {bit}")

        # Count mid-rail crossings of Q
        count = crossings(time, q, half, start, check)
        if count != (1 if changed else 0):
            problems.append(f"Q crossed mid-rail {count} times, expected {1 if changed else 0}")
        elif changed:
            q_edge = need(crossing(time, q, half, +1 if bit else -1, start, check),
                          f"Q edge after clock edge {index}")
            entry["delays"].append(q_edge - edge)

        if problems:
            entry["failed"] += 1
            errors += [f"edge {index} ({kind}): {problem}" for problem in problems]

    for kind in EDGE_KINDS:
        entry = figures[kind]
        if entry["x_high"] is None or entry["x_low"] is None:
            raise SizingError(f"the bit sequence leaves X neither high nor low after some {kind} edge")
        for direction in ("rises", "falls"):
            if entry[direction] == 0:
                errors.append(f"{kind} edges: no Q {direction[:-1]} was judged")
        entry["captured"] = entry["failed"] == 0 and entry["rises"] > 0 and entry["falls"] > 0
        entry["delay"] = max(entry["delays"]) if entry["captured"] and entry["delays"] else None
    figures["errors"] = errors
    return figures


def captured_both(figures):
    return all(figures[kind]["captured"] for kind in EDGE_KINDS)


def conditions_of(result):
    return [name for name in result if name != "sizing"]


def captured_everywhere(result):
    return all(captured_both(result[name]) for name in conditions_of(result))


def margin(ss_figures):
    """Least slack of CLK to Q against the check time over both edge kinds, or None."""
    if not captured_both(ss_figures):
        return None
    return min(SETTLE - ss_figures[kind]["delay"] for kind in EDGE_KINDS)


def keeper_high_met(result):
    return all(result[corner]["rising"]["x_high"] >= KEEPER_HIGH_LIMIT for corner in ("tt", "ss"))


def keeper_low_met(result):
    return all(result[corner]["falling"]["x_low"] <= KEEPER_LOW_LIMIT for corner in ("tt", "ss"))


def closeness(result):
    ss, tt = result["ss"], result["tt"]
    captured_ss = sum(ss[kind]["captured"] for kind in EDGE_KINDS)
    captured_tt = sum(tt[kind]["captured"] for kind in EDGE_KINDS)
    failed_ss = sum(ss[kind]["failed"] for kind in EDGE_KINDS)
    return (captured_ss, captured_tt, -failed_ss)


def finger_count(width, widest):
    """Fingers of a device as the layout program folds it: the fewest equal ones on the 5 nm grid."""
    nanometres, most = round(width * 1000), round(widest * 1000)
    count = -(-nanometres // most)
    while nanometres % count or (nanometres // count) % 5:
        count += 1
    return count


def drawable(result):
    """Whether the layout program can draw every device: a diffusion contact in each finger, at most eight fingers."""
    sizing = result["sizing"]
    if min(sizing["mn3"], sizing["mp3"], sizing["mp4"][0], *sizing["i5"]) < NARROWEST_FINGER - 1e-9:
        return False
    return (finger_count(sizing["mn3"], NMOS_FINGER_LIMIT) <= MOST_FINGERS
            and finger_count(sizing["mp3"], PMOS_FINGER_LIMIT) <= MOST_FINGERS)


def choose(results):
    """Pick a drawable sizing, or the one that came closest when none captures on both edges everywhere."""
    candidates = [r for r in results if drawable(r) and captured_everywhere(r)]
    if candidates:
        best = max(candidates, key=lambda r: (keeper_high_met(r), -round(clock_gate_width(r["sizing"]), 3),
                                                 margin(r["ss"])))
        return {"pick": best, "candidates": candidates, "closest": None}
    return {"pick": None, "candidates": [], "closest": max(results, key=closeness)}


# Runs

def run_case(root, kit, sizing, corner):
    run_dir = root / f"{sizing_name(sizing)}_{corner['name']}"
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit["spiceinit"], run_dir / ".spiceinit")
    netlist = run_dir / f"{CELL}.spice"
    netlist.write_text(netlist_text(sizing))
    text, bits, stop = bench_deck(corner, kit, netlist, "bench")
    waves = size_detff.run_deck(run_dir, "bench", text, stop, kit)
    return edge_figures(waves, corner["vdd"], bits, FIRST_EDGE, run_dir / "bench.txt")


def run_clock_pin(root, kit, sizing, corner):
    run_dir = root / f"{sizing_name(sizing)}_{corner['name']}"
    netlist = run_dir / f"{CELL}.spice"
    text = clock_pin_deck(corner, kit, netlist, "clock_pin")
    waves = size_detff.run_deck(run_dir, "clock_pin", text, CLOCK_PIN_STOP, kit)
    require(waves, ["i(vclock)"], run_dir / "clock_pin.txt")
    vdd = corner["vdd"]
    return (size_detff.edge_capacitance(waves, vdd, "i(vclock)", 4.9e-9, 6.9e-9),
            size_detff.edge_capacitance(waves, vdd, "i(vclock)", 6.9e-9, 8.9e-9))


def describe(figures):
    return ", ".join(f"{kind} {'captured' if figures[kind]['captured'] else 'NOT captured'}" for kind in EDGE_KINDS)


def run_sweep(root, kit, jobs):
    cases = [(sizing, corner) for sizing in sizings() for corner in CONDITIONS]
    figures = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(run_case, root, kit, sizing, corner): (sizing, corner) for sizing, corner in cases}
        for count, future in enumerate(as_completed(futures), start=1):
            sizing, corner = futures[future]
            result = future.result()
            figures[(sizing_name(sizing), corner["name"])] = result
            print(f"[{count}/{len(cases)}] {sizing_label(sizing)}, {corner['name']}: {describe(result)}", flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    results = []
    for sizing in sizings():
        result = {"sizing": sizing}
        for corner in CONDITIONS:
            result[corner["name"]] = figures[(sizing_name(sizing), corner["name"])]
        results.append(result)
    return results


# Report

def ps(value):
    return "n/a" if value is None else f"{value * 1e12:.0f}"


def yes(flag):
    return "yes" if flag else "no"


ROLES = {
    "XDBN": "D to DB", "XDBP": "D to DB", "XDRN": "DB to DR", "XDRP": "DB to DR",
    "XMN1": "pass DB to N1, CLK high", "XMN2": "pass DR to N2, CLK high",
    "XI1N": "upper latch, N1 to N2", "XI1P": "upper latch, N1 to N2",
    "XI2N": "upper latch, N2 to N1", "XI2P": "upper latch, N2 to N1",
    "XMP1": "pass DB to N3, CLK low", "XMP2": "pass DR to N4, CLK low",
    "XI3N": "lower latch, N3 to N4", "XI3P": "lower latch, N3 to N4",
    "XI4N": "lower latch, N4 to N3", "XI4P": "lower latch, N4 to N3",
    "XMN3": "pass N3 to X, CLK high", "XMP3": "pass N1 to X, CLK low",
    "XI5N": "X to Q", "XI5P": "X to Q", "XMP4": "keep X high while Q is low",
    "XMN4": "pull X low, both latches at 1", "XMN5": "pull X low, both latches at 1",
    "XMP5": "pull X high, both latches at 0", "XMP6": "pull X high, both latches at 0",
}


def layout_note(device):
    limit = NMOS_FINGER_LIMIT if device["type"] == "NMOS" else PMOS_FINGER_LIMIT
    if device["w"] > limit + 1e-9:
        return "folded by the layout program"
    if device["w"] < NARROWEST_FINGER - 1e-9:
        return "narrower than the layout program's narrowest finger"
    return ""


def device_rows(devices):
    rows = ["| instance | type | drain | gate | source | w (um) | l (um) | role | layout |",
            "|---|---|---|---|---|---|---|---|---|"]
    for device in devices:
        rows.append(f"| {device['name']} | {device['type']} | {device['drain']} | {device['gate']} | "
                    f"{device['source']} | {device['w']:.2f} | {device['l']:.2f} | {ROLES.get(device['name'], '')} | "
                    f"{layout_note(device)} |")
    return rows


def fraction(value):
    return f"{value:.2f}"


def sweep_rows(results):
    rows = ["| MN3 w | MP3 w | MP4 w/l | I5 n/p | corner | rising captured | falling captured | "
            "CLK to Q rising (ps) | CLK to Q falling (ps) | X high after rising | X low after falling | "
            "read disturb | margin (ps) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        sizing = result["sizing"]
        for corner in size_detff.CORNERS:
            figures = result[corner["name"]]
            disturb = max(figures[kind]["disturb"] for kind in EDGE_KINDS)
            slack = ps(margin(figures)) if corner["name"] == "ss" else ""
            rows.append(f"| {sizing['mn3']:.2f} | {sizing['mp3']:.2f} | {sizing['mp4'][0]:.2f}/{sizing['mp4'][1]:.2f} | "
                        f"{sizing['i5'][0]:.2f}/{sizing['i5'][1]:.2f} | {corner['name']} | "
                        f"{yes(figures['rising']['captured'])} | {yes(figures['falling']['captured'])} | "
                        f"{ps(figures['rising']['delay'])} | {ps(figures['falling']['delay'])} | "
                        f"{fraction(figures['rising']['x_high'])} | {fraction(figures['falling']['x_low'])} | "
                        f"{fraction(disturb)} | {slack} |")
    return rows


def count_rows(results, label, key):
    rows = [f"| {label} | sizings | both edges at tt | rising at ss | falling at ss | both edges at ss | "
            "both edges everywhere |",
            "|---|---|---|---|---|---|---|"]
    groups = {}
    for result in results:
        groups.setdefault(key(result["sizing"]), []).append(result)
    for value, group in groups.items():
        rows.append(f"| {value} | {len(group)} | {sum(captured_both(r['tt']) for r in group)} | "
                    f"{sum(r['ss']['rising']['captured'] for r in group)} | "
                    f"{sum(r['ss']['falling']['captured'] for r in group)} | "
                    f"{sum(captured_both(r['ss']) for r in group)} | "
                    f"{sum(captured_everywhere(r) for r in group)} |")
    return rows


def clock_gate_width(sizing):
    return 2 * 0.30 + 2 * LOWER_PASS + sizing["mn3"] + sizing["mp3"]


def paper_notes(results, pick, clock_pin):
    worst_disturb = max(r[c][kind]["disturb"] for r in results for c in ("tt", "ss") for kind in EDGE_KINDS)
    notes = [
        "- Section 5 claims the strong passage of data signals through a single pass transistor. At 1.08 V MN3 "
        "passes a high only to about a threshold below VDD and MP3 a low only to about a threshold above ground, "
        "and at the slow corner below 125 C the two levels meet near I5's switching point. With MN3, MP3 and MP4 "
        "alone, as in section 3, a falling edge with Q at 0 does not take a 1 at ss at 1.08 V and 25 C, where MP4 "
        "holds X near mid-rail, in the capture bench's run on the extracted cell of commit 1920c69. This cell adds "
        "the two stacks, so that X reaches a rail whenever the latches agree.",
    ]
    text = "- Section 5 claims very little capacitance on the clock line."
    if pick:
        text += (f" The pick has {clock_gate_width(pick['sizing']):.2f} um of gate width on CLK, "
                 f"{pick['sizing']['mn3'] + pick['sizing']['mp3']:.2f} um of it in MN3 and MP3")
        text += (f", and its clock pin takes {clock_pin['tt'][0] * 1e15:.1f} fF per edge at tt." if clock_pin
                 else ".")
    else:
        text += " No sizing was picked, so no clock load is given."
    notes.append(text)
    notes.append(
        "- Section 5 claims reduced contention in the hold portion. MN3 and MP3 connect X to a latch node that is "
        f"held by a 0.30 um inverter. The largest read disturb in this sweep at tt and ss is {worst_disturb:.2f} of "
        "VDD" + (f", and {max(pick[c][kind]['disturb'] for c in ('tt', 'ss') for kind in EDGE_KINDS):.2f} for the "
                 "pick." if pick else "."))
    return notes


def range_notes(pick):
    """Devices of the pick at the end of their swept range."""
    sizing = pick["sizing"]
    ends = []
    if sizing["mn3"] == max(MN3_WIDTHS):
        ends.append("MN3")
    if sizing["mp3"] == max(MP3_WIDTHS):
        ends.append("MP3")
    if sizing["i5"] == I5_SIZES[-1]:
        ends.append("I5")
    notes = []
    if ends:
        named = ends[0] if len(ends) == 1 else ", ".join(ends[:-1]) + " and " + ends[-1]
        notes.append(f"{named} of the pick {'is' if len(ends) == 1 else 'are'} the largest swept, so "
                     "wider devices were not tried and might capture with more margin.")
    return notes


def cell_state(devices):
    """Say whether the cell netlist in cells/ holds these devices."""
    cell = size_detff.CELLS / f"{CELL}.spice"
    if not cell.is_file():
        return f"cells/{CELL}.spice does not exist yet."
    fields = ("name", "drain", "gate", "source", "type", "w", "l", "ng")
    held = [tuple(d[f] for f in fields) for d in size_detff.read_devices(cell)]
    if held == [tuple(d[f] for f in fields) for d in devices]:
        return f"cells/{CELL}.spice holds this sizing, device for device."
    return f"cells/{CELL}.spice holds devices that differ from this pick."


def write_report(root, command, results, choice, clock_pin, minutes, jobs):
    pick = choice["pick"]
    both_tt = sum(captured_both(r["tt"]) for r in results)
    both_ss = sum(captured_both(r["ss"]) for r in results)
    least_x_low = {c: min(r[c]["falling"]["x_low"] for r in results) for c in ("tt", "ss")}
    keeper_low_count = sum(keeper_low_met(r) for r in results)
    lines = [
        f"# Sizing sweep of {CELL}",
        "",
        f"This file is generated by {SCRIPT}. Run `{command}` from the repository root to make it again. "
        f"Its netlists, decks, logs and waveforms are written to one folder per sizing and corner under "
        f"{root.relative_to(REPO)}/. Every figure below comes from that run of {SCRIPT} on schematics without "
        f"parasitics. The run took {minutes:.1f} minutes with --jobs {jobs}.",
        "",
        "## The design",
        "",
        f"{CELL} is the single-clock DET flip-flop of Dual Edge-Triggered D-Type Flip-Flop with Low Power "
        "Consumption (section 3). Two input inverters make DB and a restored DR. MN1 and MN2 write DB and DR into "
        "the upper latch (N1, N2) while CLK is high. MP1 and MP2 write them into the lower latch (N3, N4) while "
        "CLK is low. N1 and N3 hold the complement of D. MN3 passes N3 to X while CLK is high, and MP3 passes N1 "
        "to X while CLK is low. I5 drives Q from X, so Q equals D. MP4 pulls X to VDD while Q is low. There is "
        "no internal clock inverter. MN3 passes a high only to about a threshold below VDD, and MP3 passes a low "
        "only to about a threshold above ground. Two stacks take X the rest of the way. MN4 and MN5, gated by N4 "
        "and N2, pull X low while both latches hold 1, and MP5 and MP6 pull it high while both hold 0. Whenever "
        "the latches agree, X must be at that rail in either clock phase, so the stacks never fight the pass "
        "devices. When D has changed since the closed latch took it, the latches differ, both stacks are off, "
        "and the open pass device holds X, with MP4 keeping a high that MN3 passes. "
        f"The stacks' widths are fixed at {STACK_NMOS:.2f} um (NMOS) and {STACK_PMOS:.2f} um (PMOS). This sweep "
        "asks which sizes of MN3, MP3, MP4 and I5 capture on both clock edges at every crossing of the kit's "
        "typical, slow and fast models with the library's supplies and temperatures.",
        "",
        *size_detff.PIN_TABLE,
        "",
        "## Result",
        "",
        f"{both_tt} of {len(results)} sizings capture on both edges at tt, and {both_ss} at ss. "
        f"{sum(captured_everywhere(r) for r in results)} capture on both edges at all {len(CONDITIONS)} conditions.",
        "",
    ]
    if pick:
        keeper = keeper_high_met(pick)
        with_keeper = sum(keeper_high_met(r) for r in choice["candidates"])
        undrawn = sum(1 for r in results if not drawable(r) and captured_everywhere(r))
        reason = (f"{len(choice['candidates'])} sizings that the layout program can draw capture on both edges at "
                  f"every condition, and {with_keeper} of them also meet keeper_high at tt and ss. ")
        if keeper:
            reason += ("Among those, the pick has the least gate width on CLK, and the largest margin at ss of "
                       "those with that width.")
        else:
            reason += ("None meets keeper_high, so the pick is the one with the least gate width on CLK, and the "
                       "largest margin at ss of those with that width.")
        if undrawn:
            reason += (f" {undrawn} more capture on both edges but are not eligible, because the program can't draw "
                       f"them (an MP4 narrower than its narrowest finger of {NARROWEST_FINGER:.2f} um, or an MP3 of "
                       f"more than {MOST_FINGERS} fingers).")
        lines += [
            f"The pick is {sizing_label(pick['sizing'])} (widths and lengths in um, I5 as NMOS/PMOS). {reason} "
            f"Its margin at ss is {ps(margin(pick['ss']))} ps. " + " ".join(range_notes(pick)),
            "",
            "| corner | CLK to Q rising (ps) | CLK to Q falling (ps) | keeper_high | keeper_low | "
            "read disturb | highest X (V) | lowest X (V) | 1.9 ns minus CLK to Q (ps) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for corner in size_detff.CORNERS:
            figures = pick[corner["name"]]
            lines.append(f"| {corner['name']} | {ps(figures['rising']['delay'])} | {ps(figures['falling']['delay'])} | "
                         f"{fraction(figures['rising']['x_high'])} | {fraction(figures['falling']['x_low'])} | "
                         f"{fraction(max(figures[kind]['disturb'] for kind in EDGE_KINDS))} | "
                         f"{max(figures[kind]['x_peak'] for kind in EDGE_KINDS):.2f} | "
                         f"{min(figures[kind]['x_dip'] for kind in EDGE_KINDS):.2f} | "
                         f"{ps(SETTLE - max(figures[kind]['delay'] for kind in EDGE_KINDS))} |")
        lines += [
            "",
            f"keeper_low (at most {KEEPER_LOW_LIMIT:.2f}) is "
            + ("met" if keeper_low_met(pick) else "not met") + " by the pick, and "
            f"{keeper_low_count} of {len(results)} sizings meet it at both corners. The lowest keeper_low of any "
            f"sizing is {least_x_low['tt']:.2f} at tt and {least_x_low['ss']:.2f} at ss.",
            "",
            "The highest and lowest X are taken from each edge to its check time. At tt X of the pick reaches "
            f"{max(pick['tt'][kind]['x_peak'] for kind in EDGE_KINDS):.2f} V and "
            f"{min(pick['tt'][kind]['x_dip'] for kind in EDGE_KINDS):.2f} V.",
            "",
            "The pick at every condition, with CLK to Q as the largest over each edge kind's captures:",
            "",
            "| models | VDD (V) | temperature (C) | rising captured | falling captured | CLK to Q rising (ps) | "
            "CLK to Q falling (ps) |",
            "|---|---|---|---|---|---|---|",
        ]
        for corner in CONDITIONS:
            figures = pick.get(corner["name"])
            if figures is None:
                continue
            lines.append(f"| {corner['models']} | {corner['vdd']:.2f} | {corner['temp']} | "
                         f"{yes(figures['rising']['captured'])} | {yes(figures['falling']['captured'])} | "
                         f"{ps(figures['rising']['delay'])} | {ps(figures['falling']['delay'])} |")
        lines.append("")
    else:
        closest = choice["closest"]
        failed = closest["ss"]["errors"] + [f"tt {error}" for error in closest["tt"]["errors"]]
        lines += [
            "No sizing captures on both clock edges at every condition. The output stage is a no-go with these "
            "sizes.",
            "",
            f"The closest is {sizing_label(closest['sizing'])}. It captures on "
            f"{sum(closest['ss'][kind]['captured'] for kind in EDGE_KINDS)} of 2 edge kinds at ss and "
            f"{sum(closest['tt'][kind]['captured'] for kind in EDGE_KINDS)} of 2 at tt. These checks failed "
            "(edges at ss unless marked tt):",
            "",
        ]
        lines += [f"- {error}" for error in failed]
        lines.append("")

    lines += [
        "## Checks",
        "",
        f"A sizing captures on an edge kind when every edge of that kind after the warm-up leaves Q within "
        f"{RAIL_TOLERANCE:.0%} of VDD of the right rail {SETTLE * 1e9:.1f} ns after the CLK pin's 50% crossing, "
        "and Q crosses mid-rail once when it changes and never when it does not. The crossings are counted from "
        f"{(size_detff.PHASE - SETTLE) * 1e12:.0f} ps before the edge to the check time, so the windows of "
        "consecutive edges meet. An edge is judged only when Q was within the same 10% of the previous bit's rail at "
        "the start of its window, so an edge that failed is not blamed again on the next edge of the other kind. "
        "An edge kind also needs at least one judged capture of Q rising and one of Q falling. X and the read "
        "disturb are taken at every edge after the warm-up. CLK to Q runs from the CLK pin's 50% crossing to Q's and is the largest over "
        "that edge kind's captures.",
        "",
        "| figure | meaning | limit |",
        "|---|---|---|",
        f"| keeper_high | least X over VDD, {SETTLE * 1e9:.1f} ns after a rising edge that passes a high through MN3 "
        f"| at least {KEEPER_HIGH_LIMIT:.1f} |",
        f"| keeper_low | largest X over VDD, {SETTLE * 1e9:.1f} ns after a falling edge that passes a low through MP3 "
        f"| at most {KEEPER_LOW_LIMIT:.2f} |",
        f"| margin | least over both edge kinds at ss of {SETTLE * 1e9:.1f} ns minus CLK to Q | largest wins among "
        "equal CLK gate widths |",
        "| read disturb | largest distance of the latch node being read (N3 after a rising edge, N1 after a falling "
        "edge) from its rail, over VDD, from the edge to the check time | reported only |",
        "",
        "The pick is taken among sizings that capture on both edges at every condition. Those that also meet "
        "keeper_high at tt and ss come first. Then the least gate width on CLK wins, since the clock's charge is "
        "the supply current that the library exists to cut, and then the largest margin at ss. When no sizing "
        "captures, the closest is the one that captures on the most edge kinds at ss, then at tt, and then fails "
        "the fewest edges at ss. The script exits with 1 when no sizing captures on both edges at every condition.",
        "",
        "## Corners and bench",
        "",
        "| corner | models | VDD (V) | temperature (C) |",
        "|---|---|---|---|",
    ]
    for corner in size_detff.CORNERS:
        lines.append(f"| {corner['name']} | {corner['models']} | {corner['vdd']:.2f} | {corner['temp']} |")
    lines += [
        "",
        f"The capture is also judged at the other {len(CONDITIONS) - len(size_detff.CORNERS)} crossings of the "
        "models mos_tt, mos_ss and mos_ff with 1.08, 1.20 and 1.32 V and -40, 25 and 125 C. The figures of the "
        "tables are those of tt and ss.",
    ]
    bits = sequence_bits()
    lines += [
        "",
        "| bench item | setting |",
        "|---|---|",
        f"| clock | {1 / (2 * size_detff.PHASE) / 1e6:.0f} MHz, a 50 ps ideal edge through an sg13g2_buf_1, first "
        f"edge rising at {FIRST_EDGE * 1e9:.0f} ns |",
        f"| data | a PWL source with {DATA_EDGE * 1e12:.0f} ps edges through an sg13g2_buf_1, changing in the middle "
        "of each phase |",
        "| load | five sg13g2_inv_1 on Q, each loaded with 25 fF |",
        f"| warm-up bits | {' '.join(map(str, size_detff.WARMUP_BITS))} |",
        f"| checked bits | {' '.join(map(str, SEQUENCE_BITS))} |",
        f"| transient | {(len(bits) * size_detff.PHASE + FIRST_EDGE + TAIL) * 1e9:.1f} ns, {size_detff.MAX_STEP} "
        "maximum step, one thread |",
        "",
        "Bit k is captured at edge k, and edge 0 rises. The checked bits give each edge kind at least two captures "
        "of Q rising, two of Q falling, and an unchanged value at both levels.",
        "",
    ]
    if pick:
        devices = size_detff.read_devices(root / f"{sizing_name(pick['sizing'])}_tt" / f"{CELL}.spice")
        lines += [
            "## Devices of the pick",
            "",
            cell_state(devices),
            "",
            "Every device is sg13_lv_nmos or sg13_lv_pmos with one finger in the schematic. The layout column notes "
            f"widths above the row's finger limit ({NMOS_FINGER_LIMIT:.2f} um NMOS, {PMOS_FINGER_LIMIT:.2f} um PMOS), "
            "which the layout program folds, and widths below its narrowest finger "
            f"({NARROWEST_FINGER:.2f} um, a diffusion contact and its enclosure), which it refuses.",
            "",
        ]
        lines += device_rows(devices)
        lines.append("")
        if clock_pin:
            lines += [
                "The clock pin charge per edge of the pick, divided by VDD, gives its effective CLK capacitance. "
                "It is taken with D low and a 50 ps ideal clock edge at the pin, as in doc/detff_sizing.md.",
                "",
                "| corner | rising edge (fF) | falling edge (fF) |",
                "|---|---|---|",
            ]
            for corner in size_detff.CORNERS:
                rise, fall = clock_pin[corner["name"]]
                lines.append(f"| {corner['name']} | {rise * 1e15:.2f} | {fall * 1e15:.2f} |")
            lines.append("")

    lines += [
        "## Where the paper's claims do not carry over to 1.2 V",
        "",
        "The paper's circuit was simulated in a 0.18 um process at 1.8 V. Its delay and power figures are context "
        "only and are not compared here.",
        "",
    ]
    lines += paper_notes(results, pick, clock_pin)
    lines += [
        "",
        "## Captures by device",
        "",
    ]
    lines += count_rows(results, "MP3 w (um)", lambda s: f"{s['mp3']:.2f}")
    lines.append("")
    lines += count_rows(results, "MP4 w/l (um)", lambda s: f"{s['mp4'][0]:.2f}/{s['mp4'][1]:.2f}")
    lines.append("")
    lines += count_rows(results, "MN3 w (um)", lambda s: f"{s['mn3']:.2f}")
    lines.append("")
    lines += count_rows(results, "I5 n/p (um)", lambda s: f"{s['i5'][0]:.2f}/{s['i5'][1]:.2f}")
    lines += [
        "",
        "## Every sizing tried",
        "",
        "Widths and lengths are in um, and X and the read disturb are fractions of VDD. The margin is given on the "
        "ss row and only for sizings that capture on both edges at ss.",
        "",
    ]
    lines += sweep_rows(results)
    lines.append("")
    REPORT.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="detffp", help="run folder under build/sizing")
    parser.add_argument("--jobs", type=int, default=2, help=f"parallel ngspice runs, at most {MOST_JOBS}")
    args = parser.parse_args()
    started = monotonic()
    try:
        size_detff.require_ngspice()
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", args.run):
            raise SizingError(f"bad run name {args.run}")
        size_detff.check_jobs(args.jobs, MOST_JOBS)
        kit = size_detff.kit_paths()
        root = REPO / "build" / "sizing" / args.run
        root.mkdir(parents=True, exist_ok=True)
        print(f"run folder {root}", flush=True)

        # Sweep every sizing at every condition
        results = run_sweep(root, kit, args.jobs)
        choice = choose(results)

        # Measure the clock pin of the pick
        clock_pin = {}
        if choice["pick"]:
            for corner in size_detff.CORNERS:
                clock_pin[corner["name"]] = run_clock_pin(root, kit, choice["pick"]["sizing"], corner)
                rise, fall = clock_pin[corner["name"]]
                print(f"clock pin {corner['name']}: {rise * 1e15:.2f} fF rising, {fall * 1e15:.2f} fF falling",
                      flush=True)

        # Write the report
        command = f"python3 {SCRIPT} --jobs {args.jobs}" + (f" --run {args.run}" if args.run != "detffp" else "")
        minutes = (monotonic() - started) / 60
        write_report(root, command, results, choice, clock_pin, minutes, args.jobs)
        print(f"report written to {REPORT.relative_to(REPO)} after {minutes:.1f} minutes", flush=True)
    except SizingError as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        return 1

    if choice["pick"]:
        print(f"pick: {sizing_label(choice['pick']['sizing'])}", flush=True)
        return size_detff.verdict([])
    return size_detff.verdict(["no sizing captures on both edges at every condition"])


if __name__ == "__main__":
    sys.exit(main())
