#!/usr/bin/env python3
"""Sizing of dalyx_detffc_1."""

import argparse
import os
import random
import re
import sys
import time
from functools import partial
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from char import search, spice
from char.measure import Wave, source_charge
from char.run import Pool
from char.spice import CharError, crossing, need, ramp_time, value_at

REPO = spice.REPO
CELL = "dalyx_detffc_1"
NETLIST = REPO / "cells" / f"{CELL}.spice"
REPORT = REPO / "doc" / "detffc_sizing.md"
SCRIPT = "benches/sizing/size_detffc.py"
WORK = REPO / "build" / "sizing" / "detffc"
PORTS = ["Q", "CLK", "D", "VDD", "VSS"]
CORNERS = [spice.CORNERS["tt"], spice.CORNERS["ss"]]

MAX_STEP = 5e-12
MOST_JOBS = 4
PHASE = 2e-9
CLOCK_SLEWS = [0.05e-9, 0.5e-9]
SLOW_SLEW = max(CLOCK_SLEWS)
DATA_SLEW = 50e-12
LOAD = 5e-15
RAIL_TOLERANCE = 0.10
# Q is read this long before the next clock ramp starts.
CHECK_GUARD = 20e-12

# Edges alternate from a rising edge at FIRST_EDGE, so an even bit index is a rising edge.
FIRST_EDGE = 2e-9
PATTERN_SEED = 31337
PATTERN_BITS = 24
WARMUP_BITS = [0, 0, 1, 1, 0, 0, 1, 1]

# The write bench closes the master, changes D, then opens the master for a trial phase.
CLOSE_EDGE = 2e-9
DATA_CHANGE = 4e-9
OPEN_EDGE = 6e-9
HOLD_AFTER = 3e-9
BISECTION_STEPS = 8
# Half the bench phase is asked for, so a master still writes with a badly skewed duty cycle.
WRITE_LIMIT = PHASE / 2
MASTERS = {"upper": ("a1", "a2"), "lower": ("b1", "b2")}

# Sizings this close to the least CLK to Q at ss are ranked by their clock pin load, since the
# library is for low supply noise and CLK to Q hardly moves once the slaves are 0.60/0.90 or wider.
NEAR_PICK = 5e-12

CLOCK_PIN_STOP = 9e-9
CLOCK_PIN_SLEW = 0.05e-9

NMOS_LIMIT = 0.96
PMOS_LIMIT = 1.24
NARROWEST = 0.30

GROUPS = {
    "pass": ["XMA1", "XMA2", "XMB1", "XMB2"],
    "latch_n": ["XIA1N", "XIA2N", "XIB1N", "XIB2N"],
    "latch_p": ["XIA1P", "XIA2P", "XIB1P", "XIB2P"],
    "slave_n": ["XSAND", "XSANC", "XSBND", "XSBNC"],
    "slave_p": ["XSAPC", "XSAPD", "XSBPC", "XSBPD"],
}

PASS_WIDTHS = [0.30, 0.50, 0.80]
SLAVES = [(0.42, 0.64), (0.60, 0.90), (0.90, 1.24)]
WEAK_LATCH = (0.30, 0.30)
STRONG_LATCH = (0.42, 0.42)

ROLES = {
    "XDBN": "D to DB", "XDBP": "D to DB", "XDRN": "DB to DR", "XDRP": "DB to DR",
    "XCBN": "CLK to CLKB", "XCBP": "CLK to CLKB",
    "XMA1": "pass DR to A1, CLK high", "XMA2": "pass DB to A2, CLK high",
    "XIA1N": "upper master, A1 to A2", "XIA1P": "upper master, A1 to A2",
    "XIA2N": "upper master, A2 to A1", "XIA2P": "upper master, A2 to A1",
    "XMB1": "pass DR to B1, CLK low", "XMB2": "pass DB to B2, CLK low",
    "XIB1N": "lower master, B1 to B2", "XIB1P": "lower master, B1 to B2",
    "XIB2N": "lower master, B2 to B1", "XIB2P": "lower master, B2 to B1",
    "XSAPC": "upper slave, on while CLK low", "XSAPD": "upper slave, data A2",
    "XSAND": "upper slave, data A2", "XSANC": "upper slave, on while CLKB high",
    "XSBPC": "lower slave, on while CLKB low", "XSBPD": "lower slave, data B2",
    "XSBND": "lower slave, data B2", "XSBNC": "lower slave, on while CLK high",
}


class SizingError(CharError):
    pass


# Sizings

def sizings():
    """Every pass width with every slave on the weak latch, then the strong latch on the middle slave."""
    weak = [{"pass": width, "latch": WEAK_LATCH, "slave": slave} for width in PASS_WIDTHS for slave in SLAVES]
    strong = [{"pass": width, "latch": STRONG_LATCH, "slave": SLAVES[1]} for width in PASS_WIDTHS]
    return weak + strong


def sizing_label(sizing):
    return (f"pass {sizing['pass']:.2f}, latch {sizing['latch'][0]:.2f}/{sizing['latch'][1]:.2f}, "
            f"slave {sizing['slave'][0]:.2f}/{sizing['slave'][1]:.2f}")


def sizing_widths(sizing):
    values = {"pass": sizing["pass"], "latch_n": sizing["latch"][0], "latch_p": sizing["latch"][1],
              "slave_n": sizing["slave"][0], "slave_p": sizing["slave"][1]}
    return {name: values[group] for group, names in GROUPS.items() for name in names}


# Netlist

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.I)


def read_netlist(path):
    if not Path(path).is_file():
        raise SizingError(f"missing netlist {path}")
    return Path(path).read_text()


def read_devices(text, source):
    """Devices of the cell, after its ports are checked."""
    header = f".subckt {CELL} {' '.join(PORTS)}"
    if not any(line.split() == header.split() for line in text.splitlines()):
        raise SizingError(f"{source} has no line '{header}'")
    devices = []
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        name, drain, gate, source_net, _, model, rest = match.groups()
        params = dict(field.split("=", 1) for field in rest.split() if "=" in field)
        if "m" in params:
            raise SizingError(f"{source}: {name} uses m=")
        if "w" not in params or "l" not in params:
            raise SizingError(f"{source}: {name} has no w or l")
        devices.append({"name": name, "drain": drain, "gate": gate, "source": source_net,
                        "type": "NMOS" if model.lower().endswith("nmos") else "PMOS",
                        "w": float(params["w"].rstrip("u")), "l": float(params["l"].rstrip("u")),
                        "ng": int(params.get("ng", "1"))})
    if not devices:
        raise SizingError(f"no devices read from {source}")
    return devices


def layout_problems(devices):
    problems = []
    for device in devices:
        finger = device["w"] / device["ng"]
        limit = NMOS_LIMIT if device["type"] == "NMOS" else PMOS_LIMIT
        if finger < NARROWEST - 1e-9 or finger > limit + 1e-9:
            problems.append(f"{device['name']} finger {finger:.3f} um is outside {NARROWEST:.2f} to {limit:.2f} um")
        if abs(round(finger * 100) - finger * 100) > 1e-6:
            problems.append(f"{device['name']} finger {finger:.3f} um is off the 10 nm grid")
        if abs(device["l"] - 0.13) > 1e-9 or device["ng"] != 1:
            problems.append(f"{device['name']} has l={device['l']:.3f}u ng={device['ng']}")
    return problems


def sized_text(text, widths):
    """The netlist with the given widths, everything else as it was."""
    lines, found = [], set()
    for line in text.split("\n"):
        fields = line.split()
        if fields and fields[0] in widths:
            if fields[0] in found:
                raise SizingError(f"{fields[0]} appears twice in the netlist")
            found.add(fields[0])
            line, count = re.subn(r"\bw=\S+", f"w={widths[fields[0]]:.2f}u", line)
            if count != 1:
                raise SizingError(f"{fields[0]} has no single w=")
        lines.append(line)
    missing = sorted(set(widths) - found)
    if missing:
        raise SizingError(f"the netlist lacks {', '.join(missing)}")
    return "\n".join(lines)


# Runs

def simulate(pool, kit, corner, netlist, name, body, stop, vectors):
    """One ngspice run in the worker's folder, checked for every vector."""
    text = spice.deck(f"{CELL} {name}", corner, kit, netlist,
                      [f"VDD vdd 0 {corner['vdd']}", f"XCELL q clk d vdd 0 {CELL}", f"CLOAD q 0 {LOAD:.4g}", *body],
                      stop, vectors, f"{name}.txt", MAX_STEP)
    waves = spice.run(pool.folder(), name, text, stop, kit)
    missing = [vector for vector in vectors if vector not in waves]
    if missing:
        raise SizingError(f"no {', '.join(missing)} in the output of {name}")
    pool.report(name)
    return waves


def skip_runs(pool, count):
    with pool.lock:
        pool.total -= count


def crossing_count(time, values, level, start, stop):
    """Times that values change sides of level from start to stop; a sample on the level keeps its side."""
    count, side = 0, None
    for when, value in zip(time, values):
        if when < start or when > stop or value == level:
            continue
        if side is not None and (value > level) != side:
            count += 1
        side = value > level
    return count


# Pattern

def pattern_bits():
    generator = random.Random(PATTERN_SEED)
    return WARMUP_BITS + [generator.randint(0, 1) for _ in range(PATTERN_BITS)]


def edge_time(index):
    return FIRST_EDGE + index * PHASE


def pattern_sources(vdd, slew, bits):
    """CLK ramps at every edge, D changes half a phase before each edge."""
    clock = Wave(vdd, 0)
    for index in range(len(bits)):
        clock.ramp(edge_time(index), slew, 1 if index % 2 == 0 else 0)
    data = Wave(vdd, bits[0])
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            data.ramp(edge_time(index) - PHASE / 2, DATA_SLEW, bits[index])
    stop = edge_time(len(bits))
    return [clock.source("VCLOCK", "clk"), data.source("VDATA", "d")], stop


def pattern_figures(waves, vdd, slew, bits):
    """Check Q before every next edge, count its crossings and time CLK to Q by arc."""
    time, clk, q = waves["time"], waves["v(clk)"], waves["v(q)"]
    half = vdd / 2
    delays = {(edge, output): [] for edge in ("rise", "fall") for output in ("rise", "fall")}
    errors = []
    previous_check = None
    for index, bit in enumerate(bits):
        nominal = edge_time(index)
        edge_kind = "rise" if index % 2 == 0 else "fall"
        edge = need(crossing(time, clk, half, 1 if edge_kind == "rise" else -1, nominal - PHASE / 2),
                    f"clock edge {index}")
        check = nominal + PHASE - ramp_time(slew) / 2 - CHECK_GUARD
        level = value_at(time, q, check)
        if abs(level - bit * vdd) > RAIL_TOLERANCE * vdd:
            errors.append(f"edge {index} (CLK {edge_kind}): Q {level:.3f} V, D was {bit}")
        if index >= len(WARMUP_BITS):
            changed = bit != bits[index - 1]
            count = crossing_count(time, q, half, previous_check, check)
            if count != (1 if changed else 0):
                errors.append(f"edge {index} (CLK {edge_kind}): Q crossed mid-rail {count} times")
            elif changed:
                output = "rise" if bit else "fall"
                q_edge = need(crossing(time, q, half, 1 if bit else -1, previous_check, check),
                              f"Q edge after clock edge {index}")
                if q_edge < edge:
                    errors.append(f"edge {index} (CLK {edge_kind}): Q moved {(edge - q_edge) * 1e12:.0f} ps "
                                  "before the clock edge")
                delays[(edge_kind, output)].append(q_edge - edge)
        previous_check = check
    for arc, values in delays.items():
        if not values:
            errors.append(f"no CLK {arc[0]} to Q {arc[1]} in the pattern")
    worst = {arc: max(values) if values else None for arc, values in delays.items()}
    return {"errors": errors, "checked": len(bits), "delays": worst}


def pattern_task(pool, kit, tag, netlist, corner, slew):
    name = f"{tag}_{corner['name']}_pattern_{slew * 1e12:.0f}ps"
    bits = pattern_bits()
    body, stop = pattern_sources(corner["vdd"], slew, bits)
    waves = simulate(pool, kit, corner, netlist, name, body, stop, ["v(clk)", "v(d)", "v(q)"])
    return pattern_figures(waves, corner["vdd"], slew, bits)


# Master writes

def write_sources(vdd, master, bit, width, slew):
    """Load the old value, close the master, change D and open it for width (50% to 50%)."""
    open_level = 1 if master == "upper" else 0
    clock = Wave(vdd, open_level)
    clock.ramp(CLOSE_EDGE, slew, 1 - open_level)
    clock.pulse(OPEN_EDGE, width, slew, open_level)
    data = Wave(vdd, 1 - bit)
    data.ramp(DATA_CHANGE, DATA_SLEW, bit)
    stop = OPEN_EDGE + PHASE + ramp_time(slew) / 2 + HOLD_AFTER
    return [clock.source("VCLOCK", "clk"), data.source("VDATA", "d")], stop


def write_vectors(master):
    return ["v(clk)", "v(q)"] + [f"v(xcell.{node})" for node in MASTERS[master]]


def written(waves, vdd, master, bit, stop):
    """Whether the master nodes and Q hold the new value at the end of the run."""
    time = waves["time"]
    when = stop - 10e-12
    first, second = MASTERS[master]
    wanted = {f"v(xcell.{first})": bit * vdd, f"v(xcell.{second})": (1 - bit) * vdd, "v(q)": bit * vdd}
    return all(abs(value_at(time, waves[vector], when) - level) <= RAIL_TOLERANCE * vdd
               for vector, level in wanted.items())


def write_task(pool, kit, tag, netlist, corner, master, bit):
    """Shortest phase that writes the master at the slowest slew, or None when the full phase fails."""
    vdd = corner["vdd"]

    def trial(width):
        name = f"{tag}_{corner['name']}_write_{master}_{bit}_{width * 1e12:.0f}ps"
        body, stop = write_sources(vdd, master, bit, width, SLOW_SLEW)
        waves = simulate(pool, kit, corner, netlist, name, body, stop, write_vectors(master))
        return written(waves, vdd, master, bit, stop)

    if not trial(PHASE):
        skip_runs(pool, BISECTION_STEPS + 1)
        return None
    if trial(0.0):
        skip_runs(pool, BISECTION_STEPS)
        return 0.0
    passing, _ = search.narrow(trial, PHASE, 0.0, BISECTION_STEPS)
    return passing


# Clock pin

def clock_pin_task(pool, kit, tag, netlist, corner):
    """Charge from the CLK source over the second rising and falling edges, over VDD, with D low."""
    vdd = corner["vdd"]
    clock = Wave(vdd, 0)
    for index, middle in enumerate((1e-9, 3e-9, 5e-9, 7e-9)):
        clock.ramp(middle, CLOCK_PIN_SLEW, 1 if index % 2 == 0 else 0)
    body = [clock.source("VCLOCK", "clk"), "VDATA d 0 0"]
    name = f"{tag}_{corner['name']}_clock_pin"
    waves = simulate(pool, kit, corner, netlist, name, body, CLOCK_PIN_STOP, ["i(vclock)"])
    rise = source_charge(waves, "vclock", 4e-9, 6e-9) / vdd
    fall = -source_charge(waves, "vclock", 6e-9, 8e-9) / vdd
    return rise, fall


# Judgement

def pattern_pass(result):
    return all(not result[corner["name"]]["pattern"][slew]["errors"] for corner in CORNERS for slew in CLOCK_SLEWS)


def shortest_write(result, corner_name):
    """Longest of the shortest writing phases over both masters and values, None if any fails."""
    phases = list(result[corner_name]["write"].values())
    return None if None in phases else max(phases)


def write_pass(result):
    return all(shortest_write(result, corner["name"]) is not None
               and shortest_write(result, corner["name"]) <= WRITE_LIMIT for corner in CORNERS)


def clock_to_q(result, corner_name, slew=CLOCK_SLEWS[0]):
    """Worst of the four arcs, or None when an arc is missing."""
    values = list(result[corner_name]["pattern"][slew]["delays"].values())
    return None if None in values else max(values)


def choose(results):
    """The sizing with the least CLK pin capacitance at tt within NEAR_PICK of the least CLK to Q at ss.

    Only sizings that pass the pattern and the writes at both corners count. A tie in capacitance
    goes to the lesser CLK to Q at ss, then to the earlier sizing.
    """
    candidates = [result for result in results
                  if pattern_pass(result) and write_pass(result) and clock_to_q(result, "ss") is not None]
    if not candidates:
        return None
    least = min(clock_to_q(result, "ss") for result in candidates)
    near = [result for result in candidates if clock_to_q(result, "ss") - least <= NEAR_PICK]
    return min(near, key=lambda result: (max(result["tt"]["clock"]), clock_to_q(result, "ss")))


# Sweep

def run_sweep(work, kit, jobs, template):
    """Every sizing at both corners, each task on a worker with its own folder."""
    netlists = work / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    pool = Pool(jobs, work, 0)
    tasks, keys = [], []
    runs = 0
    for index, sizing in enumerate(sizings()):
        tag = f"s{index:02d}"
        netlist = netlists / f"{tag}.spice"
        text = sized_text(template, sizing_widths(sizing))
        problems = layout_problems(read_devices(text, netlist))
        if problems:
            raise SizingError(f"sizing {sizing_label(sizing)} breaks the row: {'; '.join(problems)}")
        netlist.write_text(text)
        for corner in CORNERS:
            for slew in CLOCK_SLEWS:
                tasks.append((f"{tag} {corner['name']} pattern",
                              partial(pattern_task, pool, kit, tag, netlist, corner, slew)))
                keys.append((index, corner["name"], "pattern", slew))
                runs += 1
    for index, sizing in enumerate(sizings()):
        tag = f"s{index:02d}"
        netlist = netlists / f"{tag}.spice"
        for corner in CORNERS:
            tasks.append((f"{tag} {corner['name']} clock pin",
                          partial(clock_pin_task, pool, kit, tag, netlist, corner)))
            keys.append((index, corner["name"], "clock", None))
            runs += 1
            for master in MASTERS:
                for bit in (1, 0):
                    tasks.append((f"{tag} {corner['name']} write {master} {bit}",
                                  partial(write_task, pool, kit, tag, netlist, corner, master, bit)))
                    keys.append((index, corner["name"], "write", (master, bit)))
                    runs += BISECTION_STEPS + 2
    pool.total = runs
    values = pool.map(tasks)
    results = [{"sizing": sizing, **{corner["name"]: {"pattern": {}, "write": {}} for corner in CORNERS}}
               for sizing in sizings()]
    for (index, corner_name, kind, detail), value in zip(keys, values):
        entry = results[index][corner_name]
        if kind == "pattern":
            entry["pattern"][detail] = value
        elif kind == "clock":
            entry["clock"] = value
        else:
            entry["write"][detail] = value
    return results, pool.total


# Report

def ps(value):
    return "n/a" if value is None else f"{value * 1e12:.0f}"


def femtofarads(value):
    return "n/a" if value is None else f"{value * 1e15:.2f}"


def pattern_text(result, corner_name):
    failed = sum(len(result[corner_name]["pattern"][slew]["errors"]) for slew in CLOCK_SLEWS)
    return "pass" if not failed else f"{failed} errors"


def device_rows(devices):
    rows = ["| instance | type | drain | gate | source | w (um) | role |", "|---|---|---|---|---|---|---|"]
    for device in devices:
        rows.append(f"| {device['name']} | {device['type']} | {device['drain']} | {device['gate']} | "
                    f"{device['source']} | {device['w']:.2f} | {ROLES.get(device['name'], '')} |")
    return rows


def corner_rows(pick):
    rows = ["| corner | CLK slew (ns) | pattern | CLK rise to Q rise (ps) | CLK rise to Q fall (ps) | "
            "CLK fall to Q rise (ps) | CLK fall to Q fall (ps) |",
            "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for slew in CLOCK_SLEWS:
            figures = pick[corner["name"]]["pattern"][slew]
            errors = figures["errors"]
            delays = [ps(figures["delays"][(edge, output)]) for edge in ("rise", "fall") for output in ("rise", "fall")]
            rows.append(f"| {corner['name']} | {slew * 1e9:.2f} | "
                        f"{'pass' if not errors else f'{len(errors)} errors'} | {' | '.join(delays)} |")
    return rows


def write_rows(pick):
    rows = ["| corner | upper to 1 (ps) | upper to 0 (ps) | lower to 1 (ps) | lower to 0 (ps) | "
            "CLK rise (fF) | CLK fall (fF) |",
            "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        entry = pick[corner["name"]]
        phases = [ps(entry["write"][(master, bit)]) for master in MASTERS for bit in (1, 0)]
        rows.append(f"| {corner['name']} | {' | '.join(phases)} | {femtofarads(entry['clock'][0])} | "
                    f"{femtofarads(entry['clock'][1])} |")
    return rows


def sweep_rows(results, pick):
    rows = ["| sizing | pass | latch n/p | slave n/p | pattern tt | pattern ss | shortest write tt (ps) | "
            "shortest write ss (ps) | CLK to Q tt (ps) | CLK to Q ss (ps) | CLK rise tt (fF) | meets both |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for index, result in enumerate(results):
        sizing = result["sizing"]
        mark = " (pick)" if result is pick else ""
        rows.append(f"| s{index:02d}{mark} | {sizing['pass']:.2f} | {sizing['latch'][0]:.2f}/{sizing['latch'][1]:.2f} | "
                    f"{sizing['slave'][0]:.2f}/{sizing['slave'][1]:.2f} | {pattern_text(result, 'tt')} | "
                    f"{pattern_text(result, 'ss')} | {ps(shortest_write(result, 'tt'))} | "
                    f"{ps(shortest_write(result, 'ss'))} | {ps(clock_to_q(result, 'tt'))} | "
                    f"{ps(clock_to_q(result, 'ss'))} | {femtofarads(result['tt']['clock'][0])} | "
                    f"{'yes' if pattern_pass(result) and write_pass(result) else 'no'} |")
    return rows


def pick_notes(results, pick):
    """Sizings whose CLK to Q at ss lies close to the pick's, and the pick at the end of a swept range."""
    notes = []
    least = clock_to_q(pick, "ss")
    passing = [result for result in results if pattern_pass(result) and write_pass(result)]
    fastest = min(passing, key=lambda result: clock_to_q(result, "ss"))
    if fastest is not pick:
        index = results.index(fastest)
        notes.append(f"The fastest sizing, s{index:02d}, is {ps(least - clock_to_q(fastest, 'ss'))} ps faster at ss "
                     f"with {femtofarads(max(fastest['tt']['clock']))} fF of CLK load at tt against "
                     f"{femtofarads(max(pick['tt']['clock']))} fF.")
    ends = []
    if pick["sizing"]["pass"] in (min(PASS_WIDTHS), max(PASS_WIDTHS)):
        ends.append("pass width")
    if pick["sizing"]["slave"] in (SLAVES[0], SLAVES[-1]):
        ends.append("slave")
    if len(ends) == 1:
        notes.append(f"The {ends[0]} of the pick is at the end of its swept range.")
    elif ends:
        notes.append(f"The {' and the '.join(ends)} of the pick are at the ends of their swept ranges.")
    return notes


def write_report(path, command, results, pick, devices, runs, jobs, minutes):
    passing = [r for r in results if pattern_pass(r) and write_pass(r)]
    lines = [
        f"# Sizing of {CELL}",
        "",
        f"This file is generated by {SCRIPT}. Run `{command}` from the repository root to make it again. "
        f"The run made {runs} ngspice runs with --jobs {jobs}, one thread each, and took {minutes:.1f} minutes. "
        f"Each worker writes its decks, logs and waveforms to its own folder under {WORK.relative_to(REPO)}/. "
        "Every figure comes from the schematic without parasitics.",
        "",
        "## The design",
        "",
        f"{CELL} is two differential single-edge flip-flops on one D and one Q. Two input inverters make DB and "
        "DR, and a local inverter makes CLKB. The upper master (A1, A2) is written from DR and DB through the NMOS "
        "XMA1 and XMA2 while CLK is high. The lower master (B1, B2) is written through XMB1 and XMB2 while CLKB is "
        "high. Each master is a pair of cross-coupled inverters, so a write pulls the low side down against a "
        "latch PMOS. The upper slave is a three-state inverter from A2 that drives Q while CLK is low, and the "
        "lower slave one from B2 that drives Q while CLK is high. Q is always driven and equals D at the last CLK "
        "edge. The upper slave has its clock devices next to Q and the lower slave next to the rails. With that "
        "order each clock column holds a PMOS and an NMOS on one net, so the four slave gates fit in four columns "
        "of the layout.",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
        "| D | input | data, sampled on both CLK edges |",
        "| CLK | input | clock, both edges active |",
        "| Q | output | D as captured at the last CLK edge |",
        "| VDD, VSS | supply | 1.2 V core supply |",
        "",
        "## Result",
        "",
        f"{len(passing)} of {len(results)} sizings pass the pattern and the master writes at tt and ss."
        + (" No sizing fails, so the sweep does not reach the edge of the working range."
           if len(passing) == len(results) else ""),
        "",
    ]
    if pick:
        lines += [
            f"The pick is {sizing_label(pick['sizing'])} (widths in um, as NMOS/PMOS). Its CLK to Q at ss is "
            f"{ps(clock_to_q(pick, 'ss'))} ps, taken as the worst of the four arcs with a {CLOCK_SLEWS[0] * 1e9:.2f} ns "
            f"CLK slew, and it has the least CLK pin capacitance of those within {NEAR_PICK * 1e12:.0f} ps of the "
            f"fastest. cells/{CELL}.spice holds its widths.",
            "",
        ]
        lines += corner_rows(pick)
        lines += [
            "",
            "CLK rise to Q rise and CLK fall to Q fall wait for CLKB, since XSBPC and XSANC have their gates on it. "
            + " ".join(pick_notes(results, pick)),
            "",
            f"The shortest phase is the least CLK phase, 50% to 50%, that still writes a master with a "
            f"{SLOW_SLEW * 1e9:.1f} ns CLK slew, for each master and new value. The clock pin capacitance is the "
            f"charge from the CLK source over one edge divided by VDD, with a {CLOCK_PIN_SLEW * 1e9:.2f} ns slew "
            "and D low.",
            "",
        ]
        lines += write_rows(pick)
        lines.append("")
    else:
        lines += ["No sizing in the sweep meets both the pattern and the master writes at tt and ss, so "
                  f"cells/{CELL}.spice was left as it was.", ""]
    lines += [
        "## Devices",
        "",
        f"All devices are sg13_lv_nmos or sg13_lv_pmos with l = 0.13 um and one finger. Every width is between "
        f"{NARROWEST:.2f} um and the row's limit ({NMOS_LIMIT:.2f} um NMOS, {PMOS_LIMIT:.2f} um PMOS) on the 10 nm grid.",
        "",
    ]
    lines += device_rows(devices)
    lines += [
        "",
        "## Sweep",
        "",
        "The pass width sets XMA1, XMA2, XMB1 and XMB2, the latch widths all four inverters of both masters, and "
        "the slave widths all four devices of each stack. The other devices keep the widths above. Every pass "
        "width is tried with every slave on the weak latch, and the strong latch with the middle slave.",
        "",
        f"A sizing meets both when the pattern passes at both slews and every master write at both corners has a "
        f"shortest phase of at most {WRITE_LIMIT * 1e9:.1f} ns, half the bench phase. Among those within "
        f"{NEAR_PICK * 1e12:.0f} ps of the least CLK to Q at ss, the least CLK pin capacitance at tt wins, then the "
        "lesser CLK to Q, then the earlier sizing in the table. The library is for low supply noise, and CLK to Q "
        "hardly moves once the slaves are wide. CLK to Q is the worst of the four arcs at "
        f"the {CLOCK_SLEWS[0] * 1e9:.2f} ns slew, and the shortest write the worst of both masters and both values.",
        "",
    ]
    lines += sweep_rows(results, pick)
    bits = pattern_bits()
    lines += [
        "",
        "## Benches",
        "",
        "| corner | models | VDD (V) | temperature (C) |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner['name']} | {corner['models']} | {corner['vdd']:.2f} | {corner['temp']} |")
    lines += [
        "",
        "| bench | setting |",
        "|---|---|",
        f"| pattern | {len(WARMUP_BITS)} warm-up bits, then {PATTERN_BITS} bits from seed {PATTERN_SEED}: "
        f"{''.join(map(str, bits))} |",
        f"| clock | ideal ramps at the pin, {PHASE * 1e9:.0f} ns phases, slews (20% to 80%) of "
        f"{' and '.join(f'{slew * 1e9:.2f}' for slew in CLOCK_SLEWS)} ns, first edge rising |",
        f"| data | ideal {DATA_SLEW * 1e12:.0f} ps ramps in the middle of each phase |",
        f"| load | {LOAD * 1e15:.0f} fF on Q |",
        f"| pattern check | Q within {RAIL_TOLERANCE:.0%} of VDD of D's rail {CHECK_GUARD * 1e12:.0f} ps before the "
        "next clock ramp, and after the warm-up one mid-rail crossing of Q when it changes and none when it does not |",
        f"| write | the master is loaded and closed, D changes, and CLK opens it for a trial phase at the "
        f"{SLOW_SLEW * 1e9:.1f} ns slew. A write counts when both master nodes and Q are within "
        f"{RAIL_TOLERANCE:.0%} of VDD of the new value {HOLD_AFTER * 1e9:.0f} ns after the master closes |",
        f"| bisection | {BISECTION_STEPS} steps between 0 and {PHASE * 1e9:.0f} ns after both ends, "
        f"{PHASE / 2 ** BISECTION_STEPS * 1e12:.1f} ps resolution. A phase below the ramp is a triangle |",
        f"| transient | {MAX_STEP * 1e12:.0f} ps maximum step, Gear, one ngspice thread a run |",
        "",
        "This run does not cover set-up and hold, a fast corner, loads other than the one above, the extracted "
        "cell, or the widths of the input inverters and the CLKB inverter, which keep the values in the table of "
        "devices.",
        "",
    ]
    path.write_text("\n".join(lines))


def write_cell(path, template, sizing):
    path.write_text(sized_text(template, sizing_widths(sizing)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"ngspice runs at a time, at most {MOST_JOBS}")
    parser.add_argument("--netlist", default=str(NETLIST), help="the cell's schematic, rewritten with the pick")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        # Check the tools and inputs
        spice.require_ngspice()
        if not 1 <= args.jobs <= MOST_JOBS:
            raise SizingError(f"--jobs {args.jobs} is outside 1 to {MOST_JOBS}")
        cores = len(os.sched_getaffinity(0))
        if args.jobs > cores:
            raise SizingError(f"--jobs {args.jobs} is more than the {cores} cores this process may use")
        netlist = Path(args.netlist)
        template = read_netlist(netlist)
        problems = layout_problems(read_devices(template, netlist))
        if problems:
            raise SizingError(f"{netlist} breaks the row: {'; '.join(problems)}")
        kit = spice.kit_paths()
        WORK.mkdir(parents=True, exist_ok=True)
        print(f"{len(sizings())} sizings, {args.jobs} workers on {cores} cores, folders under {WORK}", flush=True)

        # Sweep every sizing at both corners
        results, runs = run_sweep(WORK, kit, args.jobs, template)
        pick = choose(results)
        for index, result in enumerate(results):
            print(f"s{index:02d} {sizing_label(result['sizing'])}: pattern {pattern_text(result, 'tt')} at tt, "
                  f"{pattern_text(result, 'ss')} at ss, CLK to Q at ss {ps(clock_to_q(result, 'ss'))} ps", flush=True)

        # Write the pick and the report
        if pick:
            write_cell(netlist, template, pick["sizing"])
            print(f"pick: {sizing_label(pick['sizing'])}, written to {netlist}", flush=True)
        devices = read_devices(read_netlist(netlist), netlist)
        command = f"taskset -c 0-3 python3 {SCRIPT} --jobs {args.jobs}"
        minutes = (time.monotonic() - started) / 60
        write_report(REPORT, command, results, pick, devices, runs, args.jobs, minutes)
        print(f"report written to {REPORT.relative_to(REPO)} after {runs} runs and {minutes:.1f} minutes", flush=True)
    except CharError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    if not pick:
        print("no sizing passes the pattern and the writes at tt and ss", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
