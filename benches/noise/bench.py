#!/usr/bin/env python3
"""Supply noise bench of the DET cells against sg13g2_dfrbp_1."""

import argparse
import json
import math
import os
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))

from char import spice
from char.spice import CharError

NETLISTS = REPO / "build" / "extracted"
PATTERN_FILE = REPO / "benches" / "noise" / "pattern_a05.txt"
RUN_ROOT = REPO / "build" / "noise"
MOST_JOBS = 8

# Cells under test, the reference last
CELLS = ["dalyx_detff_1", "dalyx_detffp_1", "dalyx_detffc_1", "sg13g2_dfrbp_1"]
REFERENCE = "sg13g2_dfrbp_1"
SIGNOFF_CELL = "dalyx_detff_1"
SINGLE_EDGE = {"sg13g2_dfrbp_1"}
DRIVER = "sg13g2_buf_1"
LOAD = "sg13g2_inv_1"

CORNERS = {
    "tt": {"models": "mos_tt", "vdd": 1.20, "temp": 25},
    "ss": {"models": "mos_ss", "vdd": 1.08, "temp": 125},
}

# Stimulus at 500 Mb/s
RATE = 500e6
RAMP = 50e-12
FIRST_EDGE = 2e-9
MAX_STEP = 2e-12
RETRY_STEP_SHARE = 0.9
LOADS = 5
LOAD_CAPACITANCE = 25e-15

# D changes 0.375 of a bit before its capture edge. Half a bit would put every D change on a falling
# clock edge of sg13g2_dfrbp_1, whose spikes would then add up. The window's bounds lie 0.4 of a bit
# after a capture edge, when Q has settled in every cell at ss and sg13g2_dfrbp_1's clock has not yet
# fallen, and Q is checked there.
DATA_LEAD_SHARE = 0.375
SETTLED_SHARE = 0.4
WINDOW_LEAD_SHARE = 1 - DATA_LEAD_SHARE - SETTLED_SHARE
RAIL_SHARE = 0.1

# Measurement
RESAMPLE = 1e-12
SLOPE_SPAN = 10e-12
# Activities 0 and 1 repeat every two bits, so two bits hold all of their events.
WINDOW_BITS = {"a0": 2, "a1": 2}

# Activity patterns. Each activity but 0.5 runs twice, and each figure is the larger of the two runs.
ACTIVITIES = {
    "a0": ["a0_zeros", "a0_ones"],
    "a05": ["a05"],
    "a1": ["a1_from_0", "a1_from_1"],
}

# D to Q delay. Each offset is the time from the D edge to the clock edge at the ideal sources.
# A hold bit after each test lets a late capture finish at the next edge, so that every test
# starts from a settled Q. The DET block has an odd length, so it tests each edge kind both ways
# whichever edge it starts on.
OFFSETS = [round(80e-12 + 40e-12 * index, 15) for index in range(16)]
DOUBLE_EDGE_BLOCK = [("test", 1), ("hold", 1), ("test", 0), ("hold", 0), ("hold", 0),
                     ("test", 1), ("hold", 1), ("test", 0), ("hold", 0)]
SINGLE_EDGE_BLOCK = [("test", 1), ("hold", 1), ("test", 0), ("hold", 0)]

# The stretch rows of dalyx_detffp_1 and dalyx_detffc_1 read activity 0.5 and the delay alone.
LOCKED_PATTERNS = {"dalyx_detffp_1": ["a05"], "dalyx_detffc_1": ["a05"]}
FIGURES = ["peak_ua", "slope_ma_per_ns", "rms_ua", "energy_fj"]
RATIO_NAMES = {"peak_ua": "peak", "slope_ma_per_ns": "slope", "rms_ua": "rms", "energy_fj": "energy"}


class NoiseError(Exception):
    pass


# Names and inputs

def short_name(cell):
    """The name in the printed figures: dalyx_detff_1 gives detff_1."""
    return cell.split("_", 1)[1]


def read_pattern(path=PATTERN_FILE):
    """The 32 bits of the activity 0.5 pattern."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"missing pattern file {path}") from None
    rows = [line.strip() for line in lines if line.strip() and not line.startswith("#")]
    if len(rows) != 1:
        raise NoiseError(f"{path} holds {len(rows)} pattern lines, expected one")
    row = rows[0]
    if len(row) != 32 or set(row) - {"0", "1"}:
        raise NoiseError(f"{path} holds '{row}', expected 32 bits of 0 and 1")
    return [int(bit) for bit in row]


def pattern_bits(name, pattern_a05):
    """The measured bits of a pattern."""
    if name not in [pattern for patterns in ACTIVITIES.values() for pattern in patterns]:
        raise NoiseError(f"unknown pattern {name}")
    if name == "a05":
        return list(pattern_a05)
    count = WINDOW_BITS[name.split("_")[0]]
    if name == "a0_zeros":
        return [0] * count
    if name == "a0_ones":
        return [1] * count
    if name == "a1_from_0":
        return [index % 2 for index in range(count)]
    return [1 - index % 2 for index in range(count)]


def warmup_bits(last):
    """Eight bits that take both values through both clock phases and end at last."""
    other = 1 - last
    return [other, other, last, last, other, other, last, last]


def subcircuit_ports(path, cell):
    """Port names of cell in the netlist at path."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"missing extracted netlist {path}; run signoff extract signoff/dalyx.toml {cell}") from None
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise NoiseError(f"{path} has no subcircuit {cell}")


def holds_cell(path, cell):
    """Whether the netlist at path defines cell."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise NoiseError(f"missing netlist {path}") from None
    return any([field.lower() for field in line.split()[:1]] == [".subckt"] and line.split()[1:2] == [cell]
               for line in lines)


def netlist_path(cell, given=None):
    """The extracted netlist of cell: signoff's own where it holds the cell, else build/extracted."""
    if given is not None and holds_cell(given, cell):
        return Path(given)
    return NETLISTS / f"{cell}.spice"


# Stimulus

class Timing:
    """Edge times of one data rate."""

    def __init__(self, rate=RATE):
        if not 50e6 <= rate <= 4e9:
            raise NoiseError(f"data rate {rate / 1e6:g} Mb/s is outside 50 to 4000 Mb/s")
        self.rate = rate
        self.bit = 1 / rate
        self.data_lead = DATA_LEAD_SHARE * self.bit
        self.window_lead = WINDOW_LEAD_SHARE * self.bit

    def edge(self, index):
        """Middle of the ideal clock ramp that captures bit index."""
        return FIRST_EDGE + index * self.bit


def clock_points(timing, vdd, bits, single_edge):
    """Ideal clock: a DET cell takes both edges, a single-edge cell rising edges at the bit rate."""
    points = [(0.0, 0.0)]
    half = RAMP / 2
    for index in range(bits + 1):
        edge = timing.edge(index)
        if single_edge:
            points += [(edge - half, 0.0), (edge + half, vdd)]
            fall = edge + timing.bit / 2
            points += [(fall - half, vdd), (fall + half, 0.0)]
        else:
            before, after = (0.0, vdd) if index % 2 == 0 else (vdd, 0.0)
            points += [(edge - half, before), (edge + half, after)]
    return points


def data_points(timing, vdd, values, leads):
    """Ideal D: bit index takes values[index], moving leads[index] before its edge where it changes."""
    points = [(0.0, values[0] * vdd)]
    half = RAMP / 2
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        middle = timing.edge(index) - leads[index]
        if middle - half <= points[-1][0]:
            raise NoiseError(f"D edge of bit {index} at {middle:.4g} s comes before the previous one ends")
        points += [(middle - half, values[index - 1] * vdd), (middle + half, values[index] * vdd)]
    return points


# Deck

def instance_line(name, cell, ports, nets):
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"no net for port {missing[0]} of {cell}")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def bench_deck(title, header, netlists, cell, vdd, clock, data, stop, data_file, max_step, initial=None,
               vectors=()):
    """One run: the cell, its clock and data drivers and its load, on four supplies."""
    ports = {name: subcircuit_ports(path, name) for name, path in netlists.items()}
    cell_nets = {"Q": "q", "Q_N": "q_n", "CLK": "clk", "D": "d", "RESET_B": "vcell", "VDD": "vcell", "VSS": "0"}
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {path}" for path in dict.fromkeys(netlists.values())]
    # Gear integration, since the trapezoidal rule rings in the supply current over long steps.
    lines += [
        ".option method=gear",
        f"VCELL vcell 0 {vdd}",
        f"VCLOCK vclock 0 {vdd}",
        f"VDATA vdata 0 {vdd}",
        f"VLOAD vload 0 {vdd}",
        f"VCLOCKIN clock_source 0 {spice.pwl(clock)}",
        instance_line("XCLOCK", DRIVER, ports[DRIVER], {"X": "clk", "A": "clock_source", "VDD": "vclock", "VSS": "0"}),
        f"VDATAIN data_source 0 {spice.pwl(data)}",
        instance_line("XDATA", DRIVER, ports[DRIVER], {"X": "d", "A": "data_source", "VDD": "vdata", "VSS": "0"}),
        instance_line("XDUT", cell, ports[cell], cell_nets),
    ]
    for index in range(LOADS):
        nets = {"Y": f"load{index}", "A": "q", "VDD": "vload", "VSS": "0"}
        lines.append(instance_line(f"XLOAD{index}", LOAD, ports[LOAD], nets))
        lines.append(f"CLOAD{index} load{index} 0 {LOAD_CAPACITANCE:.6g}")
    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(initial.items())))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {spice.deck_stop(stop):.10g} 0 {max_step:.6g}",
        f"wrdata {data_file} " + " ".join(dict.fromkeys(["v(clk)", "v(d)", "v(q)", "i(vcell)", "i(vclock)",
                                                           *vectors])),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(run_dir, name, make_deck, stop, kit):
    """Run a deck, and once more at 0.9 of its step if ngspice stops with 'timestep too small'."""
    def attempt(own_name, step):
        return spice.run(run_dir, own_name, make_deck(f"{own_name}.txt", step), stop, kit)

    try:
        return attempt(name, MAX_STEP)
    except spice.TimestepError:
        # ngspice 45 sometimes stops at a source's breakpoint with a step near 1e-24 s. The same
        # deck with a slightly shorter maximum step runs through. The notice leaves out ngspice's
        # own words, which signoff takes as a failed run in a command's output.
        print(f"ngspice stopped {name} at a breakpoint with a vanishing step, so it runs again as {name}_again "
              f"with a maximum step of {RETRY_STEP_SHARE * MAX_STEP:.3g} s", flush=True)
    return attempt(f"{name}_again", RETRY_STEP_SHARE * MAX_STEP)


# Current figures

def drawn_current(waves, source):
    """Current drawn from a supply source, positive out of its plus terminal."""
    return [-value for value in waves[f"i({source})"]]


def resample(time, values, start, stop, step=RESAMPLE):
    """values on a grid of step from start to stop, by straight lines between samples."""
    if start < time[0] or stop > time[-1]:
        raise NoiseError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    count = int(round((stop - start) / step))
    grid = []
    index = 1
    for point in range(count + 1):
        moment = start + point * step
        while index < len(time) - 1 and time[index] < moment:
            index += 1
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        grid.append(v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
    return grid


def current_figures(grid, step, vdd, bits):
    """Peak, largest slope over SLOPE_SPAN, RMS and energy per bit of a resampled drawn current."""
    if len(grid) < 2:
        raise NoiseError("the window holds fewer than two samples")
    span = int(round(SLOPE_SPAN / step))
    if span < 1 or span >= len(grid):
        raise NoiseError(f"the window of {len(grid)} samples is shorter than the slope span")
    slope = max(abs(grid[index + span] - grid[index]) for index in range(len(grid) - span)) / (span * step)
    charge = sum((a + b) / 2 for a, b in zip(grid, grid[1:])) * step
    square = sum((a * a + a * b + b * b) / 3 for a, b in zip(grid, grid[1:])) * step
    length = (len(grid) - 1) * step
    return {
        "peak_ua": max(grid) * 1e6,
        "slope_ma_per_ns": slope * 1e3 * 1e-9,
        "rms_ua": math.sqrt(square / length) * 1e6,
        "energy_fj": vdd * charge / bits * 1e15,
    }


def window_currents(waves, start, stop):
    """The cell's and the clock driver's current over the window, resampled."""
    time = waves["time"]
    return (resample(time, drawn_current(waves, "vcell"), start, stop),
            resample(time, drawn_current(waves, "vclock"), start, stop))


def window_figures(waves, start, stop, vdd, bits):
    """Figures of the cell and clock driver current over the window, and that current."""
    cell, clock = window_currents(waves, start, stop)
    total = [a + b for a, b in zip(cell, clock)]
    return current_figures(total, RESAMPLE, vdd, bits), total


def larger(first, second):
    """Each figure as the larger of two runs."""
    if set(first) != set(second):
        raise NoiseError("the two runs give different figures")
    return {name: max(first[name], second[name]) for name in first}


# Activity runs

class Bench:
    """The runs of one corner."""

    def __init__(self, corner, vdd, header, run_dir, kit, netlist=None, rate=RATE, pattern_a05=None):
        self.corner = corner
        self.vdd = vdd
        self.header = header
        self.run_dir = Path(run_dir).resolve()
        self.kit = kit
        self.timing = Timing(rate)
        self.pattern_a05 = pattern_a05 if pattern_a05 is not None else read_pattern()
        self.netlists = {}
        for cell in CELLS + [DRIVER, LOAD]:
            path = netlist_path(cell, netlist)
            subcircuit_ports(path, cell)
            self.netlists[cell] = path

        # Copy the kit's .spiceinit before the runs start, since runs side by side would each copy it
        self.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit["spiceinit"], self.run_dir / ".spiceinit")

    def cell_netlists(self, cell):
        return {name: self.netlists[name] for name in (DRIVER, LOAD, cell)}

    def activity_run(self, cell, pattern, initial=None, tag="", probes=()):
        """One pattern through one cell: its figures, its window and the checked bits.

        initial gives nets their voltages at the start, and probes are nets whose voltages at the end
        of the window come back as end_state.
        """
        timing = self.timing
        measured = pattern_bits(pattern, self.pattern_a05)
        values = warmup_bits(measured[-1]) + measured
        leads = [timing.data_lead] * len(values)
        first = len(values) - len(measured)
        start = timing.edge(first) - timing.data_lead - timing.window_lead
        stop = start + len(measured) * timing.bit
        single = cell in SINGLE_EDGE
        clock = clock_points(timing, self.vdd, len(values), single)
        data = data_points(timing, self.vdd, values, leads)
        name = f"{short_name(cell)}_{pattern}{tag}"
        title = f"noise bench: {cell}, {pattern}{tag}, {self.corner}, {timing.rate / 1e6:g} Mb/s"

        def make_deck(data_file, step):
            return bench_deck(title, self.header, self.cell_netlists(cell), cell, self.vdd, clock, data,
                              stop + RESAMPLE, data_file, step, initial, [f"v({net})" for net in probes])

        waves = simulate(self.run_dir, name, make_deck, stop + RESAMPLE, self.kit)
        missed = missed_bits(waves, timing, self.vdd, values, first)
        figures, total = window_figures(waves, start, stop, self.vdd, len(measured))
        cell_current, clock_current = window_currents(waves, start, stop)
        result = {"cell": cell, "pattern": pattern, "figures": figures, "missed": missed,
                  "start": start, "stop": stop, "current": total, "cell_current": cell_current,
                  "clock_current": clock_current, "q_start": waves["v(q)"][0]}
        if probes:
            result["end_state"] = {net: spice.value_at(waves["time"], waves[f"v({net})"], stop) for net in probes}
        return result


def missed_bits(waves, timing, vdd, values, first):
    """Measured bits whose Q is not within RAIL_SHARE of its rail when the next D change is due."""
    time, q = waves["time"], waves["v(q)"]
    missed = []
    for index in range(first, len(values)):
        moment = timing.edge(index) + timing.bit * SETTLED_SHARE
        level = spice.value_at(time, q, moment)
        if values[index] and level < (1 - RAIL_SHARE) * vdd or not values[index] and level > RAIL_SHARE * vdd:
            missed.append(index - first)
    return missed


# D to Q delay

def tdq_schedule(single_edge, offsets=OFFSETS):
    """Bits, leads and tests of the delay run: each test is (bit, offset, edge, direction)."""
    block = SINGLE_EDGE_BLOCK if single_edge else DOUBLE_EDGE_BLOCK
    values = warmup_bits(0)
    leads = [None] * len(values)
    tests = []
    for offset in offsets:
        for kind, value in block:
            index = len(values)
            values.append(value)
            leads.append(offset if kind == "test" else None)
            if kind == "test":
                edge = "rise" if single_edge or index % 2 == 0 else "fall"
                tests.append((index, offset, edge, +1 if value else -1))
    return values, leads, tests


def test_delay(waves, timing, vdd, index, offset, direction):
    """D to Q delay of one test at the cell's pins, or None where Q did not follow by the next edge."""
    time = waves["time"]
    level = vdd / 2
    edge = timing.edge(index)
    d_time = spice.crossing(time, waves["v(d)"], level, direction, edge - offset - 4 * RAMP, edge + timing.bit / 2)
    if d_time is None:
        raise NoiseError(f"D does not move at bit {index}")
    q_time = spice.crossing(time, waves["v(q)"], level, direction, d_time, timing.edge(index + 1))
    return None if q_time is None else q_time - d_time


def test_results(tests, delays):
    """Each test with its delay, measured or failed."""
    return [{"bit": index, "offset": offset, "edge": edge, "direction": direction, "delay": delay,
             "status": "failed" if delay is None else "measured"}
            for (index, offset, edge, direction), delay in zip(tests, delays)]


def kind_name(edge, direction):
    return f"{edge} {'up' if direction > 0 else 'down'}"


def least_delays(results, cell=""):
    """The least delay of each clock edge and data direction, and its offset.

    The least must lie between two offsets of the list, since otherwise a smaller delay may lie beyond them.
    """
    prefix = f"{cell}: " if cell else ""
    kinds = {}
    for row in results:
        kinds.setdefault(kind_name(row["edge"], row["direction"]), []).append(row)
    least = {}
    for kind, rows in sorted(kinds.items()):
        rows = sorted(rows, key=lambda row: row["offset"])
        measured = [(row["delay"], position) for position, row in enumerate(rows) if row["status"] == "measured"]
        if not measured:
            raise NoiseError(f"{prefix}Q never follows D at a {kind} test")
        delay, position = min(measured)
        offset = rows[position]["offset"]
        if position == 0 or position == len(rows) - 1:
            raise NoiseError(f"{prefix}the least delay of the {kind} tests lies at the end of the offsets, "
                             f"{offset * 1e12:.0f} ps, so the offsets do not reach it")
        least[kind] = {"delay": delay, "offset": offset}
    return least


def tdq_run(bench, cell, offsets=None):
    timing = bench.timing
    single = cell in SINGLE_EDGE
    values, leads, tests = tdq_schedule(single, offsets or OFFSETS)
    leads = [timing.data_lead if lead is None else lead for lead in leads]
    stop = timing.edge(len(values))
    clock = clock_points(timing, bench.vdd, len(values), single)
    data = data_points(timing, bench.vdd, values, leads)
    title = f"noise bench: {cell}, D to Q delay, {bench.corner}, {timing.rate / 1e6:g} Mb/s"

    def make_deck(data_file, step):
        return bench_deck(title, bench.header, bench.cell_netlists(cell), cell, bench.vdd, clock, data, stop,
                          data_file, step)

    waves = simulate(bench.run_dir, f"{short_name(cell)}_tdq", make_deck, stop, bench.kit)
    delays = [test_delay(waves, timing, bench.vdd, index, offset, direction)
              for index, offset, edge, direction in tests]
    return {"cell": cell, "tests": test_results(tests, delays)}


def with_least(run):
    """A delay run with the least delay of each kind and the largest of those, tdq_ps."""
    least = least_delays(run["tests"], run.get("cell", ""))
    return dict(run, least=least, tdq_ps=max(row["delay"] for row in least.values()) * 1e12)


# Figures

def cell_figures(runs, tdq):
    """Each figure and activity of one cell, from its runs keyed by pattern, where it has them."""
    figures = {}
    for activity, patterns in ACTIVITIES.items():
        if not all(pattern in runs for pattern in patterns):
            continue
        taken = runs[patterns[0]]["figures"]
        for pattern in patterns[1:]:
            taken = larger(taken, runs[pattern]["figures"])
        for name, value in taken.items():
            figures[f"{name}_{activity}"] = value
    figures["tdq_ps"] = tdq["tdq_ps"]
    return figures


def ratios(figures, reference):
    """Each figure of a DET cell over the reference's, under the locked names."""
    result = {}
    for activity in ACTIVITIES:
        for name in FIGURES:
            key = f"{name}_{activity}"
            if key not in figures:
                continue
            if reference[key] <= 0:
                raise NoiseError(f"the reference's {key} is {reference[key]:.4g}, not positive")
            result[f"{RATIO_NAMES[name]}_ratio_{activity}"] = figures[key] / reference[key]
    if reference["tdq_ps"] <= 0:
        raise NoiseError(f"the reference's tdq_ps is {reference['tdq_ps']:.4g}, not positive")
    result["tdq_ratio"] = figures["tdq_ps"] / reference["tdq_ps"]
    return result


def printed_lines(table):
    """'name = value' lines, each cell's figures first and then its ratios."""
    lines = []
    for cell in CELLS:
        short = short_name(cell)
        for name, value in table[cell]["figures"].items():
            lines.append(f"{short}_{name} = {value:.6g}")
        for name, value in table[cell].get("ratios", {}).items():
            lines.append(f"{short}_{name} = {value:.6g}")
    return lines


# Runs

def job_count(requested=None):
    if requested is not None:
        if requested < 1:
            raise NoiseError(f"--jobs {requested} is not a positive count")
        return requested
    return max(1, min(MOST_JOBS, len(os.sched_getaffinity(0))))


def run_corner(bench, jobs, cells=CELLS, with_tdq=True, patterns=None, strict=True, locked=False):
    """Every run of the corner, several at once, each on one thread.

    locked leaves out the runs that no locked row reads.
    """
    patterns = patterns or [name for names in ACTIVITIES.values() for name in names]
    work = [(cell, "tdq") for cell in cells if with_tdq]
    for cell in cells:
        work += [(cell, pattern) for pattern in patterns
                 if not locked or pattern in LOCKED_PATTERNS.get(cell, patterns)]
    started = time.monotonic()

    def one(item):
        cell, pattern = item
        begun = time.monotonic()
        if pattern == "tdq":
            result = with_least(tdq_run(bench, cell))
        else:
            result = bench.activity_run(cell, pattern)
        print(f"  {bench.corner} {cell} {pattern} done in {time.monotonic() - begun:.0f} s", flush=True)
        return item, result

    print(f"noise bench at {bench.corner}, {bench.timing.rate / 1e6:g} Mb/s: {len(work)} ngspice runs, "
          f"{jobs} at a time, in {bench.run_dir}", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, work))
    print(f"noise bench at {bench.corner}: {len(work)} runs in {time.monotonic() - started:.0f} s", flush=True)

    if strict:
        for (cell, pattern), result in results.items():
            if pattern != "tdq" and result["missed"]:
                raise NoiseError(f"{cell} misses bits {result['missed']} of pattern {pattern} at {bench.corner}")
    return results


def table_of(results, cells=CELLS):
    table = {}
    for cell in cells:
        runs = {pattern: result for (name, pattern), result in results.items() if name == cell and pattern != "tdq"}
        table[cell] = {"figures": cell_figures(runs, results[(cell, "tdq")]), "least": results[(cell, "tdq")]["least"]}
    for cell in cells:
        if cell != REFERENCE:
            table[cell]["ratios"] = ratios(table[cell]["figures"], table[REFERENCE]["figures"])
    return table


def own_header(corner, run_dir, kit):
    """The models, temperature and supply of a corner, as signoff's header gives them."""
    data = CORNERS[corner]
    path = Path(run_dir).resolve() / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        f"* {corner}",
        f".lib {kit['models']} {data['models']}",
        f".temp {data['temp']}",
        f".param vdd={data['vdd']}",
        "",
    ]))
    return path


def own_bench(corner, run_dir, kit, rate=RATE):
    """The bench of a corner of CORNERS, with its own header, when signoff does not run it."""
    if corner not in CORNERS:
        raise NoiseError(f"unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    header = own_header(corner, run_dir, kit)
    return Bench(corner, CORNERS[corner]["vdd"], header, run_dir, kit, None, rate)


def bench_from_environment(arguments, kit):
    """The bench of signoff's corner, or of --corner when signoff does not run it."""
    if os.environ.get("SIGNOFF_CORNER"):
        corner = os.environ["SIGNOFF_CORNER"]
        missing = [name for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise NoiseError(f"signoff set SIGNOFF_CORNER but not {missing[0]}")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise NoiseError(f"unparsable SIGNOFF_VDD '{os.environ['SIGNOFF_VDD']}'") from None
        header = Path(os.environ["SIGNOFF_HEADER"])
        if not header.is_file():
            raise NoiseError(f"missing signoff header {header}")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist or not holds_cell(netlist, SIGNOFF_CELL):
            raise NoiseError(f"signoff's netlist {netlist or '(none)'} does not define {SIGNOFF_CELL}")
        return Bench(corner, vdd, header, os.environ["SIGNOFF_DIR"], kit, netlist, arguments.rate * 1e6)
    run_dir = arguments.run_dir or RUN_ROOT / f"{arguments.corner}_{arguments.rate:g}"
    return own_bench(arguments.corner, run_dir, kit, arguments.rate * 1e6)


def save(path, bench, results, table):
    """Figures and the data of each run, beside the runs."""
    runs = []
    for (cell, pattern), result in sorted(results.items()):
        runs.append({key: value for key, value in result.items() if not key.endswith("current")})
    data = {"corner": bench.corner, "vdd": bench.vdd, "rate": bench.timing.rate, "offsets": OFFSETS,
            "table": table, "runs": runs}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt or ss, when signoff does not set SIGNOFF_CORNER")
    parser.add_argument("--rate", type=float, default=RATE / 1e6, help="data rate in Mb/s")
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the usable cores, at most 8)")
    parser.add_argument("--run-dir", type=Path, help="folder of the runs")
    parser.add_argument("--locked", action="store_true", help="only the runs that the locked rows read")
    arguments = parser.parse_args()

    try:
        spice.require_ngspice()
        kit = spice.kit_paths()
        bench = bench_from_environment(arguments, kit)
        results = run_corner(bench, job_count(arguments.jobs), locked=arguments.locked)
        table = table_of(results)
        save(bench.run_dir / "noise.json", bench, results, table)
    except (NoiseError, CharError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    for line in printed_lines(table):
        print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
