#!/usr/bin/env python3
"""Second simulation of one D to Q delay of the noise bench."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench
from bench import NoiseError
from char import spice
from char.spice import CharError

CORNER = "tt"
CELL = "dalyx_detff_1"
RUN_DIR = bench.REPO / "build" / "noise_second"

# dalyx_detff_1 takes its tdq from a falling clock edge with D falling at tt.
OFFSET = 320e-12
EDGE = "fall"
DIRECTION = -1

# A factor of 2 moves the delay by hundreds of ps. The run fails unless each other edge and
# direction at this offset lies outside the tolerance too, so that a swap would show.
TOLERANCE_SHARE = 0.01
TOLERANCE_LEAST = 2e-12
MAX_STEP = 1e-12
STOP = 10.0003e-9


def tolerance(delay):
    return max(TOLERANCE_SHARE * abs(delay), TOLERANCE_LEAST)


def second_deck(noise, data_file, measure_file):
    """CLK from a PULSE source rises at 2, 6 and 10 ns and falls at 4 and 8 ns. D from a PULSE source
    stays high until it falls OFFSET before the falling edge at 8 ns, and ngspice measures the delay."""
    vdd = noise.vdd
    ramp = bench.RAMP
    ports = {name: bench.subcircuit_ports(path, name) for name, path in noise.cell_netlists(CELL).items()}
    fall = 8e-9 - OFFSET - ramp / 2
    lines = [
        f"* second simulation of the noise bench's D to Q delay: {CELL}, {CORNER}",
        f".include {noise.header}",
        *[f".include {path}" for path in dict.fromkeys(noise.cell_netlists(CELL).values())],
        f"VCELL vcell 0 {vdd}",
        f"VCLOCK vclock 0 {vdd}",
        f"VDATA vdata 0 {vdd}",
        f"VLOAD vload 0 {vdd}",
        f"VCLOCKIN clock_source 0 PULSE(0 {vdd} {2e-9 - ramp / 2:.6g} {ramp:.6g} {ramp:.6g} {2e-9 - ramp:.6g} 4n)",
        f"VDATAIN data_source 0 PULSE({vdd} 0 {fall:.6g} {ramp:.6g} {ramp:.6g} 20n 40n)",
        bench.instance_line("XCLOCK", bench.DRIVER, ports[bench.DRIVER],
                            {"X": "clk", "A": "clock_source", "VDD": "vclock", "VSS": "0"}),
        bench.instance_line("XDATA", bench.DRIVER, ports[bench.DRIVER],
                            {"X": "d", "A": "data_source", "VDD": "vdata", "VSS": "0"}),
        bench.instance_line("XDUT", CELL, ports[CELL], {"Q": "q", "CLK": "clk", "D": "d", "VDD": "vcell", "VSS": "0"}),
    ]
    for index in range(bench.LOADS):
        lines.append(bench.instance_line(f"XLOAD{index}", bench.LOAD, ports[bench.LOAD],
                                         {"Y": f"load{index}", "A": "q", "VDD": "vload", "VSS": "0"}))
        lines.append(f"CLOAD{index} load{index} 0 {bench.LOAD_CAPACITANCE:.6g}")
    lines += [
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.25p {STOP:.10g} 0 {MAX_STEP:.3g}",
        f"wrdata {data_file} v(d) v(q)",
        f"meas tran second_delay trig v(d) val={vdd / 2:.6g} fall=1 td=5n targ v(q) val={vdd / 2:.6g} fall=1 td=5n",
        f"meas tran q_before find v(q) at={8e-9 - OFFSET - 0.2e-9:.6g}",
        f"echo \"second_delay $&second_delay\" > {measure_file}",
        f"echo \"q_before $&q_before\" >> {measure_file}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def read_second(path):
    """The delay and Q before the D edge that the second deck wrote."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NoiseError(f"the second deck wrote no {path}") from None
    values = {}
    for name in ("second_delay", "q_before"):
        match = re.search(rf"^{name} (\S+)$", text, re.MULTILINE)
        if not match:
            raise NoiseError(f"{path} gives no {name}")
        try:
            values[name] = float(match.group(1))
        except ValueError:
            raise NoiseError(f"unparsable {name} '{match.group(1)}' in {path}") from None
    return values


def run_second(noise, kit):
    measures = Path(noise.run_dir) / "second_measures.txt"
    if measures.exists():
        measures.unlink()
    print(f"running the second deck in {noise.run_dir}", flush=True)
    spice.run(noise.run_dir, "second", second_deck(noise, "second.txt", measures.name), STOP, kit)
    return read_second(measures)


def judge(bench_rows, second, vdd):
    """Lines and problems of the comparison at OFFSET."""
    lines, problems = [], []
    delay = second["second_delay"]
    allowed = tolerance(delay)
    if second["q_before"] < 0.9 * vdd:
        problems.append(f"Q is {second['q_before']:.3f} V before the D edge of the second deck, not high")
    lines.append(f"second simulation: {EDGE} edge, D down, {OFFSET * 1e12:.0f} ps: {delay * 1e12:.2f} ps")
    own = None
    for row in bench_rows:
        kind = bench.kind_name(row["edge"], row["direction"])
        if row["delay"] is None:
            problems.append(f"the bench's {kind} test at {OFFSET * 1e12:.0f} ps failed")
            continue
        gap = row["delay"] - delay
        lines.append(f"bench: {kind} at {OFFSET * 1e12:.0f} ps: {row['delay'] * 1e12:.2f} ps, {gap * 1e12:+.2f} ps")
        if (row["edge"], row["direction"]) == (EDGE, DIRECTION):
            own = row
            if abs(gap) > allowed:
                problems.append(f"the bench's {kind} delay is {row['delay'] * 1e12:.2f} ps against "
                                f"{delay * 1e12:.2f} ps, more than {allowed * 1e12:.2f} ps apart")
        elif abs(gap) <= allowed:
            problems.append(f"the bench's {kind} delay lies within {allowed * 1e12:.2f} ps of the second "
                            f"simulation too, so this point can't tell the edges or directions apart")
    if own is None:
        problems.append(f"the bench has no {EDGE} edge test with D down at {OFFSET * 1e12:.0f} ps")
    return lines, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR)
    arguments = parser.parse_args()

    try:
        spice.require_ngspice()
        kit = spice.kit_paths()
        noise = bench.own_bench(CORNER, arguments.run_dir, kit)
        print(f"bench delay run of {CELL} at {OFFSET * 1e12:.0f} ps, {CORNER}", flush=True)
        rows = bench.tdq_run(noise, CELL, [OFFSET])["tests"]
        second = run_second(noise, kit)
    except (NoiseError, CharError) as error:
        print(f"second simulation failed: {error}", file=sys.stderr, flush=True)
        return 1
    lines, problems = judge(rows, second, noise.vdd)
    for line in lines:
        print(line, flush=True)
    if problems:
        for problem in problems:
            print(f"FAIL {problem}", flush=True)
        return 1
    print(f"PASS the bench's delay lies within {tolerance(second['second_delay']) * 1e12:.2f} ps of the second "
          "simulation", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
