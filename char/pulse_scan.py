"""CLK pulse widths of the DET cells, scanned on a fixed grid against the Liberty."""

import math
import sys
import time
from pathlib import Path

from . import cells, measure, run, spice
from .reader import parse
from .spice import CharError

STEP = 25e-12
WIDTHS = [STEP * point for point in range(1, 61)]
# A band where the second edge meets Q's own edge can be narrower than STEP, so the widths just
# above the Liberty's value are also tried in fine steps.
FINE_STEP = 2e-12
FINE_SPAN = 500e-12
CORNER_NAMES = ["tt", "ss"]
LIBERTY = {"tt": "build/lib/dalyx_typ_1p20V_25C.lib", "ss": "build/lib/dalyx_slow_1p08V_125C.lib"}
REPORT = spice.REPO / "doc" / "pulse_scan.md"
COMMAND = "python3 -m char.pulse_scan"


def bands(widths, works):
    """Runs of equal outcome as (first width, last width, works), in rising width."""
    if not widths or len(widths) != len(works):
        raise CharError("a scan needs one outcome for each width")
    found = []
    for width, good in zip(widths, works):
        if found and found[-1][2] == good:
            found[-1] = (found[-1][0], width, good)
        else:
            found.append((width, width, good))
    return found


def case_widths(limit):
    """The coarse widths and the fine ones from the Liberty's value up, in rising order, in seconds."""
    first = math.ceil(round(limit / FINE_STEP, 6)) * FINE_STEP
    fine = [first + FINE_STEP * point for point in range(round(FINE_SPAN / FINE_STEP) + 1)]
    widths = {round(width * 1e15): width for width in WIDTHS + fine}
    return [widths[key] for key in sorted(widths)]


def safe_above(widths, works, limit):
    """True when every scanned width at or above limit works."""
    return all(good for width, good in zip(widths, works) if width >= limit)


def liberty_widths(path, name):
    """{(level, CLK slew in ns): width in s} of one cell's min_pulse_width."""
    try:
        library = parse(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"missing Liberty {path}") from None
    for cell in library.find("cell"):
        if cell.names[0] != name:
            continue
        for group in cell.one("pin", "CLK").find("timing"):
            if group.attributes.get("timing_type") != "min_pulse_width":
                continue
            widths = {}
            for level, table_name in ((1, "rise_constraint"), (0, "fall_constraint")):
                table = group.one(table_name)
                slews = [float(item) for item in table.complex["index_1"][0][0].replace(",", " ").split()]
                row = [float(item) for item in table.complex["values"][0][0].replace(",", " ").split()]
                if len(slews) != len(row):
                    raise CharError(f"{path}: {name} {table_name} has {len(slews)} slews and {len(row)} values")
                for slew, width in zip(slews, row):
                    widths[(level, slew)] = width * 1e-9
            return widths
        raise CharError(f"{path}: {name} has no min_pulse_width on CLK")
    raise CharError(f"{path} has no cell {name}")


def scan(names, jobs, work):
    spice.require_ngspice()
    kit = spice.kit_paths()
    plans = []
    for name in names:
        cell, netlist = cells.extracted("build/extracted", name)
        for corner_name in CORNER_NAMES:
            limits = liberty_widths(LIBERTY[corner_name], name)
            plans.append((name, cell, netlist, corner_name, limits))
    total = sum(len(case_widths(limit)) for *_, limits in plans for limit in limits.values())
    pool = run.Pool(jobs, Path(work), total)
    print(f"== pulse scan of {', '.join(names)}: {total} ngspice runs on {jobs} workers", flush=True)

    # Queue one run a width
    tasks, keys = [], []
    for name, cell, netlist, corner_name, limits in plans:
        context = run.WorkerContext(pool, name, cell, spice.corner(corner_name), kit, netlist.resolve(), None)
        for (level, slew), limit in limits.items():
            for width in case_widths(limit):
                tasks.append((f"{name} {corner_name} pulse {level} {slew} ns {width * 1e12:.0f} ps",
                              lambda c=context, v=level, w=width, s=slew: measure.det_pulse(c, v, w, s * 1e-9)))
                keys.append((name, corner_name, level, slew))

    # Gather outcomes by case
    outcomes = {}
    for key, good in zip(keys, pool.map(tasks)):
        outcomes.setdefault(key, []).append(good)
    rows = []
    for name, cell, netlist, corner_name, limits in plans:
        for (level, slew), limit in sorted(limits.items()):
            works = outcomes[(name, corner_name, level, slew)]
            widths = case_widths(limit)
            rows.append({"cell": name, "corner": corner_name, "level": level, "slew": slew, "limit": limit,
                         "bands": bands(widths, works), "safe": safe_above(widths, works, limit)})
    return rows, time.monotonic() - pool.started


def band_text(found):
    parts = []
    for first, last, good in found:
        span = f"{first * 1e12:.0f}" if first == last else f"{first * 1e12:.0f} to {last * 1e12:.0f}"
        parts.append(f"{'works' if good else 'fails'} {span}")
    return ", ".join(parts)


def banded_text(rows):
    """Name the cases that work again below a band that fails, or say that none does."""
    banded = [f"{row['cell']} at {row['corner']} ({'high' if row['level'] else 'low'}, {row['slew']:g} ns)"
              for row in rows if any(good for _, _, good in row["bands"][:-1])]
    if not banded:
        return "In this run no case works below a width that fails."
    return "In this run these cases work again below a band that fails: " + ", ".join(banded) + "."


def write_report(path, rows, seconds, jobs):
    lines = [
        "# CLK pulse widths of the DET cells",
        "",
        f"This file is generated by {COMMAND}. The run that made it took {seconds / 60:.1f} minutes with "
        f"--jobs {jobs}, on the netlists of signoff extract in build/extracted and the Liberty in build/lib.",
        "",
        "A DET cell captures at both edges of a CLK pulse, so the latch that opens during the pulse must be "
        "written before it ends. The characteriser's pulse run (doc/characterisation.md) sends two pulses, "
        "the first capturing 1 and the second 0, and a width works when Q crosses mid-rail once towards the "
        "new value at each and ends there.",
        "",
        f"The scan below tries every width from {WIDTHS[0] * 1e12:.0f} to {WIDTHS[-1] * 1e12:.0f} ps in steps "
        f"of {STEP * 1e12:.0f} ps at each CLK slew of the Liberty's min_pulse_width tables, and every width "
        f"in steps of {FINE_STEP * 1e12:.0f} ps over the {FINE_SPAN * 1e12:.0f} ps from the Liberty's value up. "
        "\"safe\" says whether every scanned width at or above the Liberty's value works.",
        "",
        "A cell whose output follows the second edge of the pulse can fail in a band of widths and work again "
        "below it, where the second edge comes before Q has moved far. The characteriser therefore steps down "
        "from 1.5 ns and takes the top of the highest band that fails. "
        + banded_text(rows),
        "",
        "| cell | corner | pulse | CLK slew (ns) | Liberty (ps) | safe | widths in ps |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['corner']} | {'high' if row['level'] else 'low'} | {row['slew']:g} | "
                     f"{row['limit'] * 1e12:.1f} | {'yes' if row['safe'] else 'NO'} | {band_text(row['bands'])} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    try:
        arguments = run.study_arguments(COMMAND, __doc__, "build/char/pulse_scan", argv)
        rows, seconds = scan(arguments.cells, arguments.jobs, arguments.work)
        write_report(REPORT, rows, seconds, arguments.jobs)
        print(f"== wrote {REPORT}", flush=True)
        unsafe = [f"{row['cell']} {row['corner']} {'high' if row['level'] else 'low'} {row['slew']:g} ns"
                  for row in rows if not row["safe"]]
        if unsafe:
            raise CharError(f"a scanned width above the Liberty's value fails: {', '.join(unsafe)}")
    except CharError as error:
        print(f"char.pulse_scan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
