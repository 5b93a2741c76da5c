#!/usr/bin/env python3
"""Activity-0 figures of the noise bench from both start states."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench
from bench import NoiseError
from char import spice
from char.spice import CharError

CORNER = "tt"
RUN_DIR = bench.REPO / "build" / "noise_start_state"
PATTERNS = bench.ACTIVITIES["a0"]

# The windows of two runs that differ only in their start hold the same events, so their figures
# agree to the solver's tolerance. A start state left in the window moves a figure by far more.
TOLERANCE = 0.01

# The two starts must put Q at least this share of VDD apart.
LEAST_START_GAP = 0.4


def inner_nets(path, cell):
    """The nets of cell's extracted netlist that are not its ports, as ngspice names them in XDUT."""
    ports = set(bench.subcircuit_ports(path, cell))
    nets = set()
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == cell:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            nets.update(fields[1:5])
        elif inside and keyword[0] == "c":
            nets.update(fields[1:3])
    nets -= ports | {"0"}
    if not nets:
        raise NoiseError(f"{path} gives {cell} no inner net")
    return [f"xdut.{net.lower()}" for net in sorted(nets)]


def farther_state(q_start, states):
    """Of the end states of the two natural runs, the one whose Q lies farther from q_start."""
    return max(states, key=lambda state: abs(state["q"] - q_start))


def compare(cell, pattern, natural, forced, vdd):
    """Lines that describe the pair, and the reasons it fails."""
    lines, problems = [], []
    gap = abs(natural["q_start"] - forced["q_start"])
    lines.append(f"{cell} {pattern}: Q starts at {natural['q_start']:.3f} V and {forced['q_start']:.3f} V")
    if gap < LEAST_START_GAP * vdd:
        problems.append(f"{cell} {pattern}: the two runs start with Q only {gap:.3f} V apart")
    for run in (natural, forced):
        if run["missed"]:
            problems.append(f"{cell} {pattern}: a run misses bits {run['missed']}")
    for name in bench.FIGURES:
        first, second = natural["figures"][name], forced["figures"][name]
        difference = abs(first - second) / max(abs(first), abs(second))
        lines.append(f"  {name}: {first:.5g} and {second:.5g}, {100 * difference:.3f}% apart")
        if difference > TOLERANCE:
            problems.append(f"{cell} {pattern}: {name} is {first:.5g} from one start and {second:.5g} from the "
                            f"other, more than {100 * TOLERANCE:g}% apart")
    return lines, problems


def check_cell(noise, cell):
    """Run both a0 patterns from the operating point, then each from the end state that puts Q farther away."""
    nets = ["q"] + inner_nets(noise.netlists[cell], cell)
    natural = {pattern: noise.activity_run(cell, pattern, probes=nets) for pattern in PATTERNS}
    states = [run["end_state"] for run in natural.values()]
    lines, problems = [], []
    for pattern, run in natural.items():
        start = farther_state(run["q_start"], states)
        forced = noise.activity_run(cell, pattern, initial=start, tag="_forced")
        more_lines, more_problems = compare(cell, pattern, run, forced, noise.vdd)
        lines += more_lines
        problems += more_problems
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, help="cells at a time (default: the usable cores, at most 8)")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    arguments = parser.parse_args()

    try:
        spice.require_ngspice()
        kit = spice.kit_paths()
        noise = bench.own_bench(CORNER, arguments.run_dir, kit)
        jobs = bench.job_count(arguments.jobs)
        print(f"start states of the activity-0 runs at {CORNER}: {len(bench.CELLS)} cells, {jobs} at a time, "
              f"in {arguments.run_dir}", flush=True)
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(lambda cell: check_cell(noise, cell), bench.CELLS))
    except (NoiseError, CharError) as error:
        print(f"start-state check failed: {error}", file=sys.stderr, flush=True)
        return 1

    problems = []
    for lines, cell_problems in results:
        for line in lines:
            print(line, flush=True)
        problems += cell_problems
    print(f"start states checked in {time.monotonic() - started:.0f} s", flush=True)
    if problems:
        for problem in problems:
            print(f"FAIL {problem}", flush=True)
        return 1
    print("PASS the activity-0 figures do not depend on the start state", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
