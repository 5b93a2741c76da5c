#!/usr/bin/env python3
"""Capture bench of the DET cells across models, supplies and temperatures."""

import argparse
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "sizing"))

from size_detff import SizingError, crossing, kit_paths, pwl, require_ngspice, run_deck, value_at, verdict

REPO = Path(__file__).resolve().parents[1]
ROWS = REPO / "benches" / "capture.toml"
MISSES = REPO / "tests" / "cases" / "capture_misses.txt"
NETLISTS = REPO / "build" / "extracted"
RUN_DIR = REPO / "build" / "capture"
MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
ROW_KEYS = {"cell", "models", "vdd", "temperature"}
MOST_JOBS = 8

# The clock runs at 250 MHz and D changes half a phase before each edge.
PHASE = 2e-9
FIRST_EDGE = 2e-9
RAMP = 50e-12
LOAD = 6e-15
MAX_STEP = "5p"
RAIL_FRACTION = 0.9

# Bit k is taken at edge k, and edge 0 rises. The checked bits give each edge kind every
# pair of old and new Q, and a falling edge that takes 1 both after an edge that left Q
# at 0 (edge 5) and after one that moved Q to 0 (edge 7).
WARMUP_BITS = [0, 0, 0, 0]
CHECKED_BITS = [0, 1, 0, 1, 1, 0, 1, 1, 0, 0]
BITS = WARMUP_BITS + CHECKED_BITS
STOP = FIRST_EDGE + len(BITS) * PHASE + PHASE / 2

# ngspice measures the falling edge that takes 1 after an unchanged edge, as a second reading.
MEASURED_EDGE = 5
MEASURE_TOLERANCE = 2e-12
VECTORS = ["v(clk)", "v(d)", "v(q)"]


# Rows and misses

def read_rows(path):
    """The rows of the bench, each a cell and a condition."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"missing rows file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"unreadable rows file {path}: {error}") from None
    unknown = set(data) - {"row"}
    if unknown:
        raise SizingError(f"unknown key {sorted(unknown)[0]} in {path}")
    rows = data.get("row")
    if not isinstance(rows, list) or not rows:
        raise SizingError(f"no [[row]] in {path}")
    checked = []
    for number, row in enumerate(rows, start=1):
        where = f"row {number} of {path}"
        if not isinstance(row, dict):
            raise SizingError(f"{where} is not a table")
        missing = ROW_KEYS - set(row)
        if missing:
            raise SizingError(f"{where} has no {sorted(missing)[0]}")
        extra = set(row) - ROW_KEYS
        if extra:
            raise SizingError(f"{where} has an unknown key {sorted(extra)[0]}")
        if not isinstance(row["cell"], str) or not re.fullmatch(r"dalyx_\w+", row["cell"]):
            raise SizingError(f"{where} names no dalyx cell: {row['cell']!r}")
        if row["models"] not in MODELS:
            raise SizingError(f"{where} has models {row['models']!r}, not one of {', '.join(MODELS)}")
        for key, low, high in (("vdd", 1.0, 1.4), ("temperature", -55, 150)):
            value = row[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
                raise SizingError(f"{where} has {key} {value!r}, outside {low} to {high}")
        checked.append({"cell": row["cell"], "models": row["models"], "vdd": float(row["vdd"]),
                        "temperature": float(row["temperature"])})
    names = [row_name(row) for row in checked]
    for name in names:
        if names.count(name) > 1:
            raise SizingError(f"{path} lists {name} twice")
    return checked


def row_name(row):
    return f"{row['cell']} {row['models']} {row['vdd']:.2f} V {row['temperature']:g} C"


def row_key(row):
    return (row["cell"], row["models"], f"{row['vdd']:.2f}", f"{row['temperature']:g}")


def read_misses(path):
    """Listed misses as {(cell, models, vdd, temperature): reason}, one per line."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"missing list of misses {path}") from None
    misses = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(maxsplit=4)
        if len(fields) < 5 or fields[1] not in MODELS:
            raise SizingError(f"line {number} of {path} is not CELL MODELS VDD TEMPERATURE REASON")
        try:
            key = (fields[0], fields[1], f"{float(fields[2]):.2f}", f"{float(fields[3]):g}")
        except ValueError:
            raise SizingError(f"line {number} of {path} is not CELL MODELS VDD TEMPERATURE REASON") from None
        misses[key] = fields[4]
    return misses


# Deck

def clock_points(vdd, count):
    """An ideal ramp of RAMP centred on each edge, the first rising."""
    points = [(0.0, 0.0)]
    for index in range(count):
        edge = FIRST_EDGE + index * PHASE
        before, after = (0.0, vdd) if index % 2 == 0 else (vdd, 0.0)
        points.append((edge - RAMP / 2, before))
        points.append((edge + RAMP / 2, after))
    return points


def data_points(vdd, bits):
    """D changes half a phase before each edge that takes a new bit."""
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = FIRST_EDGE + index * PHASE - PHASE / 2 - RAMP / 2
            points.append((change, bits[index - 1] * vdd))
            points.append((change + RAMP, bits[index] * vdd))
    return points


def measure_lines(vdd):
    """ngspice's own reading of the delay and level after MEASURED_EDGE."""
    nominal = FIRST_EDGE + MEASURED_EDGE * PHASE
    direction = "rise" if MEASURED_EDGE % 2 == 0 else "fall"
    next_direction = "fall" if direction == "rise" else "rise"
    q_direction = "rise" if BITS[MEASURED_EDGE] else "fall"
    half = f"{vdd / 2:.6g}"
    return [
        f"meas tran capture_edge when v(clk)={half} {direction}=1 td={nominal - PHASE / 2:.6g}",
        f"meas tran capture_q when v(q)={half} {q_direction}=1 td={nominal - PHASE / 4:.6g}",
        f"meas tran capture_level find v(q) when v(clk)={half} {next_direction}=1 td={nominal + PHASE / 2:.6g}",
    ]


def deck(row, kit, netlist, name):
    vdd = row["vdd"]
    lines = [
        f"* {row['cell']} capture bench, {row_name(row)}",
        f".lib {kit['models']} {MODELS[row['models']]}",
        f".include {netlist}",
        f".include {kit['stdcell']}",
        f".temp {row['temperature']:g}",
        ".option reltol=1e-4 method=gear",
        f"VDD vdd 0 {vdd}",
        "",
        "* Drive CLK and D through the kit's buffer",
        f"VCLOCK clock_source 0 {pwl(clock_points(vdd, len(BITS) + 1))}",
        "XCLOCK clk clock_source vdd 0 sg13g2_buf_1",
        f"VDATA data_source 0 {pwl(data_points(vdd, BITS))}",
        "XDATA d data_source vdd 0 sg13g2_buf_1",
        "",
        "* Load Q",
        f"XDUT q clk d vdd 0 {row['cell']}",
        f"CLOAD q 0 {LOAD * 1e15:g}f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {STOP:.4g} 0 {MAX_STEP}",
        f"wrdata {name}.txt " + " ".join(VECTORS),
    ]
    lines += measure_lines(vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Judgement

def judge(waves, vdd, bits=BITS, first_checked=len(WARMUP_BITS)):
    """One record per checked edge, with Q's level over VDD at the next edge."""
    for vector in ["time"] + VECTORS:
        if vector not in waves:
            raise SizingError(f"the ngspice output has no {vector}")
    time_points, clock, q = waves["time"], waves["v(clk)"], waves["v(q)"]
    half = vdd / 2
    records = []
    for index in range(first_checked, len(bits)):
        rising = index % 2 == 0
        nominal = FIRST_EDGE + index * PHASE
        edge = crossing(time_points, clock, half, +1 if rising else -1, nominal - PHASE / 2, nominal + PHASE / 2)
        following = crossing(time_points, clock, half, -1 if rising else +1, nominal + PHASE / 2,
                             nominal + 3 * PHASE / 2)
        if edge is None or following is None:
            raise SizingError(f"CLK does not cross mid-rail at edge {index} or the one after it")
        old, new = bits[index - 1], bits[index]
        level = value_at(time_points, q, following) / vdd
        margin = level - RAIL_FRACTION if new else (1 - RAIL_FRACTION) - level
        delay = None
        if old != new:
            moved = crossing(time_points, q, half, +1 if new else -1, edge - PHASE / 4, following)
            delay = None if moved is None else moved - edge
        records.append({"edge": index, "kind": "rising" if rising else "falling", "old": old, "new": new,
                        "level": level, "margin": margin, "delay": delay, "passed": margin >= 0})
    return records


def worst(records):
    """The record with the least margin, the earliest of equals."""
    if not records:
        raise SizingError("no edge was judged")
    least = records[0]
    for record in records[1:]:
        if record["margin"] < least["margin"]:
            least = record
    return least


def slowest(records, kind, new):
    """The largest delay of the edges of one kind that move Q to new, None when one never moved Q."""
    delays = [record["delay"] for record in records if record["kind"] == kind and record["new"] == new
              and record["old"] != new]
    if not delays:
        raise SizingError(f"no {kind} edge moves Q to {new}")
    if any(delay is None for delay in delays):
        return None
    return max(delays)


def read_measures(log_text):
    """The values that the deck's meas lines print, by name."""
    values = {}
    for name in ("capture_edge", "capture_q", "capture_level"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log_text, re.MULTILINE)
        if not match:
            raise SizingError(f"ngspice printed no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise SizingError(f"unparsable {name} '{match.group(1)}' in the ngspice log") from None
        if not math.isfinite(values[name]):
            raise SizingError(f"unparsable {name} '{match.group(1)}' in the ngspice log")
    return values


def compare_measures(records, measures, vdd):
    """Failures where the bench and ngspice read MEASURED_EDGE differently."""
    record = next((record for record in records if record["edge"] == MEASURED_EDGE), None)
    if record is None:
        raise SizingError(f"edge {MEASURED_EDGE} was not judged")
    failures = []
    level = measures["capture_level"] / vdd
    if abs(level - record["level"]) > 0.01:
        failures.append(f"Q at the edge after edge {MEASURED_EDGE} is {record['level']:.4f} of VDD in the bench "
                        f"and {level:.4f} in ngspice's measure")
    delay = measures["capture_q"] - measures["capture_edge"]
    if record["delay"] is not None and abs(delay - record["delay"]) > MEASURE_TOLERANCE:
        failures.append(f"CLK to Q at edge {MEASURED_EDGE} is {record['delay'] * 1e12:.1f} ps in the bench "
                        f"and {delay * 1e12:.1f} ps in ngspice's measure")
    return failures


# Runs

def run_row(row, kit, netlists, run_dir):
    netlist = netlists / f"{row['cell']}.spice"
    if not netlist.is_file():
        raise SizingError(f"no extracted netlist {netlist}, which make build/extracted/{row['cell']}.spice writes")
    name = (f"{row['cell']}_{row['models']}_{row['vdd']:.2f}_{row['temperature']:g}"
            .replace("-", "m").replace(".", "p"))
    started = time.monotonic()
    waves = run_deck(run_dir, name, deck(row, kit, netlist, name), STOP, kit)
    records = judge(waves, row["vdd"])
    measures = read_measures((run_dir / f"{name}.log").read_text(errors="replace"))
    failures = compare_measures(records, measures, row["vdd"])
    return {"records": records, "failures": failures, "seconds": time.monotonic() - started}


def describe(row, result):
    least = worst(result["records"])
    lines = [f"{row_name(row)}: {'pass' if least['passed'] else 'FAIL'}, least margin {least['margin']:+.3f} of VDD "
             f"at edge {least['edge']} ({least['kind']}, Q {least['old']} to {least['new']}), "
             f"{result['seconds']:.0f} s"]
    for kind in ("rising", "falling"):
        for new in (1, 0):
            delay = slowest(result["records"], kind, new)
            text = "never" if delay is None else f"{delay * 1e12:.0f} ps"
            lines.append(f"  CLK {'rise' if kind == 'rising' else 'fall'} to Q {'rise' if new else 'fall'}: {text}")
    for record in result["records"]:
        if not record["passed"]:
            lines.append(f"  edge {record['edge']} {record['kind']} takes {record['new']} with Q at {record['old']}: "
                         f"Q is {record['level']:.3f} of VDD at the next edge")
    return lines


def judge_rows(rows, results, misses):
    """Failures of the whole run against the listed misses."""
    failures = []
    for row in rows:
        key = row_key(row)
        result = results[row_name(row)]
        failures += [f"{row_name(row)}: {failure}" for failure in result["failures"]]
        passed = worst(result["records"])["passed"]
        if key in misses:
            if passed:
                failures.append(f"{row_name(row)} passes now, take it off the list of misses")
            else:
                print(f"{row_name(row)}: FAIL, a listed miss ({misses[key]})", flush=True)
        elif not passed:
            failures.append(f"{row_name(row)} misses a capture")
    rows_keys = {row_key(row) for row in rows}
    for key in misses:
        if key not in rows_keys:
            failures.append(f"the list of misses names {' '.join(key)}, which is not a row")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", type=Path, default=ROWS, help="rows file")
    parser.add_argument("--misses", type=Path, default=MISSES, help="listed misses")
    parser.add_argument("--netlists", type=Path, default=NETLISTS, help="folder of extracted netlists")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR, help="folder for decks, logs and waveforms")
    parser.add_argument("--jobs", type=int, default=1, help=f"ngspice runs at once, 1 to {MOST_JOBS}")
    args = parser.parse_args()
    try:
        if not 1 <= args.jobs <= MOST_JOBS:
            raise SizingError(f"--jobs {args.jobs} is outside 1 to {MOST_JOBS}")
        require_ngspice()
        rows = read_rows(args.rows)
        misses = read_misses(args.misses)
        kit = kit_paths()
        args.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit["spiceinit"], args.run_dir / ".spiceinit")

        # Simulate each row
        print(f"capture bench: {len(rows)} rows, {args.jobs} at once, runs in {args.run_dir}", flush=True)
        results = {}
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = {row_name(row): pool.submit(run_row, row, kit, args.netlists, args.run_dir) for row in rows}
            for row in rows:
                results[row_name(row)] = jobs[row_name(row)].result()
                for line in describe(row, results[row_name(row)]):
                    print(line, flush=True)

        # Judge against the misses
        failures = judge_rows(rows, results, misses)
    except SizingError as error:
        print(f"capture bench failed: {error}", file=sys.stderr)
        return 1
    code = verdict(failures)
    if code == 0:
        print("capture bench: all rows pass or are listed misses", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
