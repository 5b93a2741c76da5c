"""Characterise cells at one corner and write their Liberty."""

import argparse
import json
import os
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import cells, liberty, measure, search, spice
from .spice import CharError

# Constraint and pulse-width searches, as (passing, failing) ends in seconds.
# The set-up window is the plan's second cut, 1.7 ns wide for 9 steps. The least set-up in the
# Liberty of the 5 by 5 run was 0.23 ns.
SETUP_WINDOW = (1.5e-9, -0.2e-9)
HOLD_WINDOW = (1.0e-9, -2.0e-9)
PULSE_WINDOW = (1.5e-9, 0.0)
# The own check moves an edge by the larger of 30% and 10 ps, so a third of 10 ps is the resolution.
RESOLUTION = 10e-12 / 3
CLOCK_LIMITS = spice.REPO / "char" / "clock_limits.toml"
# A pulse can fail in a band of widths above one that works, where its second edge meets Q's own
# edge, so the pulse search steps down in 25 ps from the passing end and bisects only the first
# step that fails. python3 -m char.pulse_scan looks for narrower bands.
PULSE_POINTS = 60
SEARCHES = ("pulse", "setup", "hold")


def steps(window):
    return search.steps_needed(abs(window[0] - window[1]), RESOLUTION)


# Workers

class Pool:
    """Runs tasks on one thread a core, each thread with its own run folder, and prints each run."""

    def __init__(self, jobs, base, total):
        self.jobs = jobs
        self.base = Path(base)
        self.total = total
        self.done = 0
        self.lock = threading.Lock()
        self.local = threading.local()
        self.next_worker = 0
        self.started = time.monotonic()

    def folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                self.local.folder = self.base / f"worker{self.next_worker}"
                self.next_worker += 1
            self.local.folder.mkdir(parents=True, exist_ok=True)
        return self.local.folder

    def report(self, what):
        with self.lock:
            self.done += 1
            elapsed = time.monotonic() - self.started
            print(f"[{self.done}/{self.total}] {what} ({elapsed:.0f} s)", flush=True)

    def map(self, tasks):
        """Run (name, task) pairs; every failure is raised at the end with its task's name."""
        with ThreadPoolExecutor(max_workers=self.jobs) as executor:
            futures = [executor.submit(task) for _, task in tasks]
            results, failures = [], []
            for (name, _), future in zip(tasks, futures):
                try:
                    results.append(future.result())
                except CharError as error:
                    failures.append(f"{name}: {error}")
        if failures:
            raise CharError(f"{len(failures)} of {len(tasks)} tasks failed:\n  " + "\n  ".join(failures))
        return results


class WorkerContext(measure.Context):
    """A cell's context whose runs go to the folder of the worker thread that makes them."""

    def __init__(self, pool, *arguments):
        super().__init__(*arguments)
        self.pool = pool

    @property
    def run_dir(self):
        return self.pool.folder()

    def simulate(self, name, body, stop, vectors, max_step=spice.MAX_STEP):
        waves = super().simulate(name, body, stop, vectors, max_step)
        self.pool.report(f"{self.name} {self.corner['name']} {name}")
        return waves


def study_arguments(command, description, work, argv):
    """Arguments of a study over the DET cells, with --jobs checked."""
    parser = argparse.ArgumentParser(prog=command, description=description)
    parser.add_argument("--jobs", type=int, default=min(os.cpu_count(), 64))
    parser.add_argument("--work", default=work)
    parser.add_argument("cells", nargs="*",
                        default=[name for name, cell in cells.CELLS.items() if cell["kind"] == "det_ff"])
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 64:
        raise CharError(f"--jobs {arguments.jobs} is outside 1 to 64")
    return arguments


# Indices

def clock_limit(cell_name, path=CLOCK_LIMITS):
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CharError(f"missing {path}, written by python3 -m char.hold_study") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"unreadable {path}: {error}") from None
    entry = table.get(cell_name)
    if not isinstance(entry, dict) or not isinstance(entry.get("max_transition_ns"), (int, float)):
        raise CharError(f"{path} has no max_transition_ns for {cell_name}")
    return entry["max_transition_ns"]


def clock_slews(limit):
    """Four CLK slews in a geometric series from the least slew to the cell's max transition."""
    ratio = (limit / cells.LEAST_SLEW) ** (1 / 3)
    return [float(f"{cells.LEAST_SLEW * ratio ** step:.3g}") for step in range(3)] + [limit]


def indices(cell_name, cell):
    """Table indices in ns and pF."""
    loads = cell.get("loads", cells.LOADS)
    if cell["kind"] == "inverter":
        return {"slews": cells.INVERTER_SLEWS, "loads": loads}
    limit = clock_limit(cell_name)
    if limit <= cells.LEAST_SLEW:
        raise CharError(f"CLK max transition {limit} ns of {cell_name} is not above the least slew {cells.LEAST_SLEW} ns")
    return {
        "slews": clock_slews(limit),
        "loads": loads,
        "data_slews": cells.INVERTER_SLEWS,
        "constraint_data_slews": cells.CONSTRAINT_DATA_SLEWS,
        "constraint_clock_slews": [cells.CONSTRAINT_CLOCK_SLEW, limit],
        "max_transition": limit,
    }


# Tasks

def slowest(by_state):
    """Per output edge, the figures of the side state with the largest delay.

    by_state holds one arc result a side state. The rise figures (delay, slew, energy) all come from
    the state with the largest rise delay, and the fall figures from the one with the largest fall delay.
    """
    if not by_state:
        raise CharError("an arc has no side state")
    merged = {}
    for edge in ("rise", "fall"):
        worst = max(by_state, key=lambda result: result[edge])
        for field, value in worst.items():
            if field.startswith(edge):
                merged[field] = value
    for field, value in by_state[0].items():
        merged.setdefault(field, value)
    return merged


def side_states(cell):
    return cell.get("side_states", [{}])


def inverter_tasks(context, index):
    tasks = []
    for slew in index["slews"]:
        for load in index["loads"]:
            tasks.append((("arc", slew, load), lambda s=slew, c=load: slowest(
                [measure.inverter_arc(context, s * 1e-9, c * 1e-12, side) for side in side_states(context.cell)])))
    for level in (0, 1):
        tasks.append((("leakage", level), lambda v=level: measure.inverter_leakage(context, v)))
    return tasks


def constraint(context, kind, edge, value, data_slew, clock_slew):
    window = SETUP_WINDOW if kind == "setup" else HOLD_WINDOW
    reference = {}

    def trial(tau):
        captured, delay = measure.det_capture(context, edge, kind, value, tau, data_slew * 1e-9, clock_slew * 1e-9,
                                              reference.get("delay"))
        if "delay" not in reference:
            if not captured:
                return False
            reference["delay"] = delay
        return captured

    what = f"{context.name} {context.corner['name']} {kind} {edge} D={value}"
    passing, failing = search.boundary(trial, window[0], window[1], steps(window), what)
    return {"value": passing, "failing": failing, "reference_delay": reference["delay"]}


def pulse_steps():
    return search.steps_needed(abs(PULSE_WINDOW[0] - PULSE_WINDOW[1]) / PULSE_POINTS, RESOLUTION)


def pulse(context, level, slew):
    what = f"{context.name} {context.corner['name']} pulse {'high' if level else 'low'}"
    passing, failing = search.descend(lambda width: measure.det_pulse(context, level, width, slew * 1e-9),
                                      PULSE_WINDOW[0], PULSE_WINDOW[1], PULSE_POINTS, pulse_steps(), what)
    return {"value": passing, "failing": failing}


def det_tasks(context, index):
    tasks = []
    for level in (0, 1):
        for slew in index["constraint_clock_slews"]:
            tasks.append((("pulse", level, slew), lambda v=level, s=slew: pulse(context, v, s)))
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for value in (0, 1):
                for data_slew in index["constraint_data_slews"]:
                    for clock_slew in index["constraint_clock_slews"]:
                        tasks.append(((kind, edge, value, data_slew, clock_slew),
                                      lambda k=kind, e=edge, v=value, d=data_slew, c=clock_slew:
                                      constraint(context, k, e, v, d, c)))

    for edge in ("rise", "fall"):
        for slew in index["slews"]:
            for load in index["loads"]:
                tasks.append((("arc", edge, slew, load), lambda e=edge, s=slew, c=load: slowest(
                    [measure.det_arc(context, e, s * 1e-9, c * 1e-12, side) for side in side_states(context.cell)])))
    for level in (0, 1):
        for slew in index["data_slews"]:
            tasks.append((("data", level, slew), lambda v=level, s=slew: measure.det_data_toggle(context, v, s * 1e-9)))
    for level in (0, 1):
        for slew in index["slews"]:
            tasks.append((("quiet", level, slew), lambda v=level, s=slew: measure.det_quiet(context, v, s * 1e-9)))
    for clock_level in (0, 1):
        for data_level in (0, 1):
            for q_level in (0, 1):
                tasks.append((("leakage", clock_level, data_level, q_level),
                              lambda c=clock_level, d=data_level, q=q_level: measure.det_leakage(context, c, d, q)))
    return tasks


def run_count(cell, index):
    """Most ngspice runs that a cell's tasks can make."""
    states = len(side_states(cell))
    if cell["kind"] == "inverter":
        return states * len(index["slews"]) * len(index["loads"]) + 2
    constraints = 2 * 2 * 2 * len(index["constraint_data_slews"]) * len(index["constraint_clock_slews"])
    return (2 * states * len(index["slews"]) * len(index["loads"]) + 2 * len(index["data_slews"]) + 2 * len(index["slews"])
            + constraints * (2 + max(steps(SETUP_WINDOW), steps(HOLD_WINDOW)))
            + 2 * len(index["constraint_clock_slews"]) * (1 + PULSE_POINTS + pulse_steps()) + 8)


# Area

def read_area(lef):
    try:
        text = Path(lef).read_text()
    except FileNotFoundError:
        raise CharError(f"missing LEF {lef}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == "SIZE" and fields[2] == "BY":
            return float(fields[1]) * float(fields[3].rstrip(";"))
    raise CharError(f"no SIZE in {lef}")


# Main

def key_text(key):
    return "/".join(str(part) for part in key)


def characterise(names, corner_name, jobs, work, netlists, lefs):
    spice.require_ngspice()
    kit = spice.kit_paths()
    corner = spice.corner(corner_name)
    plans = []
    for name in names:
        cell, netlist = cells.extracted(netlists, name)
        plans.append((name, cell, netlist, indices(name, cell)))
    total = sum(run_count(cell, index) for _, cell, _, index in plans)
    pool = Pool(jobs, Path(work) / corner_name, total)
    print(f"== characterise {', '.join(names)} at {corner_name}: at most {total} ngspice runs on {jobs} workers",
          flush=True)
    tasks, owners = [], []
    for name, cell, netlist, index in plans:
        context = WorkerContext(pool, name, cell, corner, kit, netlist.resolve(), None)
        made = inverter_tasks(context, index) if cell["kind"] == "inverter" else det_tasks(context, index)
        for key, task in made:
            tasks.append((f"{name} {corner_name} {key_text(key)}", task))
            owners.append((name, key))

    # Start every cell's searches before the single runs.
    order = sorted(range(len(tasks)), key=lambda item: owners[item][1][0] not in SEARCHES)
    tasks = [tasks[item] for item in order]
    owners = [owners[item] for item in order]
    values = pool.map(tasks)
    results = {}
    for (name, key), value in zip(owners, values):
        results.setdefault(name, {})[key_text(key)] = value
    out = []
    for name, cell, netlist, index in plans:
        out.append({"name": name, "kind": cell["kind"], "area": read_area(Path(lefs) / f"{name}.lef"),
                    "index": index, "results": results[name]})
    seconds = time.monotonic() - pool.started
    print(f"== {pool.done} ngspice runs of at most {total} in {seconds:.0f} s", flush=True)
    return {"corner": corner, "cells": out, "runs": pool.done, "seconds": round(seconds), "jobs": jobs}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m char", description=__doc__)
    parser.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    parser.add_argument("--jobs", type=int, default=min(os.cpu_count(), 64))
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lefs", default="build/lef")
    parser.add_argument("--results", help="JSON of every measured figure")
    parser.add_argument("--liberty", help="Liberty of the cells; python3 -m char.merge can write it later")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        if not 1 <= arguments.jobs <= 64:
            raise CharError(f"--jobs {arguments.jobs} is outside 1 to 64")
        if not arguments.results and not arguments.liberty:
            raise CharError("give --results, --liberty or both, or the run's figures are lost")
        data = characterise(arguments.cells, arguments.corner, arguments.jobs, arguments.work,
                            arguments.netlists, arguments.lefs)
        if arguments.results:
            Path(arguments.results).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.results).write_text(json.dumps(data, indent=1) + "\n")
        if arguments.liberty:
            Path(arguments.liberty).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.liberty).write_text(liberty.library(data))
            print(f"== wrote {arguments.liberty}", flush=True)
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    return 0
