#!/usr/bin/env python3
"""Second simulation of keeper_high of dalyx_detffp_1."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "sizing"))

from size_detff import (CORNERS, SizingError, crossing, deck_control, deck_header, kit_paths, pwl, require_ngspice,
                        run_deck, value_at, verdict)

REPO = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dalyx.toml"
EXTRACTED = REPO / "build" / "extracted" / "dalyx_detffp_1.spice"
SCHEMATIC = REPO / "cells" / "dalyx_detffp_1.spice"
RUN_DIR = REPO / "build" / "keeper_second"
BENCH = "keeper"
CORNER = "tt"
HIGH = "detffp_1_x_high_frac"
LOW = "detffp_1_x_low_frac"
VECTORS = ["v(clk)", "v(d)", "v(q)", "v(xdut.x)"]

# The bench reads X 1.9 ns after the edge, 0.1 ns before the next edge of its 2 ns phase.
READ_DELAY = 1.9e-9
PHASE = 2e-9
RAMP = 100e-12
DATA_EDGE = 50e-12

# A factor of 2 moves the high fraction by about 0.5, and X read after the falling edge
# gives the low fraction, which the bench shows at about 0.5 of VDD or less. Either moves
# the figure by far more than 0.02 of VDD, while the two runs differ only in the clock's
# driver and slope.
TOLERANCE = 0.02

# Clock edges at the CLK pin as (time, direction, captured D).
# The first two set Q high. The third captures a 0, so MN3 passes a high to X.
# The fourth captures a 1, so MP3 passes a low to X.
EDGES = [(2e-9, +1, 1), (4e-9, -1, 1), (6e-9, +1, 0), (8e-9, -1, 1)]
HIGH_EDGE = 2
LOW_EDGE = 3
STOP = EDGES[-1][0] + READ_DELAY + 0.3e-9


# Bench through signoff

def bench_figures(output):
    """Read the two fractions from the output of signoff sim."""
    prefix = f"{BENCH} {CORNER}:"
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if not lines:
        raise SizingError(f"signoff printed no line starting '{prefix}'")
    if len(lines) > 1:
        raise SizingError(f"signoff printed {len(lines)} lines starting '{prefix}', expected one")
    line = lines[0]
    figures = {}
    for name in (HIGH, LOW):
        match = re.search(rf"(?:^|[\s,]){name}=([^,\s]*)", line[len(prefix):])
        if not match:
            raise SizingError(f"signoff printed no {name} in '{line}'")
        text = match.group(1)
        try:
            value = float(text)
        except ValueError:
            raise SizingError(f"unparsable {name} '{text}' in '{line}'") from None
        if not math.isfinite(value):
            raise SizingError(f"unparsable {name} '{text}' in '{line}'")
        figures[name] = value
    return figures


def run_bench(config, schematic):
    if shutil.which("signoff") is None:
        raise SizingError("signoff is not on PATH")
    command = ["signoff", "sim", config, BENCH, "--corner", CORNER]
    if schematic:
        command.append("--schematic")
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0:
        lines = [line.strip() for line in (result.stderr + result.stdout).splitlines() if line.strip()]
        reason = f" ({lines[0]})" if lines else ""
        raise SizingError(f"signoff exited with {result.returncode}{reason}")
    return bench_figures(result.stdout)


# Second simulation

def clock_points(vdd):
    """An ideal ramp of RAMP centred on each edge."""
    points = [(0.0, 0.0)]
    for edge, direction, _ in EDGES:
        before, after = (0.0, vdd) if direction > 0 else (vdd, 0.0)
        points.append((edge - RAMP / 2, before))
        points.append((edge + RAMP / 2, after))
    return points


def data_points(vdd):
    """D changes half a phase before each edge that captures a new value."""
    points = [(0.0, EDGES[0][2] * vdd)]
    for (_, _, old), (edge, _, new) in zip(EDGES, EDGES[1:]):
        if new != old:
            change = edge - PHASE / 2
            points.append((change, old * vdd))
            points.append((change + DATA_EDGE, new * vdd))
    return points


def keeper_deck(corner, kit, netlist, name):
    vdd = corner["vdd"]
    lines = [deck_header(f"dalyx_detffp_1 keeper, second simulation, {corner['name']}", corner, kit, netlist)]
    lines.append(f"VCLOCK clk 0 {pwl(clock_points(vdd))}")
    lines.append(f"VDATA d 0 {pwl(data_points(vdd))}")
    lines.append("XDUT q clk d vdd 0 dalyx_detffp_1")
    for copy in range(5):
        lines.append(f"XLOAD{copy} load{copy} q vdd 0 sg13g2_inv_1")
        lines.append(f"CLOAD{copy} load{copy} 0 25f")
    lines.append("")
    return "\n".join(lines) + deck_control(STOP, VECTORS, f"{name}.txt")


def x_after_edge(waves, vdd, index):
    """X over VDD at READ_DELAY after the CLK mid-rail crossing of edge index."""
    for vector in VECTORS:
        if vector not in waves:
            raise SizingError(f"the ngspice output has no {vector}")
    nominal, direction, _ = EDGES[index]
    time_points = waves["time"]
    edge = crossing(time_points, waves["v(clk)"], vdd / 2, direction, nominal - PHASE / 2, nominal + PHASE / 2)
    if edge is None:
        raise SizingError(f"CLK does not cross mid-rail near {nominal * 1e9:.1f} ns")
    return value_at(time_points, waves["v(xdut.x)"], edge + READ_DELAY) / vdd, edge


def run_second(netlist):
    require_ngspice()
    if not netlist.is_file():
        raise SizingError(f"netlist not found: {netlist}")
    kit = kit_paths()
    corner = next((corner for corner in CORNERS if corner["name"] == CORNER), None)
    if corner is None:
        raise SizingError(f"size_detff.py has no corner {CORNER}")
    RUN_DIR.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit["spiceinit"], RUN_DIR / ".spiceinit")

    # Simulate
    name = f"keeper_{CORNER}"
    print(f"running ngspice on {RUN_DIR.relative_to(REPO)}/{name}.cir with {netlist}", flush=True)
    started = time.monotonic()
    waves = run_deck(RUN_DIR, name, keeper_deck(corner, kit, netlist, name), STOP, kit)
    print(f"ngspice finished in {time.monotonic() - started:.1f} s", flush=True)

    # Read X after both edges
    high, high_edge = x_after_edge(waves, corner["vdd"], HIGH_EDGE)
    low, low_edge = x_after_edge(waves, corner["vdd"], LOW_EDGE)
    print(f"CLK rises at {high_edge * 1e9:.3f} ns, X at {(high_edge + READ_DELAY) * 1e9:.3f} ns "
          f"is {high:.4f} of VDD", flush=True)
    print(f"CLK falls at {low_edge * 1e9:.3f} ns, X at {(low_edge + READ_DELAY) * 1e9:.3f} ns "
          f"is {low:.4f} of VDD", flush=True)
    return high, low


# Comparison

def compare(bench_high, second_high):
    """Return the failures of the comparison of the two high fractions."""
    difference = abs(bench_high - second_high)
    if difference > TOLERANCE:
        return [f"keeper_high differs by {difference:.4f} of VDD between the bench ({bench_high:.4f}) "
                f"and the second simulation ({second_high:.4f}), more than {TOLERANCE}"]
    return []


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG, help="signoff configuration, from the repository root")
    parser.add_argument("--schematic", action="store_true", help="run both on the schematic in cells/")
    args = parser.parse_args()
    netlist = SCHEMATIC if args.schematic else EXTRACTED
    try:
        if not (REPO / args.config).is_file():
            raise SizingError(f"configuration not found: {args.config}")

        # Run the bench
        bench = run_bench(args.config, args.schematic)
        print(f"bench: {HIGH} = {bench[HIGH]:.4f}, {LOW} = {bench[LOW]:.4f}", flush=True)

        # Run the second simulation
        second_high, second_low = run_second(netlist)
    except SizingError as error:
        print(f"keeper_second failed: {error}", file=sys.stderr)
        return 1

    # Compare the high fractions
    failures = compare(bench[HIGH], second_high)
    print(f"low fraction, for information only: bench {bench[LOW]:.4f}, second simulation {second_low:.4f}",
          flush=True)
    code = verdict(failures)
    state = "agree" if code == 0 else "DISAGREE"
    print(f"keeper_high {CORNER}: bench {bench[HIGH]:.4f}, second simulation {second_high:.4f}, "
          f"difference {abs(bench[HIGH] - second_high):.4f} of VDD (limit {TOLERANCE}), {state}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main())
