"""Re-simulate Liberty entries with long phases, a fine step and both histories of Q."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import cells, measure, run, spice
from .reader import index_points, min_pulse_widths, parse, values
from .spice import CharError, crossing, ramp_time

ROWS = spice.REPO / "char" / "recheck.toml"
MISSES = spice.REPO / "tests" / "cases" / "recheck_misses.txt"

# An entry holds when it lies within 5% or 2 ps of the re-simulated figure, whichever is larger.
SHARE = 0.05
LEAST = 2e-12

# Each phase is long enough for Q and every floating node to settle, and D moves half a phase
# before each edge, so no edge of the run feels a set-up push-out.
PHASE = 4e-9
FIRST_EDGE = 2e-9
FINE_STEP = 1e-12

# Bit k is taken at edge k, and edge 0 rises. After four warm-up bits, each edge kind moves Q
# both ways once after an edge that moved Q and once after an edge that left it.
WARMUP_BITS = [0, 0, 0, 0]
CHECKED_BITS = [1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0]
BITS = WARMUP_BITS + CHECKED_BITS

# The inverter's input rises and falls twice.
INVERTER_EDGES = 4

ARC_KEYS = {"cell", "corner", "clock_slew", "load"}
PULSE_KEYS = {"cell", "corner", "level", "clock_slew", "widths"}
LEVELS = {"high": 1, "low": 0}


class FineContext(run.WorkerContext):
    """A worker's context whose runs never step longer than FINE_STEP."""

    def simulate(self, name, body, stop, vectors, max_step=FINE_STEP):
        return super().simulate(name, body, stop, vectors, min(max_step, FINE_STEP))


# Rows and misses

def bounded(row, key, where, low, high):
    value = row[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not low <= value <= high:
        raise CharError(f"{where} has {key} {value!r}, outside {low:g} to {high:g}")
    return float(value)


def check_keys(row, keys, where):
    if not isinstance(row, dict):
        raise CharError(f"{where} is not a table")
    missing = keys - set(row)
    if missing:
        raise CharError(f"{where} has no {sorted(missing)[0]}")
    extra = set(row) - keys
    if extra:
        raise CharError(f"{where} has an unknown key {sorted(extra)[0]}")
    if row["cell"] not in cells.CELLS:
        raise CharError(f"{where} names {row['cell']!r}, which the characteriser does not know")
    if row["corner"] not in spice.CORNERS:
        raise CharError(f"{where} has corner {row['corner']!r}, not one of {', '.join(sorted(spice.CORNERS))}")


def read_rows(path):
    """The [[arc]] and [[pulse]] rows of the bench."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise CharError(f"missing rows file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"unreadable rows file {path}: {error}") from None
    unknown = set(data) - {"arc", "pulse"}
    if unknown:
        raise CharError(f"unknown key {sorted(unknown)[0]} in {path}")
    rows = []
    for kind, keys in (("arc", ARC_KEYS), ("pulse", PULSE_KEYS)):
        entries = data.get(kind, [])
        if not isinstance(entries, list):
            raise CharError(f"{kind} in {path} is not a list of tables")
        for index, entry in enumerate(entries, start=1):
            where = f"[[{kind}]] {index} of {path}"
            check_keys(entry, keys, where)
            row = {"kind": kind, "cell": entry["cell"], "corner": entry["corner"],
                   "clock_slew": bounded(entry, "clock_slew", where, 0.001, 2.0)}
            if kind == "arc":
                row["load"] = bounded(entry, "load", where, 0.0001, 1.0)
            else:
                if cells.CELLS[entry["cell"]]["kind"] != "det_ff":
                    raise CharError(f"{where} names {entry['cell']}, which has no CLK pulse width")
                if entry["level"] not in LEVELS:
                    raise CharError(f"{where} has level {entry['level']!r}, not high or low")
                row["level"] = entry["level"]
                row["widths"] = read_widths(entry["widths"], where)
            rows.append(row)
    if not rows:
        raise CharError(f"no [[arc]] or [[pulse]] row in {path}")
    names = [row_name(row) for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise CharError(f"{path} lists {name} twice")
    return rows


def read_widths(widths, where):
    """Pulse widths in seconds from [first, last, step] in ps."""
    if (not isinstance(widths, list) or len(widths) != 3
            or any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in widths)):
        raise CharError(f"{where} has widths {widths!r}, not [first, last, step] in ps")
    first, last, step = widths
    if not 0 < first <= last <= 5000 or step <= 0 or (last - first) / step > 100:
        raise CharError(f"{where} has widths {widths!r}, not 0 < first <= last <= 5000 ps with at most 100 steps")
    count = int(round((last - first) / step))
    if abs(first + count * step - last) > 1e-6:
        raise CharError(f"{where} has widths {widths!r}, whose steps do not reach the last width")
    return [(first + index * step) * 1e-12 for index in range(count + 1)]


def row_name(row):
    if row["kind"] == "arc":
        return f"{row['cell']} {row['corner']} arc {row['clock_slew']:g} {row['load']:g}"
    return f"{row['cell']} {row['corner']} pulse {row['level']} {row['clock_slew']:g}"


def read_misses(path):
    """Listed misses as {row name: reason}, one a line as the row name and a reason."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"missing list of misses {path}") from None
    misses = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) < 6 or fields[2] not in ("arc", "pulse"):
            raise CharError(f"line {number} of {path} is not CELL CORNER arc SLEW LOAD REASON "
                            f"or CELL CORNER pulse LEVEL SLEW REASON")
        try:
            if fields[2] == "arc":
                name = f"{fields[0]} {fields[1]} arc {float(fields[3]):g} {float(fields[4]):g}"
            else:
                name = f"{fields[0]} {fields[1]} pulse {fields[3]} {float(fields[4]):g}"
        except ValueError:
            raise CharError(f"line {number} of {path} has a slew or load that is no number") from None
        misses[name] = " ".join(fields[5:])
    return misses


# Liberty

def same_point(point, value):
    return abs(point - value) <= 1e-6 * max(abs(value), 1e-9)


def index_of(table, name, value, what):
    """Position of value in a table's index, which must hold it."""
    points = index_points(table, name)
    for position, point in enumerate(points):
        if same_point(point, value):
            return position
    raise CharError(f"{what}: {value:g} is not in {name} ({', '.join(f'{point:g}' for point in points)})")


def table_entry(table, slew, load, what):
    """The entry at an index point of a two-index table, in seconds."""
    grid = values(table)
    return grid[index_of(table, "index_1", slew, what)][index_of(table, "index_2", load, what)] * 1e-9


def find_cell(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise CharError(f"the Liberty has {len(found)} cells named {name}")
    return found[0]


def arc_entries(library, cell_name, slew, load):
    """{(input edge, output edge, figure): seconds} of the arcs to the output at one index point.

    figure is delay or slew. A DET cell's input edge is CLK's, an inverter's is A's.
    """
    description = cells.cell(cell_name)
    cell = find_cell(library, cell_name)
    output = cell.one("pin", description["output"])
    entries = {}
    for group in output.find("timing"):
        timing_type = group.attributes.get("timing_type", "combinational")
        if description["kind"] == "det_ff":
            edges = {"rising_edge": ["rise"], "falling_edge": ["fall"]}.get(timing_type)
        else:
            edges = ["rise", "fall"] if timing_type == "combinational" else None
        if edges is None:
            continue
        for output_edge in ("rise", "fall"):
            for figure, table_name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
                what = f"{cell_name} {timing_type} {table_name}"
                entry = table_entry(group.one(table_name), slew, load, what)
                for input_edge in edges:
                    if description["kind"] == "inverter" and input_edge == output_edge:
                        continue
                    entries[(input_edge, output_edge, figure)] = entry
    expected = 8 if description["kind"] == "det_ff" else 4
    if len(entries) != expected:
        raise CharError(f"{cell_name} has {len(entries)} delay and slew entries on its output, expected {expected}")
    return entries


def pulse_entry(library, cell_name, level, slew):
    widths = min_pulse_widths(find_cell(library, cell_name), "the Liberty")
    slews = [point for own_level, point in widths if own_level == LEVELS[level]]
    for point in slews:
        if same_point(point, slew):
            return widths[(LEVELS[level], point)]
    listed = ", ".join(f"{point:g}" for point in slews)
    raise CharError(f"{cell_name} min_pulse_width: {slew:g} is not in index_1 ({listed})")


# Runs

def det_run(context, slew, load):
    """One record for each edge of BITS that moves Q: edges, delay, slew and whether the edge before moved Q."""
    vdd = context.vdd
    clock = measure.Wave(vdd, 0)
    data = measure.Wave(vdd, BITS[0])
    edges = [FIRST_EDGE + index * PHASE for index in range(len(BITS))]
    for index, middle in enumerate(edges):
        clock.ramp(middle, slew, 1 - clock.level)
        if index and BITS[index] != BITS[index - 1]:
            data.ramp(middle - PHASE / 2, measure.DATA_SLEW, BITS[index])
    stop = edges[-1] + PHASE
    name = f"recheck_{slew * 1e12:.0f}ps_{load * 1e15:.0f}ff"
    waves = context.simulate(name, [clock.source("VCLK", "clk"), data.source("VD", "d"), f"CLOAD q 0 {load:.6g}"],
                             stop, ["v(clk)", "v(d)", "v(q)"])
    return judge_det(waves, vdd, edges, BITS, len(WARMUP_BITS), f"{context.name} {name}")


def judge_det(waves, vdd, edges, bits, first_checked, what):
    time, clock, q = waves["time"], waves["v(clk)"], waves["v(q)"]
    records = []
    for index in range(first_checked, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        rising = index % 2 == 0
        start = edges[index] - PHASE / 2
        end = edges[index] + PHASE / 2
        edge = crossing(time, clock, vdd / 2, 1 if rising else -1, start, end)
        if edge is None:
            raise CharError(f"{what}: CLK does not cross mid-rail at edge {index}")
        direction = 1 if bits[index] else -1
        try:
            middle, output_slew = measure.output_edge(waves, vdd, "q", edge, direction, f"{what} edge {index}")
        except CharError:
            raise CharError(f"{what}: Q does not take {bits[index]} at edge {index}") from None
        if middle > end:
            raise CharError(f"{what}: Q does not take {bits[index]} within half a phase of edge {index}")
        records.append({"edge": index, "pins": ("CLK", "Q"), "input": "rise" if rising else "fall",
                        "output": "rise" if bits[index] else "fall",
                        "after": "moved" if bits[index - 1] != bits[index - 2] else "held",
                        "delay": middle - edge, "slew": output_slew})
    return records


def inverter_run(context, slew, load):
    """One record for each edge of A, which rises and falls twice."""
    vdd = context.vdd
    wave = measure.Wave(vdd, 0)
    edges = [FIRST_EDGE + index * PHASE for index in range(INVERTER_EDGES)]
    for middle in edges:
        wave.ramp(middle, slew, 1 - wave.level)
    stop = edges[-1] + PHASE
    name = f"recheck_{slew * 1e12:.0f}ps_{load * 1e15:.0f}ff"
    waves = context.simulate(name, [wave.source("VA", "a"), f"CLOAD y 0 {load:.6g}"], stop, ["v(a)", "v(y)"])
    time, a = waves["time"], waves["v(a)"]
    records = []
    for index, middle in enumerate(edges):
        rising = index % 2 == 0
        edge = crossing(time, a, vdd / 2, 1 if rising else -1, middle - PHASE / 2, middle + PHASE / 2)
        if edge is None:
            raise CharError(f"{context.name} {name}: A does not cross mid-rail at edge {index}")
        output, output_slew = measure.output_edge(waves, vdd, "y", edge, -1 if rising else 1,
                                                  f"{context.name} {name} edge {index}")
        records.append({"edge": index, "pins": ("A", "Y"), "input": "rise" if rising else "fall",
                        "output": "fall" if rising else "rise", "after": None,
                        "delay": output - edge, "slew": output_slew})
    return records


# Judgement

def excess(measured, entry):
    """How far an entry lies from the measured figure, in units of the allowed error."""
    return abs(entry - measured) / max(SHARE * abs(measured), LEAST)


def compare(records, entries):
    """One comparison for each record and figure against the Liberty entry of its arc."""
    if not records:
        raise CharError("no output edge was measured")
    comparisons = []
    for record in records:
        for figure in ("delay", "slew"):
            key = (record["input"], record["output"], figure)
            if key not in entries:
                raise CharError(f"no Liberty entry for {' '.join(key)}")
            entry = entries[key]
            comparisons.append({**record, "figure": figure, "measured": record[figure], "entry": entry,
                                "excess": excess(record[figure], entry)})
    return comparisons


def worst(comparisons):
    """The comparison that lies furthest out, the first of equals."""
    if not comparisons:
        raise CharError("nothing was compared")
    furthest = comparisons[0]
    for comparison in comparisons[1:]:
        if comparison["excess"] > furthest["excess"]:
            furthest = comparison
    return furthest


def arc_lines(row, comparisons):
    """The row's verdict line and one line for each comparison."""
    furthest = worst(comparisons)
    passed = furthest["excess"] <= 1
    lines = [f"{row_name(row)}: {'pass' if passed else 'FAIL'}, furthest {describe(furthest)}"]
    for comparison in comparisons:
        lines.append(f"  {describe(comparison)}{'' if comparison['excess'] <= 1 else ' FAIL'}")
    return passed, lines


def describe(comparison):
    source, target = comparison["pins"]
    history = f" after an edge that {comparison['after']} {target}" if comparison["after"] else ""
    return (f"edge {comparison['edge']}, {source} {comparison['input']} to {target} {comparison['output']}"
            f"{history}, {comparison['figure']} "
            f"{comparison['measured'] * 1e12:.1f} ps against {comparison['entry'] * 1e12:.1f} ps "
            f"({(comparison['entry'] - comparison['measured']) / comparison['measured'] * 100:+.1f}%)")


def pulse_lines(row, entry, works):
    """The row's verdict: every width at or above the Liberty's least pulse must work."""
    failing = [width for width, good in works if width >= entry - 1e-15 and not good]
    judged = sum(1 for width, _ in works if width >= entry - 1e-15)
    passed = not failing
    text = ", ".join(f"{width * 1e12:g} {'works' if good else 'fails'}" for width, good in works)
    head = (f"{row_name(row)}: {'pass' if passed else 'FAIL'}, Liberty {entry * 1e12:.1f} ps, "
            f"{judged} of {len(works)} widths at or above it")
    lines = [head, f"  {text}"]
    if failing:
        lines.append(f"  fails at {', '.join(f'{width * 1e12:g}' for width in failing)} ps, "
                     f"at or above the Liberty's {entry * 1e12:.1f} ps")
    return passed, lines


def judge_rows(rows, verdicts, misses):
    """Failures of the whole run against the listed misses."""
    failures = []
    for row in rows:
        name = row_name(row)
        passed = verdicts[name]
        if name in misses:
            if passed:
                failures.append(f"{name} passes now, take it off the list of misses")
            else:
                print(f"{name}: FAIL, a listed miss ({misses[name]})", flush=True)
        elif not passed:
            failures.append(f"{name} misses the Liberty")
    names = {row_name(row) for row in rows}
    for name in misses:
        if name not in names:
            failures.append(f"the list of misses names {name}, which is not a row")
    return failures


# Main

def library_path(folder, corner):
    return Path(folder) / f"{spice.CORNERS[corner]['library']}.lib"


def check_row(context, row, library):
    if row["kind"] == "arc":
        slew, load = row["clock_slew"] * 1e-9, row["load"] * 1e-12
        entries = arc_entries(library, row["cell"], row["clock_slew"], row["load"])
        runner = det_run if context.cell["kind"] == "det_ff" else inverter_run
        return arc_lines(row, compare(runner(context, slew, load), entries))
    entry = pulse_entry(library, row["cell"], row["level"], row["clock_slew"])
    level = LEVELS[row["level"]]
    works = [(width, measure.det_pulse(context, level, width, row["clock_slew"] * 1e-9)) for width in row["widths"]]
    return pulse_lines(row, entry, works)


def run_count(rows):
    return sum(1 if row["kind"] == "arc" else len(row["widths"]) for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.recheck", description=__doc__)
    parser.add_argument("--rows", default=ROWS)
    parser.add_argument("--misses", default=MISSES, help="rows known to fail, each with its reason")
    parser.add_argument("--liberty", default="build/lib", help="folder of the Liberty of each corner")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/char/recheck")
    parser.add_argument("--jobs", type=int, default=min(os.cpu_count(), 64))
    arguments = parser.parse_args(argv)
    try:
        if not 1 <= arguments.jobs <= 64:
            raise CharError(f"--jobs {arguments.jobs} is outside 1 to 64")
        spice.require_ngspice()
        kit = spice.kit_paths()
        rows = read_rows(arguments.rows)
        misses = read_misses(arguments.misses)
        libraries = {}
        for corner in sorted({row["corner"] for row in rows}):
            path = library_path(arguments.liberty, corner)
            try:
                libraries[corner] = parse(path.read_text())
            except FileNotFoundError:
                raise CharError(f"missing Liberty {path}") from None

        # Simulate each row
        pool = run.Pool(arguments.jobs, Path(arguments.work), run_count(rows))
        print(f"== re-simulate {len(rows)} rows of {arguments.rows} against the Liberty, "
              f"{run_count(rows)} ngspice runs on {arguments.jobs} workers", flush=True)
        tasks = []
        for row in rows:
            description, netlist = cells.extracted(arguments.netlists, row["cell"])
            context = FineContext(pool, row["cell"], description, spice.corner(row["corner"]), kit,
                                  netlist.resolve(), None)
            tasks.append((row_name(row), lambda c=context, r=row: check_row(c, r, libraries[r["corner"]])))
        verdicts = {}
        for row, (passed, lines) in zip(rows, pool.map(tasks)):
            verdicts[row_name(row)] = passed
            for line in lines:
                print(line, flush=True)

        # Judge against the misses
        failures = judge_rows(rows, verdicts, misses)
        for failure in failures:
            print(f"FAIL: {failure}", flush=True)
        if failures:
            raise CharError(f"{len(failures)} rows failed")
        print("== Liberty re-simulation: every row passes or is a listed miss", flush=True)
    except CharError as error:
        print(f"char.recheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
