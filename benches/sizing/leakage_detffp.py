#!/usr/bin/env python3
"""Leakage of dalyx_detffp_1 against settle time."""

import argparse
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path
from time import monotonic

sys.path.insert(0, str(Path(__file__).resolve().parent))

import size_detff
from size_detff import (CORNERS, SizingError, crossing, deck_control, deck_header, kit_paths, pwl, run_deck,
                        value_at, verdict)

REPO = size_detff.REPO
CELL = "dalyx_detffp_1"
NETLIST = REPO / "cells" / f"{CELL}.spice"
REFERENCE = "sg13g2_dfrbp_1"
REPORT = REPO / "doc" / "detffp_leakage.md"
SCRIPT = "benches/sizing/leakage_detffp.py"
RUN_FOLDER = REPO / "build" / "sizing" / "detffp_leakage"
MOST_JOBS = 4

SETTLE_TIMES = [100e-9, 1e-6, 10e-6]
SETTLE_LIMIT = 0.10
# signoff compares leakage within this factor.
AGREEMENT = 1.35
RAIL_TOLERANCE = 0.10

FIRST_EDGE = 2e-9
PHASE = size_detff.PHASE
RAMP = 50e-12
PATHS = ("capture", "hold")
# The state of the design review's finding 10, CLK low and D and Q high.
FINDING = (0, 1, 1)

# ngspice has one maximum step per run, so corners of a dummy PWL source every EDGE_STEP hold the step down
# around each input change, and the step may grow to LONG_STEP after the last one.
EDGE_STEP = 5e-12
EDGE_BEFORE = 100e-12
EDGE_AFTER = 1e-9
# X moves the current exponentially, so a coarser step after the edges shifts the 100 ns figure.
LONG_STEP = 1e-9
TAIL = 10e-9
# The trapezoidal method rings in the supply current of this bench, so gear is used.
TRANSIENT_OPTIONS = ".option method=gear reltol=1e-5"
OPERATING_POINT_STOP = 50e-12

CELL_VECTORS = ["i(vcell)", "v(clk)", "v(d)", "v(q)", "v(xcell.x)",
                "v(xcell.n1)", "v(xcell.n2)", "v(xcell.n3)", "v(xcell.n4)"]
REFERENCE_VECTORS = ["i(vcell)", "v(clk)", "v(d)", "v(q)"]
NODESET_NODES = ["xcell.n1", "xcell.n2", "xcell.n3", "xcell.n4", "xcell.x"]


# Cases

def cell_cases():
    return [{"cell": CELL, "clk": clk, "d": d, "q": q, "path": path}
            for clk in (0, 1) for q in (0, 1) for d in (q, 1 - q) for path in PATHS]


def reference_cases():
    return [{"cell": REFERENCE, "clk": clk, "d": q, "q": q, "path": "capture"} for clk in (0, 1) for q in (0, 1)]


def case_name(case):
    prefix = "detffp" if case["cell"] == CELL else "dfrbp"
    return f"{prefix}_clk{case['clk']}_d{case['d']}_q{case['q']}_{case['path']}"


def level(bit):
    return "high" if bit else "low"


def state_label(case):
    return f"CLK {level(case['clk'])}, D {level(case['d'])}, Q {level(case['q'])}"


def path_label(case):
    edge = "rising" if case["clk"] else "falling"
    q = case["q"]
    if case["cell"] == REFERENCE:
        text = f"rising edge captures {q}" + (", then CLK falls" if case["clk"] == 0 else "")
    elif case["path"] == "capture":
        text = f"{edge} edge captures {q} with Q at {1 - q} before it"
    else:
        text = f"Q already {q} before the {edge} edge"
    if case["d"] != q:
        text += f", then D {'rises' if case['d'] else 'falls'}"
    return text


def edge_bits(case):
    """D at each clock edge and the CLK level before the first, so that the last edge leaves the case's state."""
    q = case["q"]
    if case["cell"] == REFERENCE:
        # Only rising edges capture, and they are the even ones.
        bits = [1 - q, 1 - q, q, q] if case["clk"] == 0 else [1 - q, 1 - q, q]
        return 0, bits
    before = 1 - q if case["path"] == "capture" else q
    return case["clk"], [1 - before, before, before, q]


# Decks

def stimulus(vdd, start_level, bits, final_d):
    """Clock edges every PHASE from FIRST_EDGE, D changes half a phase before each edge and to final_d after the last."""
    clock, data, changes = [(0.0, start_level * vdd)], [(0.0, bits[0] * vdd)], []
    clock_level = start_level
    for index, bit in enumerate(bits):
        edge = FIRST_EDGE + index * PHASE
        if index and bit != bits[index - 1]:
            change = edge - PHASE / 2
            data += [(change - RAMP / 2, bits[index - 1] * vdd), (change + RAMP / 2, bit * vdd)]
            changes.append(change)
        clock += [(edge - RAMP / 2, clock_level * vdd), (edge + RAMP / 2, (1 - clock_level) * vdd)]
        clock_level = 1 - clock_level
        changes.append(edge)
    last_edge = FIRST_EDGE + (len(bits) - 1) * PHASE
    if final_d != bits[-1]:
        change = last_edge + PHASE / 2
        data += [(change - RAMP / 2, bits[-1] * vdd), (change + RAMP / 2, final_d * vdd)]
        changes.append(change)
    return clock, data, changes, last_edge


def step_points(changes, settled):
    """Corners every EDGE_STEP around each change and one at each settle time."""
    grid = set()
    for change in changes:
        first = math.floor((change - EDGE_BEFORE) / EDGE_STEP)
        last = math.ceil((change + EDGE_AFTER) / EDGE_STEP)
        grid.update(range(max(first, 1), last + 1))
    times = [k * EDGE_STEP for k in sorted(grid)] + list(settled)
    return [(0.0, 0.0)] + [(when, 0.0) for when in sorted(times)]


def cell_instance(case):
    if case["cell"] == REFERENCE:
        return f"XCELL q q_n clk d vcell vcell 0 {REFERENCE}"
    return f"XCELL q clk d vcell 0 {CELL}"


def leakage_control(stop, vectors, data_file):
    """deck_control with the run's own transient line."""
    lines = deck_control(stop, vectors, data_file).split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    if len(found) != 1:
        raise SizingError("deck_control gave no single tran line to replace")
    lines[found[0]] = f"tran {LONG_STEP:.4g} {stop:.6g} 0 {LONG_STEP:.4g}"
    return "\n".join(lines)


def case_timing(case, vdd):
    """Stimulus of a case, with its settle times and the edges that the checks look at."""
    start_level, bits = edge_bits(case)
    clock, data, changes, last_edge = stimulus(vdd, start_level, bits, case["d"])
    last_change = max(changes) + RAMP / 2
    # The kit's flip-flop captures on rising edges only, and those are the even ones.
    capture = len(bits) - 1 if case["cell"] == CELL else (len(bits) - 1) // 2 * 2
    return {"clock": clock, "data": data, "changes": changes, "last_change": last_change,
            "settled": [last_change + wait for wait in SETTLE_TIMES], "start_level": start_level,
            "capture_edge": FIRST_EDGE + capture * PHASE, "previous_edge": last_edge - PHASE}


def transient_deck(case, corner, kit, netlist, name):
    vdd = corner["vdd"]
    timing = case_timing(case, vdd)
    stop = timing["settled"][-1] + TAIL
    vectors = CELL_VECTORS if case["cell"] == CELL else REFERENCE_VECTORS
    lines = [deck_header(f"{case['cell']} leakage, {state_label(case)}, {case['path']}, {corner['name']}",
                         corner, kit, netlist)]
    lines.append(TRANSIENT_OPTIONS)
    lines.append("")
    lines.append("* Feed the cell from its own supply")
    lines.append(f"VCELL vcell 0 {vdd}")
    lines.append(f"VCLOCK clk 0 {pwl(timing['clock'])}")
    lines.append(f"VDATA d 0 {pwl(timing['data'])}")
    lines.append(cell_instance(case))
    lines.append("")
    lines.append("* Hold the step down during the edges")
    lines.append(f"VSTEP step 0 {pwl(step_points(timing['changes'], timing['settled']))}")
    lines.append("RSTEP step 0 1k")
    lines.append("")
    text = "\n".join(lines) + leakage_control(stop, vectors, f"{name}.txt")
    return text, stop, timing


def operating_point_deck(case, corner, kit, netlist, nodes, name):
    """Constant pins and .nodeset from the transient, so the first sample of a short transient is the operating point."""
    vdd = corner["vdd"]
    lines = [deck_header(f"{CELL} operating point, {state_label(case)}, {case['path']}, {corner['name']}",
                         corner, kit, netlist)]
    lines.append(f"VCELL vcell 0 {vdd}")
    lines.append(f"VCLOCK clk 0 {case['clk'] * vdd}")
    lines.append(f"VDATA d 0 {case['d'] * vdd}")
    lines.append(cell_instance(case))
    lines.append(".nodeset " + " ".join(f"v({node})={nodes[node]:.6g}" for node in NODESET_NODES))
    lines.append("")
    return "\n".join(lines) + deck_control(OPERATING_POINT_STOP, CELL_VECTORS, f"{name}.txt")


# Measurements

def require(waves, vectors, source):
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise SizingError(f"no {', '.join(missing)} in {source}")


def check_state(waves, case, vdd, timing, source):
    """Q on the case's rail at every settle time, changed at the capturing edge, or steady through the last edge."""
    time, q = waves["time"], waves["v(q)"]
    half, rail = vdd / 2, case["q"] * vdd
    for when in timing["settled"]:
        volts = value_at(time, q, when)
        if abs(volts - rail) > RAIL_TOLERANCE * vdd:
            raise SizingError(f"Q is {volts:.3f} V at {when:.4g} s in {source}, the state was not reached")
    edge = timing["capture_edge"] - RAMP
    if case["path"] == "capture":
        if crossing(time, q, half, 1 if case["q"] else -1, edge, edge + PHASE) is None:
            raise SizingError(f"Q did not change at the capturing edge in {source}")
        return
    volts = value_at(time, q, edge)
    if abs(volts - rail) > RAIL_TOLERANCE * vdd:
        raise SizingError(f"Q is {volts:.3f} V just before the last edge in {source}, not on the hold path")
    for sign in (1, -1):
        if crossing(time, q, half, sign, edge, timing["settled"][-1]) is not None:
            raise SizingError(f"Q crossed mid-rail after the last edge in {source}")


def q_dip(waves, case, vdd, timing):
    """Largest distance of Q from the value it holds through the edge before the last, and the kind of the edge before it.

    On the hold path the window runs on to the end of the run, and on the capture path it stops at the last edge.
    """
    start = timing["previous_edge"] - PHASE / 2
    if case["path"] == "hold":
        rail, stop = case["q"] * vdd, timing["settled"][-1]
    else:
        rail, stop = (1 - case["q"]) * vdd, timing["capture_edge"] - RAMP
    samples = [(abs(volts - rail), when) for when, volts in zip(waves["time"], waves["v(q)"]) if start <= when <= stop]
    if not samples:
        raise SizingError("no sample of Q in the window of the edge before the last")
    dip, when = max(samples)
    index = math.floor((when - FIRST_EDGE + RAMP) / PHASE)
    before = timing["start_level"] if index % 2 == 0 else 1 - timing["start_level"]
    return dip, "rising" if before == 0 else "falling"


def case_figures(waves, case, vdd, timing, source):
    """Cell current and X at each settle time, with the nodes for a later operating point."""
    vectors = CELL_VECTORS if case["cell"] == CELL else REFERENCE_VECTORS
    require(waves, ["time"] + vectors, source)
    check_state(waves, case, vdd, timing, source)
    time = waves["time"]
    dip, dip_edge = q_dip(waves, case, vdd, timing)
    figures = {"current": [], "x": [], "nodes": [], "dip": dip, "dip_edge": dip_edge}
    for when in timing["settled"]:
        # The cell draws current out of VCELL, which ngspice counts as negative.
        current = -value_at(time, waves["i(vcell)"], when)
        if not math.isfinite(current):
            raise SizingError(f"unreadable cell current at {when:.4g} s in {source}")
        figures["current"].append(current)
        if case["cell"] == CELL:
            figures["x"].append(value_at(time, waves["v(xcell.x)"], when))
            figures["nodes"].append({node: value_at(time, waves[f"v({node})"], when) for node in NODESET_NODES})
    return figures


def relative_change(current, later):
    if not (isinstance(current, (int, float)) and isinstance(later, (int, float))):
        raise SizingError(f"unreadable current {current!r} or {later!r}")
    if not (math.isfinite(current) and math.isfinite(later)):
        raise SizingError(f"unreadable current {current!r} or {later!r}")
    if later == 0:
        return 0.0 if current == 0 else math.inf
    return abs(current - later) / abs(later)


def settle_index(currents, limit=SETTLE_LIMIT):
    """Least index from which every step to the next longer time changes the current by less than limit."""
    index = len(currents) - 1
    while index > 0 and relative_change(currents[index - 1], currents[index]) < limit:
        index -= 1
    return index


def settle_time(cases, times=SETTLE_TIMES, limit=SETTLE_LIMIT):
    """The stated settle time over all cases, and the cases that have not settled by the longest time."""
    if not cases:
        raise SizingError("no leakage figures to judge")
    stated, unsettled = 0, []
    for name, currents in cases.items():
        if currents is None or len(currents) != len(times):
            raise SizingError(f"{name} has no current at each of the {len(times)} settle times")
        index = settle_index(currents, limit)
        stated = max(stated, index)
        if relative_change(currents[-2], currents[-1]) >= limit:
            unsettled.append(name)
    return times[stated], unsettled


def agreement(transient, operating_point):
    """Ratio of the larger current to the smaller, or None when either is not positive."""
    if transient <= 0 or operating_point <= 0:
        return None
    return max(transient, operating_point) / min(transient, operating_point)


def operating_point_figures(waves, source):
    require(waves, ["time"] + CELL_VECTORS, source)
    currents = [-value for value in waves["i(vcell)"]]
    first = currents[0]
    if not math.isfinite(first):
        raise SizingError(f"unreadable cell current in {source}")

    # The pins are constant, so a drift shows that the first sample was no DC solution.
    if any(abs(value - first) > 0.01 * abs(first) + 1e-15 for value in currents):
        raise SizingError(f"the cell current drifts over the constant run in {source}")
    return {"current": first, "x": waves["v(xcell.x)"][0], "q": waves["v(q)"][0]}


# Runs

def prepare(root, name, kit):
    run_dir = root / name
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit["spiceinit"], run_dir / ".spiceinit")
    return run_dir


def run_case(root, kit, netlist, case, corner):
    name = f"{case_name(case)}_{corner['name']}"
    run_dir = prepare(root, name, kit)
    text, stop, timing = transient_deck(case, corner, kit, netlist, "leakage")
    waves = run_deck(run_dir, "leakage", text, stop, kit)
    figures = case_figures(waves, case, corner["vdd"], timing, run_dir / "leakage.txt")
    figures["folder"] = name
    return figures


def run_operating_point(root, kit, netlist, case, corner, nodes):
    name = f"{case_name(case)}_{corner['name']}_operating_point"
    run_dir = prepare(root, name, kit)
    text = operating_point_deck(case, corner, kit, netlist, nodes, "operating_point")
    waves = run_deck(run_dir, "operating_point", text, OPERATING_POINT_STOP, kit)
    figures = operating_point_figures(waves, run_dir / "operating_point.txt")
    figures["folder"] = name
    return figures


def amps(value):
    magnitude = abs(value)
    if magnitude >= 1e-6:
        return f"{value * 1e6:.3g} uA"
    if magnitude >= 1e-9:
        return f"{value * 1e9:.3g} nA"
    return f"{value * 1e12:.3g} pA"


def millivolts(value):
    return f"{value * 1e3:.1f}"


def run_all(root, kit, netlist, cases, jobs):
    work = [(case, corner) for case in cases for corner in CORNERS]
    results = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(run_case, root, kit, netlist, case, corner): (case, corner) for case, corner in work}
        for count, future in enumerate(as_completed(futures), start=1):
            case, corner = futures[future]
            figures = future.result()
            results[(case_name(case), corner["name"])] = figures
            currents = ", ".join(amps(value) for value in figures["current"])
            print(f"[{count}/{len(work)}] {case['cell']} {state_label(case)}, {case['path']}, {corner['name']}: "
                  f"{currents}", flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def run_second(root, kit, netlist, cases, results, stated, jobs):
    index = SETTLE_TIMES.index(stated)
    work = [(case, corner) for case in cases for corner in CORNERS]
    second = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_operating_point, root, kit, netlist, case, corner,
                               results[(case_name(case), corner["name"])]["nodes"][index]): (case, corner)
                   for case, corner in work}
        for future in as_completed(futures):
            case, corner = futures[future]
            second[(case_name(case), corner["name"])] = future.result()
    return second


# Report

def device_sizes(netlist):
    devices = {device["name"]: device for device in size_detff.read_devices(netlist)}
    for name in ("XMN3", "XMP3", "XMP4", "XI5N", "XI5P"):
        if name not in devices:
            raise SizingError(f"no {name} in {netlist}")
    size = {name: f"{device['w']:.2f}/{device['l']:.2f}" for name, device in devices.items()}
    return (f"MN3 {size['XMN3']}, MP3 {size['XMP3']}, MP4 {size['XMP4']}, "
            f"I5 {size['XI5N']} NMOS and {size['XI5P']} PMOS (w/l in um)")


def settle_words(when):
    return f"{when * 1e9:.0f} ns" if when < 1e-6 else f"{when * 1e6:.0f} us"


def settled_from(currents):
    index = settle_index(currents)
    if index == len(SETTLE_TIMES) - 1:
        return f"not by {settle_words(SETTLE_TIMES[-1])}"
    return settle_words(SETTLE_TIMES[index])


def case_row(case, corner):
    return f"{corner} | {state_label(case)} | {path_label(case)}"


def settle_section(context):
    stated, unsettled, results = context["stated"], context["unsettled"], context["results"]
    shorter = " nor ".join(settle_words(t) for t in SETTLE_TIMES[:-1])
    rule = (f"The rule is applied to every state and path at both corners. A time counts only when the current "
            f"changes by less than {SETTLE_LIMIT:.0%} from it to the next longer time and on from there, each change "
            "taken against the longer time's current.")
    lines = ["## Stated settle time", ""]
    if not unsettled:
        lines.append(f"Use a settle time of {settle_words(stated)}. It is the least of the times from which every "
                     f"state's current changes by less than {SETTLE_LIMIT:.0%} to each next longer time, at both "
                     "corners.")
        return lines + ["", rule, ""]
    lines += [
        f"Use a settle time of {settle_words(stated)}. Neither {shorter} has every state's current within "
        f"{SETTLE_LIMIT:.0%} of its value at the next longer time, so the longest time is stated. The states below "
        f"have not settled by {settle_words(stated)} either, as their current still changes by {SETTLE_LIMIT:.0%} or "
        f"more from {settle_words(SETTLE_TIMES[-2])} to {settle_words(SETTLE_TIMES[-1])}.",
        "",
        f"| corner | state | path | I at {settle_words(SETTLE_TIMES[-2])} | I at {settle_words(SETTLE_TIMES[-1])} "
        f"| change against {settle_words(SETTLE_TIMES[-1])} |",
        "|---|---|---|---|---|---|",
    ]
    for case, corner in unsettled:
        currents = results[(case_name(case), corner)]["current"]
        change = relative_change(currents[-2], currents[-1])
        lines.append(f"| {case_row(case, corner)} | {amps(currents[-2])} | {amps(currents[-1])} | {change:.0%} |")
    return lines + ["", rule, ""]


def second_section(context):
    stated, results, comparisons = context["stated"], context["results"], context["comparisons"]
    index = SETTLE_TIMES.index(stated)
    lines = [
        "## Second simulation",
        "",
        f"For the state of the design review's finding 10 and for every state that has not settled, the transient's "
        f"current at {settle_words(stated)} is compared with an operating point of the cell. That deck holds CLK and "
        "D at the state's levels and sets N1, N2, N3, N4 and X by .nodeset to the transient's values at that time. "
        "ngspice solves the DC operating point from there and holds it over a 50 ps transient of constant sources, "
        f"whose first sample is read. The two must agree within a factor of {AGREEMENT}, signoff's leakage tolerance.",
        "",
        f"| corner | state | path | transient at {settle_words(stated)} | X (mV) | operating point | X (mV) | ratio "
        "| agree | runs |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    disagree, approaching = 0, 0
    for case, corner, point in comparisons:
        figures = results[(case_name(case), corner)]
        ratio = agreement(figures["current"][index], point["current"])
        ok = ratio is not None and ratio <= AGREEMENT
        if not ok:
            disagree += 1
            # Check that X still moves towards the operating point's X
            before, after = figures["x"][-2], figures["x"][-1]
            if abs(after - point["x"]) < abs(before - point["x"]) and (after - point["x"]) * (before - point["x"]) > 0:
                approaching += 1
        lines.append(f"| {case_row(case, corner)} | {amps(figures['current'][index])} | "
                     f"{millivolts(figures['x'][index])} | {amps(point['current'])} | {millivolts(point['x'])} | "
                     f"{'n/a' if ratio is None else f'{ratio:.2f}'} | {'yes' if ok else 'NO'} | "
                     f"{figures['folder']}, {point['folder']} |")
    lines.append("")
    if disagree:
        lines.append(f"The two simulations disagree in {disagree} of {len(comparisons)} comparisons, by more than a "
                     f"factor of {AGREEMENT}. A leakage figure taken from the transient at {settle_words(stated)} "
                     "would fail signoff's comparison in those states, and the script exits with 1.")
        if approaching == disagree:
            lines.append("")
            lines.append(f"In each of them X is still moving towards the operating point's X between "
                         f"{settle_words(SETTLE_TIMES[-2])} and {settle_words(SETTLE_TIMES[-1])} and has not reached "
                         "it, from above on some paths and from below on others.")
    else:
        lines.append(f"The two simulations agree within a factor of {AGREEMENT} in every comparison.")
    return lines + [""]


def state_section(context):
    cases, results = context["cases"], context["results"]
    times = " | ".join(f"I at {settle_words(t)}" for t in SETTLE_TIMES)
    x_times = " | ".join(f"X at {settle_words(t)} (mV)" for t in SETTLE_TIMES)
    lines = [
        "## Leakage by state",
        "",
        "Each row is one transient from ideal sources at the pins, with Q unloaded. The current is the one drawn "
        "from the cell's own VDD source, and a negative figure flows back into it. Times count from the end of the "
        "last input change. A row has settled from the least time after which its current changes by less than "
        f"{SETTLE_LIMIT:.0%} to each next longer time.",
        "",
        "The Q dip is the largest distance of Q from the value it holds through the edge before the last, counted "
        "from half a phase before that edge. On the hold path it runs on to the end of the run, and on the capture "
        "path it stops at the last edge. It shows how far a clock edge that should leave Q alone disturbs it.",
        "",
    ]
    for corner in CORNERS:
        rows = [(case, results[(case_name(case), corner["name"])]) for case in cases]
        deepest = max(rows, key=lambda row: row[1]["dip"])
        lines += [
            f"### {corner['name']} ({corner['models']}, {corner['vdd']:.2f} V, {corner['temp']} C)",
            "",
            f"| state | path | {times} | settled from | {x_times} | Q dip (V) | run |",
            "|---|---|" + "---|" * (2 * len(SETTLE_TIMES) + 1) + "---|---|",
        ]
        for case, figures in rows:
            lines.append(f"| {state_label(case)} | {path_label(case)} | "
                         + " | ".join(amps(value) for value in figures["current"])
                         + f" | {settled_from(figures['current'])} | "
                         + " | ".join(millivolts(value) for value in figures["x"])
                         + f" | {figures['dip']:.2f} | {figures['folder']} |")
        lines += [
            "",
            f"The deepest Q dip at {corner['name']} is {deepest[1]['dip']:.2f} V of {corner['vdd']:.2f} V, after a "
            f"{deepest[1]['dip_edge']} CLK edge, in {deepest[1]['folder']}.",
            "",
        ]
    return lines


def reference_section(context):
    reference = context["reference"]
    times = " | ".join(f"I at {settle_words(t)}" for t in SETTLE_TIMES)
    lines = [
        f"## {REFERENCE} for comparison",
        "",
        f"The kit's {REFERENCE} is run on the same bench with RESET_B tied to its VDD, in the four states of CLK and "
        "Q with D equal to Q. Its rising edge captures the value.",
        "",
        f"| corner | state | path | {times} | settled from | run |",
        "|---|---|---|" + "---|" * len(SETTLE_TIMES) + "---|---|",
    ]
    for corner in CORNERS:
        for case in reference_cases():
            figures = reference[(case_name(case), corner["name"])]
            lines.append(f"| {case_row(case, corner['name'])} | "
                         + " | ".join(amps(value) for value in figures["current"])
                         + f" | {settled_from(figures['current'])} | {figures['folder']} |")
    return lines + [""]


def bench_section():
    lines = [
        "## Bench",
        "",
        "| corner | models | VDD (V) | temperature (C) |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner['name']} | {corner['models']} | {corner['vdd']:.2f} | {corner['temp']} |")
    lines += [
        "",
        "| bench item | setting |",
        "|---|---|",
        f"| sources | ideal PWL sources straight at CLK and D with {RAMP * 1e12:.0f} ps ramps, and a VDD source of "
        "the cell's own |",
        "| load | none on Q |",
        f"| edges | four CLK edges {PHASE * 1e9:.0f} ns apart from {FIRST_EDGE * 1e9:.0f} ns, with D set half a "
        "phase before each. D moves half a phase after the last edge when the state has D unlike Q. |",
        "| capture path | the edge before the last leaves Q at the other value, so the last edge changes Q |",
        "| hold path | Q already has the state's value before the last edge |",
        f"| step | at most {EDGE_STEP * 1e12:.0f} ps from {EDGE_BEFORE * 1e12:.0f} ps before to "
        f"{EDGE_AFTER * 1e9:.0f} ns after each input change and at most {LONG_STEP * 1e9:.0f} ns elsewhere, with a "
        "time point at each settle time |",
        "| integration | gear, reltol 1e-5, one thread per run |",
        "",
        "A case fails when Q is not within 10% of VDD of the state's rail at every settle time. On the capture path "
        "Q must cross mid-rail after the capturing edge. On the hold path Q must be within 10% of its rail just before "
        "the last edge and must not cross mid-rail after it.",
        "",
    ]
    return lines


def write_report(context):
    lines = [
        f"# Leakage of {CELL} against settle time",
        "",
        f"This file is generated by {SCRIPT}. Run `{context['command']}` from the repository root to make it "
        f"again. Its decks, logs and waveforms are written to one folder per case under "
        f"{RUN_FOLDER.relative_to(REPO)}/, and every figure below comes from that run. The run took "
        f"{context['minutes']:.1f} minutes with --jobs {context['jobs']}. It simulated a copy of "
        f"cells/{CELL}.spice taken at its start ({RUN_FOLDER.relative_to(REPO)}/{CELL}.spice) with "
        f"{context['sizes']}, on schematics without parasitics.",
        "",
        "## The design",
        "",
        f"{CELL} is the single-clock DET flip-flop of Dual Edge-Triggered D-Type Flip-Flop with Low Power "
        "Consumption (section 3), where MN3 passes the lower latch node N3 to X while CLK is high, MP3 passes the "
        "upper latch node N1 to X while CLK is low, and I5 drives Q from X. MP4 pulls X to VDD while Q is low. "
        "MN4 and MN5 pull X low while both latches hold 1, and MP5 and MP6 pull it high while both hold 0. When "
        "D has changed since the closed latch took it, the stacks are off, and X keeps the level that the stack "
        "left there, held by the open pass device.",
        "",
        *size_detff.PIN_TABLE,
        "",
    ]
    lines += settle_section(context)
    lines += second_section(context)
    lines += state_section(context)
    lines += reference_section(context)
    lines += bench_section()
    REPORT.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help=f"parallel ngspice runs, at most {MOST_JOBS}")
    args = parser.parse_args()
    started = monotonic()
    try:
        size_detff.require_ngspice()
        size_detff.check_jobs(args.jobs, MOST_JOBS)
        kit = kit_paths()
        if not NETLIST.is_file():
            raise SizingError(f"missing netlist {NETLIST}")
        RUN_FOLDER.mkdir(parents=True, exist_ok=True)
        print(f"run folder {RUN_FOLDER}", flush=True)

        # Freeze the netlist for this run
        netlist = RUN_FOLDER / f"{CELL}.spice"
        shutil.copy(NETLIST, netlist)
        sizes = device_sizes(netlist)
        print(f"{CELL}: {sizes}", flush=True)

        # Simulate every state and path
        cases = cell_cases()
        results = run_all(RUN_FOLDER, kit, netlist, cases, args.jobs)

        # State the settle time
        currents = {(case_name(case), corner["name"]): results[(case_name(case), corner["name"])]["current"]
                    for case in cases for corner in CORNERS}
        stated, unsettled_keys = settle_time(currents)
        by_name = {case_name(case): case for case in cases}
        unsettled = [(by_name[name], corner) for name, corner in unsettled_keys]
        print(f"stated settle time {settle_words(stated)}", flush=True)
        for case, corner in unsettled:
            print(f"not settled by {settle_words(SETTLE_TIMES[-1])}: {state_label(case)}, {case['path']}, {corner}",
                  flush=True)

        # Run the second simulation
        second_names = [case_name(case) for case in cases if (case["clk"], case["d"], case["q"]) == FINDING]
        second_names += [name for name, _ in unsettled_keys if name not in second_names]
        second_cases = [by_name[name] for name in dict.fromkeys(second_names)]
        second = run_second(RUN_FOLDER, kit, netlist, second_cases, results, stated, args.jobs)
        index = SETTLE_TIMES.index(stated)
        failures, comparisons = [], []
        for case in second_cases:
            for corner in CORNERS:
                key = (case_name(case), corner["name"])
                transient, point = results[key]["current"][index], second[key]["current"]
                comparisons.append((case, corner["name"], second[key]))
                ratio = agreement(transient, point)
                words = "n/a" if ratio is None else f"{ratio:.2f}"
                print(f"second simulation {state_label(case)}, {case['path']}, {corner['name']}: transient "
                      f"{amps(transient)}, operating point {amps(point)}, ratio {words}", flush=True)
                if ratio is None or ratio > AGREEMENT:
                    failures.append(f"{state_label(case)}, {case['path']}, {corner['name']}: transient "
                                    f"{amps(transient)} and operating point {amps(point)} differ by more than "
                                    f"a factor of {AGREEMENT}")

        # Run the kit's flip-flop for comparison
        reference = run_all(RUN_FOLDER, kit, netlist, reference_cases(), args.jobs)

        # Write the report
        minutes = (monotonic() - started) / 60
        write_report({
            "command": f"python3 {SCRIPT} --jobs {args.jobs}", "jobs": args.jobs, "minutes": minutes,
            "sizes": sizes, "cases": cases, "results": results, "stated": stated, "unsettled": unsettled,
            "comparisons": comparisons, "reference": reference,
        })
        print(f"report written to {REPORT.relative_to(REPO)} after {minutes:.1f} minutes", flush=True)
    except SizingError as error:
        print(f"leakage run failed: {error}", file=sys.stderr)
        return 1
    return verdict(failures)


if __name__ == "__main__":
    sys.exit(main())
