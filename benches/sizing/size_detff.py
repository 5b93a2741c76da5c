#!/usr/bin/env python3
"""Sizing runs of dalyx_detff_1 and dalyx_clkinv_1."""

import argparse
import bisect
import os
import random
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CELLS = REPO / "cells"
FLOP = CELLS / "dalyx_detff_1.spice"
INVERTER = CELLS / "dalyx_clkinv_1.spice"
REPORT = REPO / "doc" / "detff_sizing.md"
COMMAND = "python3 benches/sizing/size_detff.py"

CORNERS = [
    {"name": "tt", "models": "mos_tt", "vdd": 1.20, "temp": 25},
    {"name": "ss", "models": "mos_ss", "vdd": 1.08, "temp": 125},
]

# Clock slews are 20% to 80% times of a straight ramp, as in the Liberty files.
MAX_CLOCK_SLEW = 0.5e-9
WRITE_SLEWS = [0.05e-9, 0.25e-9, 0.5e-9, 1.0e-9]
PHASE = 2.0e-9
BISECTION_STEPS = 8
INVERTER_LOADS = [2e-15, 5e-15, 10e-15, 20e-15]
PATTERN_SEED = 20240611
PATTERN_BITS = 24
WARMUP_BITS = [0, 0, 1, 1, 0, 0, 1, 1]
MAX_STEP = "5p"
DISTURB_LIMIT = 0.1


PIN_TABLE = [
    "| pin | direction | function |",
    "|---|---|---|",
    "| D | input | data, sampled on both CLK edges |",
    "| CLK | input | clock, both edges active |",
    "| Q | output | D as captured at the last CLK edge |",
    "| VDD, VSS | supply | 1.2 V core supply |",
]


class SizingError(Exception):
    pass


# Simulation set-up

def require_ngspice():
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")


def check_jobs(jobs, most):
    if not 1 <= jobs <= most:
        raise SizingError(f"--jobs {jobs} is outside 1 to {most}")


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    paths = {
        "spiceinit": kit / "libs.tech/ngspice/.spiceinit",
        "models": kit / "libs.tech/ngspice/models/cornerMOSlv.lib",
        "stdcell": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    }
    for name, path in paths.items():
        if not path.is_file():
            raise SizingError(f"missing kit file for {name}: {path}")
    paths["root"] = Path(root)
    return paths


def deck_header(title, corner, kit, flop=FLOP):
    return "\n".join([
        f"* {title}",
        f".lib {kit['models']} {corner['models']}",
        f".include {flop}",
        f".include {INVERTER}",
        f".include {kit['stdcell']}",
        f".temp {corner['temp']}",
        f"VDD vdd 0 {corner['vdd']}",
        "",
    ])


def deck_control(stop, vectors, data_file):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.4g} 0 {MAX_STEP}",
        f"wrdata {data_file} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def run_deck(run_dir, name, text, stop, kit):
    """Run one deck and return its waveforms as a dict of lists."""
    deck = run_dir / f"{name}.cir"
    data = run_dir / f"{name}.txt"
    log = run_dir / f"{name}.log"
    deck.write_text(text)
    if data.exists():
        data.unlink()
    env = dict(os.environ, PDK_ROOT=str(kit["root"]), PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                stdout=handle, stderr=subprocess.STDOUT)
    log_text = log.read_text(errors="replace")
    if result.returncode != 0:
        reasons = [line.strip() for line in log_text.splitlines() if line.lower().startswith("error")]
        reason = f" ({reasons[0]})" if reasons else ""
        raise SizingError(f"ngspice exited with {result.returncode} on {deck}{reason}, see {log}")
    for line in log_text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "aborted" in lower or "timestep too small" in lower:
            raise SizingError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    if not data.is_file():
        raise SizingError(f"ngspice wrote no data for {deck}, see {log}")
    return read_waveforms(data, stop)


def read_waveforms(path, stop):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise SizingError(f"unreadable header in the ngspice output {path}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise SizingError(f"unparsed line {number} in the ngspice output {path}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"unparsed line {number} in the ngspice output {path}") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 10 or time[-1] < 0.999 * stop:
        raise SizingError(f"the ngspice output {path} ends before {stop:.3g} s")
    return columns


# Waveform measurements

def crossing(time, values, level, direction, start, stop=None):
    """First time after start where values cross level in direction (+1 rise, -1 fall)."""
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if stop is not None and time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if direction > 0 and before < level <= after or direction < 0 and before > level >= after:
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    return None


def crossings(time, values, level, start, stop):
    count = 0
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        before, after = values[index - 1], values[index]
        if (before - level) * (after - level) < 0:
            count += 1
    return count


def value_at(time, values, when):
    index = bisect.bisect_left(time, when)
    if index == 0 or index >= len(time):
        raise SizingError(f"no sample at {when:.4g} s")
    fraction = (when - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def window(time, values, start, stop):
    return [v for t, v in zip(time, values) if start <= t <= stop]


def need(value, what):
    if value is None:
        raise SizingError(f"measurement not found: {what}")
    return value


def ramp_time(slew):
    return slew / 0.6


# Netlist reading

def read_devices(path):
    devices = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        if fields[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        params = dict(field.split("=", 1) for field in fields[6:])
        devices.append({
            "name": fields[0], "drain": fields[1], "gate": fields[2], "source": fields[3],
            "type": "NMOS" if fields[5].endswith("nmos") else "PMOS",
            "w": float(params["w"].rstrip("u")), "l": float(params["l"].rstrip("u")),
            "ng": int(params.get("ng", "1")),
        })
    if not devices:
        raise SizingError(f"no devices read from {path}")
    return devices


def check_layout_limits(devices, cell):
    problems = []
    for device in devices:
        finger = device["w"] / device["ng"]
        limit = 0.96 if device["type"] == "NMOS" else 1.24
        if finger < 0.30 - 1e-9 or finger > limit + 1e-9:
            problems.append(f"{cell} {device['name']} finger {finger:.3f} um")
        if abs(round(finger * 100) - finger * 100) > 1e-6:
            problems.append(f"{cell} {device['name']} finger {finger:.3f} um off the 10 nm grid")
        if device["l"] < 0.13 - 1e-9:
            problems.append(f"{cell} {device['name']} length {device['l']:.3f} um")
    return problems


def gate_columns(devices):
    """Columns when each NMOS finger may share with a PMOS finger on the same gate net."""
    nets = {}
    for device in devices:
        counts = nets.setdefault(device["gate"], {"NMOS": 0, "PMOS": 0})
        counts[device["type"]] += device["ng"]
    return sum(max(counts.values()) for counts in nets.values())


# Clock inverter delays

def inverter_deck(corner, kit, load):
    vdd = corner["vdd"]
    text = deck_header(f"dalyx_clkinv_1 against sg13g2_inv_1, {corner['name']}", corner, kit)
    text += "\n".join([
        f"VIN source 0 PULSE(0 {vdd} 0.5n 50p 50p 1.45n 3n)",
        "XDRIVE1 a1 source vdd 0 sg13g2_buf_1",
        "XDRIVE2 a2 source vdd 0 sg13g2_buf_1",
        "XDUT y1 a1 vdd 0 dalyx_clkinv_1",
        "XREF y2 a2 vdd 0 sg13g2_inv_1",
        f"CLOAD1 y1 0 {load:.4g}",
        f"CLOAD2 y2 0 {load:.4g}",
        "",
    ])
    text += deck_control(3.5e-9, ["v(a1)", "v(y1)", "v(a2)", "v(y2)"], f"inverter_{corner['name']}_{load * 1e15:.0f}f.txt")
    return text


def inverter_figures(waves, vdd, input_name, output_name, what):
    time = waves["time"]
    a, y = waves[input_name], waves[output_name]
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    a_rise = need(crossing(time, a, half, +1, 0.4e-9), f"{what} input rise")
    a_fall = need(crossing(time, a, half, -1, a_rise), f"{what} input fall")
    y_fall = need(crossing(time, y, half, -1, a_rise), f"{what} output fall")
    y_rise = need(crossing(time, y, half, +1, a_fall), f"{what} output rise")
    fall_start = need(crossing(time, y, high, -1, a_rise - 0.2e-9), f"{what} fall slew")
    fall_end = need(crossing(time, y, low, -1, fall_start), f"{what} fall slew")
    rise_start = need(crossing(time, y, low, +1, a_fall - 0.2e-9), f"{what} rise slew")
    rise_end = need(crossing(time, y, high, +1, rise_start), f"{what} rise slew")
    return {
        "fall": y_fall - a_rise, "rise": y_rise - a_fall,
        "fall_slew": fall_end - fall_start, "rise_slew": rise_end - rise_start,
    }


# Flip-flop pattern

def pattern_bits():
    generator = random.Random(PATTERN_SEED)
    return WARMUP_BITS + [generator.randint(0, 1) for _ in range(PATTERN_BITS)]


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


PATTERN_VECTORS = ["v(clk)", "v(d)", "v(q)", "v(xflop.n1)", "v(xflop.n2)", "v(xflop.n3)",
                   "v(xflop.n4)", "v(xflop.x)", "v(clk_ref)", "v(q_ref)"]


def pattern_deck(corner, kit, clock, name, flop=FLOP, vectors=PATTERN_VECTORS):
    """Clock edges every PHASE from 2 ns, D changes half a phase after each edge."""
    vdd = corner["vdd"]
    bits = pattern_bits()
    first_edge = 2e-9
    data_edge = 50e-12
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        change = first_edge + (index - 1) * PHASE + PHASE / 2
        points.append((change, bits[index - 1] * vdd))
        points.append((change + data_edge, bits[index] * vdd))
    stop = first_edge + len(bits) * PHASE
    lines = [deck_header(f"dalyx_detff_1 pattern, {corner['name']}, {clock} clock", corner, kit, flop)]
    lines.append(f"VDATA data_source 0 {pwl(points)}")
    lines.append("XDATA1 d data_source vdd 0 sg13g2_buf_1")
    lines.append("XDATA2 d_ref data_source vdd 0 sg13g2_buf_1")
    if clock == "buffered":
        # The clock starts low, so the first edge rises at first_edge.
        period = 2 * PHASE
        lines.append(f"VCLOCK clock_source 0 PULSE(0 {vdd} {first_edge - 25e-12:.6g} 50p 50p {PHASE - 50e-12:.6g} {period:.6g})")
        lines.append("XCLOCK clk clock_source vdd 0 sg13g2_buf_1")
    else:
        ramp = ramp_time(MAX_CLOCK_SLEW)
        clock_points = [(0.0, 0.0)]
        for edge in range(len(bits)):
            centre = first_edge + edge * PHASE
            level = vdd if edge % 2 == 0 else 0.0
            clock_points.append((centre - ramp / 2, vdd - level))
            clock_points.append((centre + ramp / 2, level))
        lines.append(f"VCLOCK clk 0 {pwl(clock_points)}")
    lines.append(f"VREFCLOCK ref_clock_source 0 PULSE(0 {vdd} {first_edge - 25e-12:.6g} 50p 50p {PHASE / 2 - 50e-12:.6g} {PHASE:.6g})")
    lines.append("XREFCLOCK clk_ref ref_clock_source vdd 0 sg13g2_buf_1")
    lines.append("XFLOP q clk d vdd 0 dalyx_detff_1")
    lines.append("XREF q_ref q_n_ref clk_ref d_ref vdd vdd 0 sg13g2_dfrbp_1")
    for copy in range(5):
        lines.append(f"XLOAD{copy} load{copy} q vdd 0 sg13g2_inv_1")
        lines.append(f"CLOAD{copy} load{copy} 0 25f")
        lines.append(f"XREFLOAD{copy} ref_load{copy} q_ref vdd 0 sg13g2_inv_1")
        lines.append(f"CREFLOAD{copy} ref_load{copy} 0 25f")
    lines.append("")
    text = "\n".join(lines)
    text += deck_control(stop, vectors, f"{name}.txt")
    return text, bits, first_edge, stop


def pattern_edges(waves, vdd, bits, first_edge):
    """Check Q at every clock edge and time CLK to Q where Q changes."""
    time = waves["time"]
    clk, q = waves["v(clk)"], waves["v(q)"]
    half = vdd / 2
    edges = []
    errors = []
    for index in range(len(bits)):
        nominal = first_edge + index * PHASE
        rising = index % 2 == 0
        edge = need(crossing(time, clk, half, +1 if rising else -1, nominal - PHASE / 2),
                    f"clock edge {index}")
        settle = nominal + PHASE / 2 - 20e-12
        q_value = value_at(time, q, settle)
        expected = bits[index] * vdd
        previous = bits[index - 1] if index else None
        count = crossings(time, q, half, nominal - PHASE / 2 + 60e-12, settle)
        record = {"index": index, "rising": rising, "bit": bits[index], "delay": None,
                  "edge": edge, "settle": settle}
        if abs(q_value - expected) > 0.1 * vdd:
            errors.append(f"edge {index} ({'rise' if rising else 'fall'}): Q {q_value:.3f} V, D was {bits[index]}")
        if index >= len(WARMUP_BITS):
            wanted = 0 if previous == bits[index] else 1
            if count != wanted:
                errors.append(f"edge {index}: Q crossed mid-rail {count} times, expected {wanted}")
            if previous != bits[index]:
                q_edge = need(crossing(time, q, half, +1 if bits[index] else -1, edge),
                              f"Q edge after clock edge {index}")
                record["delay"] = q_edge - edge
        edges.append(record)
    return edges, errors


def pattern_figures(waves, vdd, bits, first_edge):
    edges, errors = pattern_edges(waves, vdd, bits, first_edge)
    time = waves["time"]
    half = vdd / 2
    disturb = {"upper": {"change": 0.0, "same": 0.0, "added": None},
               "lower": {"change": 0.0, "same": 0.0, "added": None}}
    openings = []
    for record in edges[len(WARMUP_BITS):]:
        index, edge, settle = record["index"], record["edge"], record["settle"]
        # The latch that was sampling until this edge is the one selected to X now.
        latch = "upper" if not record["rising"] else "lower"
        nodes = ("v(xflop.n1)", "v(xflop.n2)") if latch == "upper" else ("v(xflop.n3)", "v(xflop.n4)")
        kind = "same" if bits[index - 1] == bits[index] else "change"
        for node in nodes:
            values = waves[node]
            rail = vdd if value_at(time, values, settle) > half else 0.0
            samples = window(time, values, edge - 0.2e-9, settle)
            excursion = max(abs(v - rail) for v in samples)
            disturb[latch][kind] = max(disturb[latch][kind], excursion)
        openings.append((latch, bits[index], kind, edge, nodes))

    # Subtract an edge with X already equal, so only the charge from X remains.
    step = 2e-12
    samples = int((PHASE / 2 + 0.2e-9 - 40e-12) / step)
    for latch in ("upper", "lower"):
        for bit in (0, 1):
            changes = [o for o in openings if o[0] == latch and o[1] == bit and o[2] == "change"]
            sames = [o for o in openings if o[0] == latch and o[1] == bit and o[2] == "same"]
            if not changes or not sames:
                raise SizingError(f"the pattern has no pair of {latch} latch openings at {bit} to compare")
            for _, _, _, changed_edge, nodes in changes:
                for _, _, _, same_edge, _ in sames:
                    for node in nodes:
                        values = waves[node]
                        difference = max(
                            abs(value_at(time, values, changed_edge - 0.2e-9 + k * step)
                                - value_at(time, values, same_edge - 0.2e-9 + k * step))
                            for k in range(samples))
                        added = disturb[latch]["added"] or 0.0
                        disturb[latch]["added"] = max(added, difference)
    return edges, disturb, errors


def reference_delays(waves, vdd, first_edge, count):
    time = waves["time"]
    clk, q = waves["v(clk_ref)"], waves["v(q_ref)"]
    half = vdd / 2
    delays = {"rise": [], "fall": []}
    for index in range(len(WARMUP_BITS), count):
        nominal = first_edge + index * PHASE
        edge = need(crossing(time, clk, half, +1, nominal - PHASE / 2), f"reference clock edge {index}")
        before = value_at(time, q, edge)
        after = value_at(time, q, nominal + PHASE / 2 - 20e-12)
        if (before > half) != (after > half):
            direction = +1 if after > half else -1
            q_edge = need(crossing(time, q, half, direction, edge), f"reference Q edge {index}")
            delays["rise" if direction > 0 else "fall"].append(q_edge - edge)
    return delays


# Clock pin capacitance

def clock_deck(corner, kit, name):
    vdd = corner["vdd"]
    lines = [deck_header(f"clock pin charge, {corner['name']}", corner, kit)]
    for label in ("flop", "ref"):
        lines.append(f"VCLOCK_{label} clk_{label} 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)")
    # The first clock period settles the latches from the operating point, so the second is measured.
    lines.append("VDATA d 0 0")
    lines.append("XFLOP q clk_flop d vdd 0 dalyx_detff_1")
    lines.append("XREF q_ref q_n_ref clk_ref d vdd vdd 0 sg13g2_dfrbp_1")
    lines.append("")
    text = "\n".join(lines)
    text += deck_control(9e-9, ["i(vclock_flop)", "i(vclock_ref)"], f"{name}.txt")
    return text


def edge_capacitance(waves, vdd, vector, start, stop):
    time, current = waves["time"], waves[vector]
    charge = 0.0
    for index in range(1, len(time)):
        if time[index - 1] >= start and time[index] <= stop:
            charge += 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1])
    return abs(charge) / vdd


def run_clock_pins(run_dir, kit, pool):
    jobs = {}
    for corner in CORNERS:
        name = f"clock_pin_{corner['name']}"
        jobs[corner["name"]] = pool.submit(run_deck, run_dir, name, clock_deck(corner, kit, name), 9e-9, kit)
    results = {}
    for corner in CORNERS:
        waves = jobs[corner["name"]].result()
        figures = {}
        for label in ("flop", "ref"):
            vector = f"i(vclock_{label})"
            if vector not in waves:
                raise SizingError(f"no {vector} in the clock pin run")
            figures[label] = (edge_capacitance(waves, corner["vdd"], vector, 4.9e-9, 6.9e-9),
                              edge_capacitance(waves, corner["vdd"], vector, 6.9e-9, 8.9e-9))
        results[corner["name"]] = figures
        print(f"clock pin {corner['name']}: dalyx_detff_1 {figures['flop'][0] * 1e15:.2f} fF rising, "
              f"sg13g2_dfrbp_1 {figures['ref'][0] * 1e15:.2f} fF rising", flush=True)
    return results


# Latch writes

def write_deck(corner, kit, latch, new_bit, slew, width, name):
    """Load the old value, close the latch, then open it with a ramp of the given slew.

    The upper latch opens on a rising edge, the lower latch on a falling edge.
    """
    vdd = corner["vdd"]
    ramp = ramp_time(slew)
    old = (1 - new_bit) * vdd
    new = new_bit * vdd
    open_level = vdd if latch == "upper" else 0.0
    closed_level = vdd - open_level
    close_edge, open_edge = 2e-9, 6e-9
    shut_edge = open_edge + width
    stop = shut_edge + 4e-9
    clock_points = [
        (0.0, open_level),
        (close_edge - ramp / 2, open_level), (close_edge + ramp / 2, closed_level),
        (open_edge - ramp / 2, closed_level),
    ]
    if width >= ramp:
        clock_points += [(open_edge + ramp / 2, open_level), (shut_edge - ramp / 2, open_level),
                         (shut_edge + ramp / 2, closed_level)]
    else:
        # A phase shorter than the ramp becomes a triangle that stops short of the rail.
        reach = 0.5 + width / (2 * ramp)
        peak = closed_level + (open_level - closed_level) * reach
        clock_points += [(open_edge + width / 2, peak), (shut_edge + ramp / 2, closed_level)]
    data_points = [(0.0, old), (4e-9, old), (4e-9 + 50e-12, new)]
    lines = [deck_header(f"dalyx_detff_1 {latch} latch write, {corner['name']}", corner, kit)]
    lines.append(f"VCLOCK clk 0 {pwl(clock_points)}")
    lines.append(f"VDATA d 0 {pwl(data_points)}")
    lines.append("XFLOP q clk d vdd 0 dalyx_detff_1")
    lines.append("XLOAD0 load0 q vdd 0 sg13g2_inv_1")
    lines.append("")
    text = "\n".join(lines)
    text += deck_control(stop, ["v(clk)", "v(q)", "v(xflop.n1)", "v(xflop.n2)", "v(xflop.n3)", "v(xflop.n4)"], f"{name}.txt")
    return text, open_edge, stop


def write_result(waves, vdd, latch, new_bit, open_edge, stop):
    time = waves["time"]
    first, second = ("v(xflop.n1)", "v(xflop.n2)") if latch == "upper" else ("v(xflop.n3)", "v(xflop.n4)")
    final_first = value_at(time, waves[first], stop - 10e-12)
    final_second = value_at(time, waves[second], stop - 10e-12)
    q_final = value_at(time, waves["v(q)"], stop - 10e-12)
    want = new_bit * vdd
    ok = (abs(final_first - want) < 0.1 * vdd and abs(final_second - (vdd - want)) < 0.1 * vdd
          and abs(q_final - want) < 0.1 * vdd)
    settle = None
    if ok:
        times = []
        for node, target in ((first, want), (second, vdd - want)):
            level = 0.9 * vdd if target > 0 else 0.1 * vdd
            times.append(crossing(time, waves[node], level, +1 if target > 0 else -1, open_edge - 2e-9))
        if all(t is not None for t in times):
            settle = max(times) - open_edge
    return ok, settle


# Runs

def run_inverters(run_dir, kit, pool):
    jobs = {}
    for corner in CORNERS:
        for load in INVERTER_LOADS:
            name = f"inverter_{corner['name']}_{load * 1e15:.0f}f"
            text = inverter_deck(corner, kit, load)
            jobs[(corner["name"], load)] = pool.submit(run_deck, run_dir, name, text, 3.5e-9, kit)
    results = {}
    for corner in CORNERS:
        for load in INVERTER_LOADS:
            waves = jobs[(corner["name"], load)].result()
            own = inverter_figures(waves, corner["vdd"], "v(a1)", "v(y1)", "dalyx_clkinv_1")
            kit_inverter = inverter_figures(waves, corner["vdd"], "v(a2)", "v(y2)", "sg13g2_inv_1")
            results[(corner["name"], load)] = (own, kit_inverter)
            print(f"clkinv_1 {corner['name']} {load * 1e15:.0f} fF: rise {own['rise'] * 1e12:.1f} ps, "
                  f"fall {own['fall'] * 1e12:.1f} ps", flush=True)
    return results


def run_patterns(run_dir, kit, pool):
    jobs = {}
    for corner in CORNERS:
        for clock in ("buffered", "ramp"):
            name = f"pattern_{corner['name']}_{clock}"
            text, bits, first_edge, stop = pattern_deck(corner, kit, clock, name)
            jobs[(corner["name"], clock)] = (pool.submit(run_deck, run_dir, name, text, stop, kit), bits, first_edge)
    results = {}
    for corner in CORNERS:
        for clock in ("buffered", "ramp"):
            future, bits, first_edge = jobs[(corner["name"], clock)]
            waves = future.result()
            edges, disturb, errors = pattern_figures(waves, corner["vdd"], bits, first_edge)
            reference = reference_delays(waves, corner["vdd"], first_edge, len(bits)) if clock == "buffered" else None
            results[(corner["name"], clock)] = (edges, disturb, errors, reference)
            state = "pass" if not errors else f"{len(errors)} errors"
            print(f"pattern {corner['name']} {clock} clock: {state}", flush=True)
            for error in errors:
                print(f"  {error}", flush=True)
    return results


def write_case(run_dir, kit, corner, latch, new_bit, slew, width, tag):
    name = f"write_{corner['name']}_{latch}_{new_bit}_{slew * 1e12:.0f}ps_{tag}"
    text, open_edge, stop = write_deck(corner, kit, latch, new_bit, slew, width, name)
    waves = run_deck(run_dir, name, text, stop, kit)
    return write_result(waves, corner["vdd"], latch, new_bit, open_edge, stop)


def shortest_phase(run_dir, kit, corner, latch, new_bit, slew):
    """Bisect the shortest clock phase (50% to 50%) that still writes the latch."""
    low, high = 0.0, PHASE
    ok, _ = write_case(run_dir, kit, corner, latch, new_bit, slew, high, "b_high")
    if not ok:
        return None
    ok, _ = write_case(run_dir, kit, corner, latch, new_bit, slew, low, "b_low")
    if ok:
        return 0.0
    for step in range(BISECTION_STEPS):
        middle = (low + high) / 2
        ok, _ = write_case(run_dir, kit, corner, latch, new_bit, slew, middle, f"b{step}")
        if ok:
            high = middle
        else:
            low = middle
    return high


def run_writes(run_dir, kit, pool):
    jobs = {}
    for corner in CORNERS:
        for latch in ("upper", "lower"):
            for new_bit in (1, 0):
                for slew in WRITE_SLEWS:
                    key = (corner["name"], latch, new_bit, slew)
                    shortest = None
                    if corner["name"] == "ss":
                        shortest = pool.submit(shortest_phase, run_dir, kit, corner, latch, new_bit, slew)
                    jobs[key] = (
                        pool.submit(write_case, run_dir, kit, corner, latch, new_bit, slew, PHASE, "full"),
                        shortest,
                    )
    results = {}
    for key, (full, shortest) in jobs.items():
        ok, settle = full.result()
        results[key] = (ok, settle, shortest.result() if shortest is not None else None)
        corner, latch, new_bit, slew = key
        settle_text = f"{settle * 1e12:.0f} ps" if settle is not None else "none"
        print(f"write {corner} {latch} to {new_bit}, slew {slew * 1e12:.0f} ps: "
              f"{'written' if ok else 'NOT WRITTEN'}, settles {settle_text}", flush=True)
    return results


# Report

def ps(value):
    return "n/a" if value is None else f"{value * 1e12:.0f}"


def device_role(name):
    roles = {
        "XDBN": "D to DB, NMOS", "XDBP": "D to DB, PMOS",
        "XDRN": "DB to DR, NMOS", "XDRP": "DB to DR, PMOS",
        "XMN1": "pass DR to N1, CLK high", "XMN2": "pass DB to N2, CLK high",
        "XMP1": "pass DR to N3, CLK low", "XMP2": "pass DB to N4, CLK low",
        "XI1N": "upper latch, N1 to N2", "XI1P": "upper latch, N1 to N2",
        "XI2N": "upper latch, N2 to N1", "XI2P": "upper latch, N2 to N1",
        "XI3N": "lower latch, N3 to N4", "XI3P": "lower latch, N3 to N4",
        "XI4N": "lower latch, N4 to N3", "XI4P": "lower latch, N4 to N3",
        "XCBN": "CLK to CLKB, NMOS", "XCBP": "CLK to CLKB, PMOS",
        "XUPN": "N1 to UP, NMOS", "XUPP": "N1 to UP, PMOS",
        "XLON": "N3 to LO, NMOS", "XLOP": "N3 to LO, PMOS",
        "XTUN": "gate UP to X, CLK low", "XTUP": "gate UP to X, CLK low",
        "XTLN": "gate LO to X, CLK high", "XTLP": "gate LO to X, CLK high",
        "XQN": "X to Q, NMOS", "XQP": "X to Q, PMOS",
        "XMN": "A to Y, NMOS", "XMP": "A to Y, PMOS",
    }
    return roles.get(name.upper(), "")


def device_table(devices):
    rows = ["| instance | type | drain | gate | source | w (um) | l (um) | ng | role |",
            "|---|---|---|---|---|---|---|---|---|"]
    for device in devices:
        rows.append(f"| {device['name']} | {device['type']} | {device['drain']} | {device['gate']} | "
                    f"{device['source']} | {device['w']:.2f} | {device['l']:.2f} | {device['ng']} | "
                    f"{device_role(device['name'])} |")
    return rows


def write_report(run_dir, flop_devices, inverter_devices, layout_problems, inverters, clock_pins, patterns,
                 writes, failures):
    lines = [
        "# Sizing of dalyx_detff_1 and dalyx_clkinv_1",
        "",
        f"This file is generated by benches/sizing/size_detff.py. Run `{COMMAND}` from the repository root "
        f"to make it again. Its decks, logs and waveforms are written to {run_dir.relative_to(REPO)}/. "
        "Every figure below comes from that run on the schematics in cells/, without parasitics.",
        "",
        "## The design",
        "",
        "dalyx_detff_1 keeps the sampling half of the single-clock DET flip-flop in Dual Edge-Triggered "
        "D-Type Flip-Flop with Low Power Consumption (section 3). Two input inverters make DB and a restored "
        "DR, so the D pin sees gate load only. MN1 and MN2 write DR and DB into the upper latch (N1, N2) "
        "while CLK is high. MP1 and MP2 write them into the lower latch (N3, N4) while CLK is low. "
        "The output stage replaces the paper's. N1 drives the inverter to UP, N3 the inverter to LO, and two "
        "transmission gates select UP while CLK is low and LO while CLK is high onto X. X drives the output "
        "inverter to Q. A local inverter makes CLKB for the transmission gates only.",
        "",
        *PIN_TABLE,
        "",
        "## Device sizes",
        "",
        f"dalyx_detff_1 has {len(flop_devices)} transistors in about {gate_columns(flop_devices)} gate columns "
        "(an NMOS and a PMOS finger on the same gate net counted as one column). "
        + ("Every finger is between 0.30 um and the row's limit (0.96 um NMOS, 1.24 um PMOS) and on the "
           "10 nm grid, and every length is at least 0.13 um." if not layout_problems else
           "These devices break the row's finger limits: " + ", ".join(layout_problems) + "."),
        "",
    ]
    lines += device_table(flop_devices)
    lines += ["", "dalyx_clkinv_1 (ports Y, A, VDD, VSS):", ""]
    lines += device_table(inverter_devices)
    lines += [
        "",
        "## Corners and benches",
        "",
        "| corner | models | VDD (V) | temperature (C) |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner['name']} | {corner['models']} | {corner['vdd']:.2f} | {corner['temp']} |")
    lines += [
        "",
        "Delays are taken at 50% of VDD and slews from 20% to 80%. Clock slews below are 20% to 80% times "
        "of a straight ramp. One ngspice run holds one case and uses one thread.",
        "",
        "## Q follows D on both edges",
        "",
        f"The clock runs at {1 / (2 * PHASE) / 1e6:.0f} MHz (a {PHASE * 1e9:.1f} ns phase). D comes from "
        "an sg13g2_buf_1 and changes in the middle of each phase. The pattern is eight warm-up bits that "
        "drive both values through both phases, then "
        f"{PATTERN_BITS} bits from a fixed seed ({PATTERN_SEED}). Q drives five sg13g2_inv_1, each loaded "
        "with 25 fF. Every edge is checked: Q must equal D at that edge half a phase later and must cross "
        "mid-rail once when it changes and never when it does not. The buffered clock is a 50 ps ideal edge "
        f"through an sg13g2_buf_1. The ramp clock is an ideal ramp of {MAX_CLOCK_SLEW * 1e9:.1f} ns "
        "(20% to 80%) at the pin. CLK to Q is taken from the CLK pin.",
        "",
        "| corner | clock | edges checked | errors | CLK rise to Q rise (ps) | CLK rise to Q fall (ps) | "
        "CLK fall to Q rise (ps) | CLK fall to Q fall (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for clock in ("buffered", "ramp"):
            edges, disturb, errors, reference = patterns[(corner["name"], clock)]
            checked = len(edges) - len(WARMUP_BITS)

            def worst(rising, bit):
                values = [e["delay"] for e in edges if e["rising"] == rising and e["bit"] == bit and e["delay"] is not None]
                return ps(max(values)) if values else "n/a"

            lines.append(f"| {corner['name']} | {clock} | {checked} | {len(errors)} | {worst(True, 1)} | "
                         f"{worst(True, 0)} | {worst(False, 1)} | {worst(False, 0)} |")
    lines += [
        "",
        "Each delay is the largest over the pattern. For comparison, sg13g2_dfrbp_1 in the same deck, clocked "
        "at twice the rate through its own sg13g2_buf_1 with the same data and load, gives these CLK rise to Q "
        "delays:",
        "",
        "| corner | Q rise (ps) | Q fall (ps) |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        reference = patterns[(corner["name"], "buffered")][3]
        rise = ps(max(reference["rise"])) if reference["rise"] else "n/a"
        fall = ps(max(reference["fall"])) if reference["fall"] else "n/a"
        lines.append(f"| {corner['name']} | {rise} | {fall} |")
    lines += [
        "",
        "The same pattern bench is run on the extracted netlist of dalyx_detff_1 by "
        "`python3 benches/sizing/extracted_detff.py`, which writes doc/detff_extracted.md with the "
        "extracted CLK to Q beside the schematic's.",
        "",
        "The clock pin charge per edge, divided by VDD, gives the effective CLK capacitance. It is taken with D "
        "low and a 50 ps ideal clock edge. sg13g2_dfrbp_1 sees twice as many edges for the same data rate.",
        "",
        "| corner | dalyx_detff_1 rise (fF) | dalyx_detff_1 fall (fF) | sg13g2_dfrbp_1 rise (fF) | "
        "sg13g2_dfrbp_1 fall (fF) |",
        "|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        flop, reference = clock_pins[corner["name"]]["flop"], clock_pins[corner["name"]]["ref"]
        lines.append(f"| {corner['name']} | {flop[0] * 1e15:.2f} | {flop[1] * 1e15:.2f} | "
                     f"{reference[0] * 1e15:.2f} | {reference[1] * 1e15:.2f} |")
    lines += [
        "",
        "## Latch writes with slow clock edges",
        "",
        f"The largest clock slew that dalyx_detff_1 is sized for is {MAX_CLOCK_SLEW * 1e9:.1f} ns from 20% "
        f"to 80% ({ramp_time(MAX_CLOCK_SLEW) * 1e9:.2f} ns from 0% to 100%). Each case loads the old value "
        "into a latch, closes it, changes D, and then opens the latch with a clock ramp of the given slew. "
        "The upper latch opens on a rising edge and the lower on a falling edge. A write counts when both "
        "latch nodes and Q hold the new value 4 ns after the latch closes again. The settle time runs from "
        f"the opening edge at 50% until both nodes are within 10% of their rails, with a {PHASE * 1e9:.1f} ns "
        "phase. The shortest phase is the least 50% to 50% clock phase that still writes, found at ss only by "
        f"{BISECTION_STEPS} bisection steps between 0 and {PHASE * 1e9:.1f} ns, so its resolution is "
        f"{PHASE / 2 ** BISECTION_STEPS * 1e12:.0f} ps. A phase of 0 means that the latch is written even "
        "by a triangular pulse that just reaches mid-rail.",
        "",
        "Each row takes the worse of the two new values (0 and 1).",
        "",
        "| corner | latch | clock slew (ns) | written | settle (ps) | shortest phase (ps) | "
        f"margin to a {PHASE * 1e9:.1f} ns phase (ps) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for latch in ("upper", "lower"):
            for slew in WRITE_SLEWS:
                cases = [writes[(corner["name"], latch, new_bit, slew)] for new_bit in (1, 0)]
                written = all(ok for ok, _, _ in cases)
                settles = [settle for _, settle, _ in cases]
                settle = max(settles) if written and None not in settles else None
                shortest = margin = None
                if corner["name"] == "ss":
                    phases = [phase for _, _, phase in cases]
                    if None not in phases:
                        shortest = max(phases)
                        margin = PHASE - shortest
                lines.append(f"| {corner['name']} | {latch} | {slew * 1e9:.2f} | {'yes' if written else 'no'} | "
                             f"{ps(settle)} | {ps(shortest)} | {ps(margin)} |")
    lines += [
        "",
        "## Transmission gate opening",
        "",
        "When a transmission gate opens, X may still hold the other latch's value. The inverters to UP and LO "
        "keep that charge away from the weak latch nodes. The table gives the largest excursion of a latch "
        "node from its rail, from 0.2 ns before the clock edge to the end of the phase, over the pattern above. "
        "It is split by whether X held the opposite value (Q changes at that edge) or the same value, so the "
        "second column is what the clock feedthrough alone causes. The last column isolates the charge from X. "
        "It is the largest difference between a node's waveform at an edge where X held the opposite value "
        "and at an edge of the same kind, with the same latch value, where X already agreed, aligned on "
        f"the clock edge. The run fails if a latch node moves by more than {DISTURB_LIMIT:.0%} of VDD.",
        "",
        "| corner | clock | latch | X opposite (mV) | X same (mV) | added by X (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for clock in ("buffered", "ramp"):
            disturb = patterns[(corner["name"], clock)][1]
            for latch in ("upper", "lower"):
                lines.append(f"| {corner['name']} | {clock} | {latch} | {disturb[latch]['change'] * 1e3:.0f} | "
                             f"{disturb[latch]['same'] * 1e3:.0f} | {disturb[latch]['added'] * 1e3:.0f} |")
    lines += [
        "",
        "## dalyx_clkinv_1",
        "",
        "The input comes from an sg13g2_buf_1 driven by a 50 ps ideal edge. sg13g2_inv_1 is run beside it "
        "with its own driver and the same load.",
        "",
        "| corner | load (fF) | rise (ps) | fall (ps) | rise slew (ps) | fall slew (ps) | "
        "sg13g2_inv_1 rise (ps) | sg13g2_inv_1 fall (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for load in INVERTER_LOADS:
            own, kit_inverter = inverters[(corner["name"], load)]
            lines.append(f"| {corner['name']} | {load * 1e15:.0f} | {ps(own['rise'])} | {ps(own['fall'])} | "
                         f"{ps(own['rise_slew'])} | {ps(own['fall_slew'])} | {ps(kit_inverter['rise'])} | "
                         f"{ps(kit_inverter['fall'])} |")
    lines += ["", "## Result", ""]
    if failures:
        lines.append("The run failed these checks:")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("Every check of this run passed.")
    lines.append("")
    REPORT.write_text("\n".join(lines))


def verdict(failures):
    """Print the failed checks, or that all passed, and return the exit code."""
    for failure in failures:
        print(f"check failed: {failure}", file=sys.stderr)
    if failures:
        return 1
    print("all checks passed", flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="detff", help="run folder under build/sizing")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")
    args = parser.parse_args()
    try:
        require_ngspice()
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", args.run):
            raise SizingError(f"bad run name {args.run}")
        kit = kit_paths()
        run_dir = REPO / "build" / "sizing" / args.run
        run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit["spiceinit"], run_dir / ".spiceinit")
        print(f"run folder {run_dir}", flush=True)

        # Check the layout limits
        flop_devices = read_devices(FLOP)
        inverter_devices = read_devices(INVERTER)
        layout_problems = check_layout_limits(flop_devices, "dalyx_detff_1")
        layout_problems += check_layout_limits(inverter_devices, "dalyx_clkinv_1")
        failures = list(layout_problems)

        # Simulate
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            inverters = run_inverters(run_dir, kit, pool)
            clock_pins = run_clock_pins(run_dir, kit, pool)
            patterns = run_patterns(run_dir, kit, pool)
            writes = run_writes(run_dir, kit, pool)

        # Collect failures
        vdd_of = {corner["name"]: corner["vdd"] for corner in CORNERS}
        for (corner, clock), (_, disturb, errors, _) in patterns.items():
            failures += [f"pattern {corner} {clock}: {error}" for error in errors]
            for latch, figures in disturb.items():
                if figures["change"] > DISTURB_LIMIT * vdd_of[corner]:
                    failures.append(f"pattern {corner} {clock}: {latch} latch moved {figures['change'] * 1e3:.0f} mV")
        for (corner, latch, new_bit, slew), (ok, settle, _) in writes.items():
            if slew <= MAX_CLOCK_SLEW and not ok:
                failures.append(f"{corner} {latch} latch not written to {new_bit} at {slew * 1e9:.2f} ns slew")
            if slew <= MAX_CLOCK_SLEW and ok and settle is None:
                failures.append(f"{corner} {latch} latch settle time to {new_bit} not found")

        write_report(run_dir, flop_devices, inverter_devices, layout_problems, inverters, clock_pins, patterns,
                     writes, failures)
        print(f"report written to {REPORT.relative_to(REPO)}", flush=True)
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    return verdict(failures)


if __name__ == "__main__":
    sys.exit(main())
