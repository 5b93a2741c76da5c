#!/usr/bin/env python3
"""Pattern bench of dalyx_detff_1 on its extracted netlist."""

import argparse
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from size_detff import (CORNERS, FLOP, MAX_CLOCK_SLEW, PATTERN_BITS, PATTERN_SEED, PHASE, REPO, require_ngspice,
                        WARMUP_BITS, SizingError, kit_paths, pattern_deck, pattern_edges, ps,
                        read_devices, run_deck, verdict)

NETLIST = REPO / "build" / "extracted" / "dalyx_detff_1.spice"
REPORT = REPO / "doc" / "detff_extracted.md"
COMMAND = "python3 benches/sizing/extracted_detff.py"
CELL = "dalyx_detff_1"
PORTS = ["Q", "CLK", "D", "VDD", "VSS"]
CLOCKS = ["buffered", "ramp"]
VECTORS = ["v(clk)", "v(d)", "v(q)"]
ARCS = [
    (True, 1, "CLK rise to Q rise"),
    (True, 0, "CLK rise to Q fall"),
    (False, 1, "CLK fall to Q rise"),
    (False, 0, "CLK fall to Q fall"),
]
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# Netlist reading

def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise SizingError(f"unreadable value {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_netlist(path):
    """Check the cell's ports and count its transistors and capacitors."""
    if not path.is_file():
        raise SizingError(f"netlist not found: {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # Find the cell
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == CELL:
            start = number
            break
    if start is None:
        raise SizingError(f"{path} holds no .subckt {CELL}")
    ports = [field for field in lines[start].split()[2:] if "=" not in field]
    if [port.upper() for port in ports] != PORTS:
        raise SizingError(f"{path}: {CELL} has ports {' '.join(ports) or 'none'}, expected {' '.join(PORTS)}")

    # Sum the capacitors
    capacitors = []
    for line in lines[start + 1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            break
        if fields and fields[0].upper().startswith("C"):
            if len(fields) < 4:
                raise SizingError(f"{path}: unreadable capacitor line '{line.strip()}'")
            try:
                capacitors.append(spice_value(fields[3]))
            except SizingError as error:
                raise SizingError(f"{path}: {error} in '{line.strip()}'") from None
    else:
        raise SizingError(f"{path}: {CELL} has no .ends")

    # Count the transistors
    try:
        devices = read_devices(path)
    except (ValueError, KeyError) as error:
        raise SizingError(f"{path}: unreadable transistor line ({error})") from None
    return {"transistors": len(devices), "capacitors": len(capacitors), "capacitance": sum(capacitors)}


# Pattern runs

def run_pattern(run_dir, kit, corner, clock, label, netlist):
    name = f"pattern_{label}_{corner['name']}_{clock}"
    what = f"{label} {corner['name']} {clock} clock"
    text, bits, first_edge, stop = pattern_deck(corner, kit, clock, name, netlist, VECTORS)
    started = time.monotonic()
    try:
        waves = run_deck(run_dir, name, text, stop, kit)
        for vector in VECTORS:
            if vector not in waves:
                raise SizingError(f"the ngspice output {run_dir / name}.txt has no {vector}")
        edges, errors = pattern_edges(waves, corner["vdd"], bits, first_edge)
    except SizingError as error:
        raise SizingError(f"{what}: {error}") from None
    return {"edges": edges, "errors": errors, "seconds": time.monotonic() - started}


def run_netlist(pool, run_dir, kit, label, netlist):
    jobs = {}
    for corner in CORNERS:
        for clock in CLOCKS:
            jobs[(corner["name"], clock)] = pool.submit(run_pattern, run_dir, kit, corner, clock, label, netlist)
    results = {}
    try:
        for (corner, clock), job in jobs.items():
            result = job.result()
            results[(corner, clock)] = result
            checked = len(result["edges"]) - len(WARMUP_BITS)
            state = "pass" if not result["errors"] else f"{len(result['errors'])} errors"
            print(f"{label} {corner} {clock} clock: {state}, {checked} edges checked, "
                  f"{result['seconds']:.0f} s", flush=True)
            for error in result["errors"]:
                print(f"  {error}", flush=True)
    except SizingError:
        for job in jobs.values():
            job.cancel()
        raise
    return results


def worst_delay(result, rising, bit):
    delays = [edge["delay"] for edge in result["edges"]
              if edge["rising"] == rising and edge["bit"] == bit and edge["delay"] is not None]
    return max(delays) if delays else None


def change(extracted, schematic):
    if extracted is None or schematic is None:
        return "n/a"
    return f"{(extracted - schematic) * 1e12:+.0f}"


# Outputs

def show(path):
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def write_edges(path, runs):
    lines = ["netlist,corner,clock,edge,clock_edge,q_edge,clk_to_q_ps"]
    for label, results in runs.items():
        for (corner, clock), result in results.items():
            for edge in result["edges"]:
                if edge["delay"] is None:
                    continue
                lines.append(f"{label},{corner},{clock},{edge['index']},{'rise' if edge['rising'] else 'fall'},"
                             f"{'rise' if edge['bit'] else 'fall'},{edge['delay'] * 1e12:.1f}")
    path.write_text("\n".join(lines) + "\n")


def delay_rows(runs):
    """Yield corner, clock, arc and the largest extracted and schematic CLK to Q of each arc."""
    for corner in CORNERS:
        for clock in CLOCKS:
            extracted = runs["extracted"][(corner["name"], clock)]
            schematic = runs["schematic"][(corner["name"], clock)]
            for rising, bit, arc in ARCS:
                yield corner["name"], clock, arc, worst_delay(extracted, rising, bit), worst_delay(schematic, rising, bit)


def print_delays(runs):
    print("CLK to Q, largest over the pattern (ps): extracted / schematic (change)", flush=True)
    for corner, clock, arc, mine, theirs in delay_rows(runs):
        print(f"  {corner} {clock:8} {arc}: {ps(mine)} / {ps(theirs)} ({change(mine, theirs)})", flush=True)


def write_report(netlist, summary, run_name, run_dir, runs, failures):
    command = COMMAND if netlist == NETLIST else f"{COMMAND} {show(netlist)}"
    if run_name != "extracted_detff":
        command += f" --run {run_name}"
    if summary["capacitors"]:
        contents = (f"The extracted netlist holds {summary['transistors']} transistors and {summary['capacitors']} "
                    f"capacitors of {summary['capacitance'] * 1e15:.2f} fF in all.")
    else:
        contents = (f"The extracted netlist holds {summary['transistors']} transistors and no capacitors, so its "
                    "figures below carry no parasitics.")
    lines = [
        f"# {CELL} after extraction",
        "",
        f"This file is generated by benches/sizing/extracted_detff.py. Run `{command}` from the repository root "
        f"to make it again. Every figure below comes from run {run_name}, whose decks, logs and waveforms are "
        f"in {show(run_dir)}/.",
        "",
        "## The bench",
        "",
        f"The run takes the pattern bench of the [sizing report](detff_sizing.md) and runs the same decks on two "
        f"netlists of {CELL}. The extracted netlist is {show(netlist)} and the schematic is {show(FLOP)}. "
        f"{contents} Both have these ports in this order.",
        "",
        "| port | direction |",
        "|---|---|",
        "| Q | output |",
        "| CLK | input |",
        "| D | input |",
        "| VDD | supply |",
        "| VSS | supply |",
        "",
        f"The clock runs at {1 / (2 * PHASE) / 1e6:.0f} MHz (a {PHASE * 1e9:.1f} ns phase). D comes from an "
        "sg13g2_buf_1 and changes in the middle of each phase. The pattern is eight warm-up bits, then "
        f"{PATTERN_BITS} bits from a fixed seed ({PATTERN_SEED}). Q drives five sg13g2_inv_1, each loaded with "
        "25 fF. The buffered clock is a 50 ps ideal edge through an sg13g2_buf_1. The ramp clock is an ideal "
        f"ramp of {MAX_CLOCK_SLEW * 1e9:.1f} ns (20% to 80%) at the pin. Every edge after the warm-up is checked. "
        "Q must equal D at that edge half a phase later, and must cross mid-rail once when it changes and never "
        "when it does not. CLK to Q is taken at 50% of VDD from the CLK pin. Each ngspice run uses one thread.",
        "",
        "| corner | models | VDD (V) | temperature (C) |",
        "|---|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| {corner['name']} | {corner['models']} | {corner['vdd']:.2f} | {corner['temp']} |")
    lines += [
        "",
        "## Q follows D on both edges",
        "",
        f"Run {run_name} checked these decks. Each run time is that of one ngspice run.",
        "",
        "| corner | clock | netlist | edges checked | errors | run time (s) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for clock in CLOCKS:
            for label in ("extracted", "schematic"):
                result = runs[label][(corner["name"], clock)]
                lines.append(f"| {corner['name']} | {clock} | {label} | {len(result['edges']) - len(WARMUP_BITS)} | "
                             f"{len(result['errors'])} | {result['seconds']:.0f} |")
    lines += [
        "",
        "## CLK to Q",
        "",
        f"Each delay of run {run_name} is the largest over the pattern. The change is the extracted delay less "
        f"the schematic's. {show(run_dir)}/clk_to_q.csv holds the delay of every edge.",
        "",
        "| corner | clock | arc | schematic (ps) | extracted (ps) | change (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, clock, arc, mine, theirs in delay_rows(runs):
        lines.append(f"| {corner} | {clock} | {arc} | {ps(theirs)} | {ps(mine)} | {change(mine, theirs)} |")
    lines += ["", "## Result", ""]
    if failures:
        lines.append(f"Run {run_name} failed these checks.")
        lines.append("")
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append(f"Every check of run {run_name} passed.")
    lines.append("")
    REPORT.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(NETLIST),
                        help=f"extracted netlist of {CELL} (default {show(NETLIST)})")
    parser.add_argument("--run", default="extracted_detff", help="run folder under build/sizing")
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs, at most 2")
    args = parser.parse_args()
    try:
        # Check the inputs
        netlist = Path(args.netlist).resolve()
        if netlist == NETLIST and not netlist.is_file():
            raise SizingError(f"netlist not found: {netlist}. "
                              f"`signoff extract signoff/dalyx.toml {CELL}` writes it once the cell is drawn")
        summary = read_netlist(netlist)
        print(f"netlist {netlist}: {summary['transistors']} transistors, {summary['capacitors']} capacitors, "
              f"{summary['capacitance'] * 1e15:.2f} fF", flush=True)
        if not summary["capacitors"]:
            print("the netlist holds no capacitors, so its figures carry no parasitics", flush=True)
        require_ngspice()
        if not re.fullmatch(r"[A-Za-z0-9_.-]+", args.run) or args.run in (".", ".."):
            raise SizingError(f"bad run name {args.run}")
        kit = kit_paths()

        # Prepare the run folder
        run_dir = REPO / "build" / "sizing" / args.run
        run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit["spiceinit"], run_dir / ".spiceinit")
        print(f"run folder {run_dir}", flush=True)

        # Simulate both netlists
        # The extracted runs go first so that a broken netlist fails before the schematic runs start.
        started = time.monotonic()
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            runs = {"extracted": run_netlist(pool, run_dir, kit, "extracted", netlist),
                    "schematic": run_netlist(pool, run_dir, kit, "schematic", FLOP)}
        print(f"simulated in {time.monotonic() - started:.0f} s", flush=True)

        # Report
        failures = [f"{label} {corner} {clock} clock: {error}"
                    for label, results in runs.items()
                    for (corner, clock), result in results.items()
                    for error in result["errors"]]
        print_delays(runs)
        write_edges(run_dir / "clk_to_q.csv", runs)
        print(f"edge delays written to {show(run_dir / 'clk_to_q.csv')}", flush=True)
        write_report(netlist, summary, args.run, run_dir, runs, failures)
        print(f"report written to {show(REPORT)}", flush=True)
    except SizingError as error:
        print(f"extracted bench failed: {error}", file=sys.stderr)
        return 1
    return verdict(failures)


if __name__ == "__main__":
    sys.exit(main())
