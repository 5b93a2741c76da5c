"""The project's own check of DET set-up, hold and pulse width against fresh runs."""

import argparse
import os
import sys
from pathlib import Path

from . import cells, measure, run, spice
from .reader import index_points, parse, values
from .spice import CharError

MOVE_SHARE = 0.3
MOVE_LEAST = 10e-12
CHECK_KEYS = [f"{kind}_{edge}_{data}" for kind in ("setup", "hold") for edge in ("rise", "fall")
              for data in ("rise", "fall")] + ["pulse_high", "pulse_low"]


def disturbed(value):
    """The value moved by the larger of 30% of its magnitude and 10 ps to the side that breaks it.

    A larger set-up, hold or pulse width is always the safer one, so the move subtracts.
    """
    return value - max(MOVE_SHARE * abs(value), MOVE_LEAST)


def grid_point(table):
    """The entry at the largest data and clock slews, with its indices in seconds."""
    grid = values(table)
    index_1 = index_points(table, "index_1")
    if "index_2" in table.complex:
        return grid[-1][-1] * 1e-9, index_1[-1] * 1e-9, index_points(table, "index_2")[-1] * 1e-9
    return grid[-1][-1] * 1e-9, index_1[-1] * 1e-9, None


def constraint_cases(cell):
    """(kind, edge, value captured, table) for every set-up and hold table of a DET cell."""
    data = cell.one("pin", "D")
    cases = []
    for group in data.find("timing"):
        timing_type = group.attributes.get("timing_type", "")
        kind, _, direction = timing_type.partition("_")
        if kind not in ("setup", "hold") or direction not in ("rising", "falling"):
            continue
        edge = "rise" if direction == "rising" else "fall"
        for name in ("rise_constraint", "fall_constraint"):
            rising_data = name == "rise_constraint"
            # Set-up's D edge brings the captured value; hold's D edge leaves it.
            value = int(rising_data) if kind == "setup" else int(not rising_data)
            cases.append((kind, edge, value, group.one(name)))
    if len(cases) != 8:
        raise CharError(f"{cell.names[0]} has {len(cases)} set-up and hold tables, expected 8")
    return cases


def check_constraint(context, kind, edge, value, table):
    limit, data_slew, clock_slew = grid_point(table)
    window = run.SETUP_WINDOW if kind == "setup" else run.HOLD_WINDOW
    captured, reference = measure.det_capture(context, edge, kind, value, window[0], data_slew, clock_slew)
    if not captured:
        raise CharError(f"{kind} {edge} D={value}: no capture with the data edge {window[0] * 1e12:.0f} ps away")
    at_limit, _ = measure.det_capture(context, edge, kind, value, limit, data_slew, clock_slew, reference)
    moved = disturbed(limit)
    at_moved, _ = measure.det_capture(context, edge, kind, value, moved, data_slew, clock_slew, reference)
    rising = value if kind == "setup" else not value
    return {"what": f"{kind} {edge} edge, D {'rises' if rising else 'falls'}",
            "key": f"{kind}_{edge}_{'rise' if rising else 'fall'}", "limit": limit, "moved": moved, "data_slew": data_slew, "clock_slew": clock_slew,
            "at_limit": at_limit, "at_moved": at_moved}


def check_pulse(context, level, table):
    limit, clock_slew, _ = grid_point(table)
    moved = disturbed(limit)
    return {"what": f"CLK pulse {'high' if level else 'low'}", "key": f"pulse_{'high' if level else 'low'}",
            "limit": limit, "moved": moved,
            "data_slew": None, "clock_slew": clock_slew,
            "at_limit": measure.det_pulse(context, level, limit, clock_slew),
            "at_moved": measure.det_pulse(context, level, moved, clock_slew)}


def read_misses(path):
    """Listed misses as {(cell, corner, check): reason}, one per line."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"missing list of misses {path}") from None
    misses = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split(maxsplit=3)
        if len(fields) < 4 or fields[1] not in spice.CORNERS or fields[2] not in CHECK_KEYS:
            raise CharError(f"{path}:{number}: expected CELL CORNER CHECK REASON with a corner of "
                            f"{', '.join(sorted(spice.CORNERS))} and a check of {', '.join(CHECK_KEYS)}")
        misses[(fields[0], fields[1], fields[2])] = fields[3]
    return misses


def judge(rows, misses):
    """Lines to print and the count of failures, where a listed miss is not counted.

    rows holds (cell, corner, row) triples. Only a check whose Liberty value works and whose moved
    value still works can be a listed miss. A listed miss that passes is a failure, so that the
    list is shortened when the cell or the characteriser changes.
    """
    lines, failures, seen = [], 0, set()
    for name, corner, row in rows:
        good = row["at_limit"] and not row["at_moved"]
        key = (name, corner, row["key"])
        text = (f"{name} {corner} {row['what']}: Liberty {row['limit'] * 1e12:.1f} ps "
                f"{'works' if row['at_limit'] else 'FAILS'}, moved to {row['moved'] * 1e12:.1f} ps "
                f"{'still works' if row['at_moved'] else 'fails'}")
        if key in misses:
            seen.add(key)
            if good:
                failures += 1
                text += f": passes now, take {' '.join(key)} off the list of misses"
            elif not row["at_limit"]:
                # Only a loose value may be listed. A value that fails is never excused.
                failures += 1
                text += ": FAIL"
            else:
                text += f": FAIL, a listed miss ({misses[key]})"
        else:
            failures += not good
            text += f": {'pass' if good else 'FAIL'}"
        lines.append(text)
    return lines, failures, seen


def check_cell(context, cell):
    rows = [check_constraint(context, *case) for case in constraint_cases(cell)]
    pulse = None
    for group in cell.one("pin", "CLK").find("timing"):
        if group.attributes.get("timing_type") == "min_pulse_width":
            pulse = group
    if pulse is None:
        raise CharError(f"{cell.names[0]} has no min_pulse_width on CLK")
    rows.append(check_pulse(context, 1, pulse.one("rise_constraint")))
    rows.append(check_pulse(context, 0, pulse.one("fall_constraint")))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char.check", description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--jobs", type=int, default=min(os.cpu_count(), 64))
    parser.add_argument("--work", default="build/char/check")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--misses", default="tests/cases/constraint_misses.txt",
                        help="checks known to fail, each with its reason")
    arguments = parser.parse_args(argv)
    try:
        if not 1 <= arguments.jobs <= 64:
            raise CharError(f"--jobs {arguments.jobs} is outside 1 to 64")
        spice.require_ngspice()
        kit = spice.kit_paths()
        corner = spice.corner(arguments.corner)
        misses = read_misses(arguments.misses)
        try:
            library = parse(Path(arguments.liberty).read_text())
        except FileNotFoundError:
            raise CharError(f"missing Liberty {arguments.liberty}") from None
        det_cells = [group for group in library.find("cell")
                     if any("clocked_on_also" in ff.attributes for ff in group.find("ff"))]
        if not det_cells:
            raise CharError(f"{arguments.liberty} has no cell with clocked_on_also")
        pool = run.Pool(arguments.jobs, Path(arguments.work) / arguments.corner, 32 * len(det_cells))
        print(f"== check DET constraints of {', '.join(cell.names[0] for cell in det_cells)} at {arguments.corner}",
              flush=True)
        tasks = []
        for cell in det_cells:
            name = cell.names[0]
            description, netlist = cells.extracted(arguments.netlists, name)
            context = run.WorkerContext(pool, name, description, corner, kit, netlist.resolve(), None)
            tasks.append((f"{name} {arguments.corner}", lambda c=context, g=cell: check_cell(c, g)))
        rows = []
        for cell, cell_rows in zip(det_cells, pool.map(tasks)):
            rows += [(cell.names[0], arguments.corner, row) for row in cell_rows]
        lines, failures, seen = judge(rows, misses)
        for line in lines:
            print(line, flush=True)
        unused = [" ".join(key) for key in misses if key[1] == arguments.corner and key not in seen]
        if unused:
            raise CharError(f"{arguments.misses} lists checks that did not run: {', '.join(unused)}")
        if failures:
            raise CharError(f"{failures} constraint checks failed")
        print(f"== DET constraint check at {arguments.corner}: pass", flush=True)
    except CharError as error:
        print(f"char.check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
