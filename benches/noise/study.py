#!/usr/bin/env python3
"""Supply noise study of the DET cells against sg13g2_dfrbp_1."""

import argparse
import cmath
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench
from bench import NoiseError
from char import spice
from char.spice import CharError

REPO = bench.REPO
REPORT = REPO / "doc" / "noise_study.md"
PICTURES = REPO / "doc" / "noise"
LIMITS = REPO / "signoff" / "dalyx.limits.toml"
RUN_ROOT = REPO / "build" / "noise_study"
COMMAND = "make noise"

CORNERS = ["tt", "ss"]

# The paper's data rates of its Tables 3 to 5, in Mb/s
RATES = [167, 333, 667, 1000, 1333, 1667, 2000]

# The current plots show the first bits of the window, where single spikes can still be told apart.
PLOTTED_BITS = 16

# A slope within this time after a clock edge counts as the edge's
EDGE_NEIGHBOURHOOD = 300

# Harmonics of the DET clock at 500 Mb/s, 250 MHz to 3 GHz
CLOCK_BASE = 250e6
HARMONICS = 12

DET_CELLS = [cell for cell in bench.CELLS if cell != bench.REFERENCE]
FIGURE_ROWS = [
    ("tdq_ps", "least D to Q delay of the worse edge and direction, ps"),
    ("energy_fj", "energy per bit, fJ"),
    ("peak_ua", "peak current, uA"),
    ("slope_ma_per_ns", "largest current slope over 10 ps, mA/ns"),
    ("rms_ua", "RMS current, uA"),
]
ACTIVITY_NAMES = {"a0": "0", "a05": "0.5", "a1": "1"}

# The paper's DETproposed at activity 0.5 (its Table 4), 0.18 um at 1.8 V, in uW
PAPER_POWER_A05 = {2000: 58.43, 1667: 49.57, 1333: 38.82, 1000: 28.67, 667: 19.23, 333: 9.61, 167: 4.65}


# Spectrum

def harmonic_amplitudes(grid, step, base, count):
    """Amplitude of each multiple of base in samples every step over a whole number of its periods.

    The last sample of the grid closes the window and is left out of the sum.
    """
    samples = grid[:-1]
    size = len(samples)
    periods = size * step * base
    if size < 2 or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise NoiseError(f"a window of {size} samples of {step:.3g} s holds no whole number of {base:.4g} Hz periods")
    amplitudes = []
    for harmonic in range(1, count + 1):
        turn = cmath.exp(-2j * math.pi * harmonic * base * step)
        phase = 1 + 0j
        total = 0j
        for value in samples:
            total += value * phase
            phase *= turn
        amplitudes.append(2 * abs(total) / size)
    return amplitudes


# Runs

def run_bench(corner, rate, jobs, kit, full):
    """The bench of one corner and rate: every pattern and the delays, or only activity 0.5."""
    noise = bench.own_bench(corner, RUN_ROOT / f"{corner}_{rate:g}", kit, rate * 1e6)
    if full:
        results = bench.run_corner(noise, jobs)
        return results, bench.table_of(results)
    return bench.run_corner(noise, jobs, with_tdq=False, patterns=["a05"], strict=False), None


def limits_rows():
    """The locked noise rows as (name, cell's short name, figure, limit, binding)."""
    try:
        with open(LIMITS, "rb") as handle:
            data = tomllib.load(handle)
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise NoiseError(f"unreadable limits {LIMITS}: {error}") from None
    rows = []
    for row in data.get("spec", []):
        figure = row.get("figure", "")
        if not figure.startswith("noise."):
            continue
        name = figure.split(".", 1)[1]
        short, _, rest = name.partition("_ratio")
        cell, _, kind = short.rpartition("_")
        rows.append({"row": row["name"], "cell": cell, "figure": f"{kind}_ratio{rest}", "max": row["max"],
                     "binding": not row.get("stretch", False)})
    if not rows:
        raise NoiseError(f"{LIMITS} holds no noise row")
    return rows


def commit_name():
    """The commit of the run, and whether the tree held changes outside the study's own output."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc/noise_study.md", ":!doc/noise"],
                                cwd=REPO, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {commit}" + (" with uncommitted changes" if status else "")


# Where the slope comes from

def largest_slope_time(grid, step):
    """The time from the grid's start of the largest change over the slope span."""
    span = int(round(bench.SLOPE_SPAN / step))
    changes = [abs(grid[index + span] - grid[index]) for index in range(len(grid) - span)]
    return changes.index(max(changes)) * step


def slope_parts(run, timing, single_edge):
    """Slopes of the sum and of each supply alone, and how long after a clock edge the sum's largest lies."""
    parts = {}
    for name, key in (("sum", "current"), ("clock driver", "clock_current"), ("cell", "cell_current")):
        parts[name] = bench.current_figures(run[key], bench.RESAMPLE, 1.0, 1)["slope_ma_per_ns"]
    moment = run["start"] + largest_slope_time(run["current"], bench.RESAMPLE) + bench.SLOPE_SPAN / 2
    edges = [timing.edge(index) + shift for index in range(64)
             for shift in ((0.0, timing.bit / 2) if single_edge else (0.0,))]
    before = [moment - edge for edge in edges if edge <= moment]
    parts["after edge ps"] = min(before) * 1e12 if before else None
    return parts


def clock_capacitance(path, cell):
    """The CLK pin capacitance of cell in a Liberty file, in fF."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NoiseError(f"missing Liberty {path}") from None
    start = max(text.find(f'cell ("{cell}")'), text.find(f"cell ({cell})"))
    if start < 0:
        raise NoiseError(f"{path} has no cell {cell}")
    pin = max(text.find('pin ("CLK")', start), text.find("pin (CLK)", start))
    found = re.search(r"capacitance\s*:\s*([0-9.eE+-]+)\s*;", text[pin:pin + 2000]) if pin >= 0 else None
    if not found:
        raise NoiseError(f"{path} gives {cell} no CLK capacitance")
    return float(found.group(1)) * 1e3


def liberty_of(cell, corner):
    names = {"tt": ("dalyx_typ_1p20V_25C", "sg13g2_stdcell_typ_1p20V_25C"),
             "ss": ("dalyx_slow_1p08V_125C", "sg13g2_stdcell_slow_1p08V_125C")}[corner]
    if cell.startswith("dalyx_"):
        return REPO / "lib" / f"{names[0]}.lib"
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{names[1]}.lib"


# Pictures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def label(axis, title, xlabel, ylabel):
    axis.set_title(title, fontsize=9)
    if xlabel:
        axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="upper right")


def save_figure(plt, figure, path, title=None):
    if title:
        figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_currents(results_by_corner, path):
    plt = pyplot()
    figure, axes = plt.subplots(len(DET_CELLS), len(CORNERS), figsize=(11, 7), sharex=True, dpi=72)
    shown = int(round(PLOTTED_BITS * bench.Timing().bit / bench.RESAMPLE)) + 1
    times = [index * bench.RESAMPLE * 1e9 for index in range(shown)]
    for column, corner in enumerate(CORNERS):
        results = results_by_corner[corner]
        reference = results[(bench.REFERENCE, "a05")]
        for row, cell in enumerate(DET_CELLS):
            axis = axes[row][column]
            run = results[(cell, "a05")]
            axis.plot(times, [value * 1e6 for value in reference["current"][:shown]], color="0.65", linewidth=0.7,
                      label=f"{bench.REFERENCE} at 500 MHz")
            axis.plot(times, [value * 1e6 for value in run["current"][:shown]], color="tab:blue", linewidth=0.7,
                      label=f"{cell} at 250 MHz")
            xlabel = (f"ns from the window's start, the first {PLOTTED_BITS} bits of activity 0.5 at 500 Mb/s"
                      if row == len(DET_CELLS) - 1 else None)
            label(axis, f"{cell}, {corner}", xlabel, "uA")
    save_figure(plt, figure, path, "Cell and clock driver supply current")


def plot_spectra(spectra, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 3.6), dpi=72)
    frequencies = [CLOCK_BASE * (index + 1) / 1e9 for index in range(HARMONICS)]
    width = 0.25 / len(bench.CELLS)
    for axis, corner in zip(axes, CORNERS):
        for position, cell in enumerate(bench.CELLS):
            shift = (position - (len(bench.CELLS) - 1) / 2) * width
            axis.bar([frequency + shift for frequency in frequencies], [value * 1e6 for value in spectra[corner][cell]],
                     width=width, label=cell, color="0.55" if cell == bench.REFERENCE else None)
        label(axis, f"{corner}, activity 0.5 at 500 Mb/s", "GHz", "amplitude, uA")
    save_figure(plt, figure, path, "Supply current at the harmonics of 250 MHz")


def plot_rates(sweep, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(11, 3.6), dpi=72)
    for axis, corner in zip(axes, CORNERS):
        for cell in bench.CELLS:
            points = [(rate, sweep[corner][rate][cell]["power_uw"]) for rate in sorted(sweep[corner])
                      if not sweep[corner][rate][cell]["missed"]]
            axis.plot([rate for rate, _ in points], [power for _, power in points], marker="o", markersize=3,
                      label=cell, color="0.45" if cell == bench.REFERENCE else None)
        label(axis, f"{corner}, activity 0.5, where a missing point misses bits", "data rate, Mb/s",
              "cell and clock driver power, uW")
    save_figure(plt, figure, path)


# Report

def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def figure_table(table):
    lines = ["| figure | activity | " + " | ".join(bench.CELLS) + " |", "|---|---|" + "---|" * len(bench.CELLS)]
    for name, words in FIGURE_ROWS:
        activities = [None] if name == "tdq_ps" else list(ACTIVITY_NAMES)
        for activity in activities:
            key = name if activity is None else f"{name}_{activity}"
            cells = " | ".join(number(table[cell]["figures"][key]) for cell in bench.CELLS)
            lines.append(f"| {words} | {'' if activity is None else ACTIVITY_NAMES[activity]} | {cells} |")
    return lines


def row_table(tables, rows):
    lines = ["| row | figure | limit | " + " | ".join(CORNERS) + " | verdict |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        cell = next(name for name in DET_CELLS if bench.short_name(name) == row["cell"])
        values = [tables[corner][cell]["ratios"][row["figure"]] for corner in CORNERS]
        met = all(value <= row["max"] for value in values)
        verdict = ("met" if met else "not met") + ("" if row["binding"] else ", stretch")
        figure = f"noise.{row['cell']}_{row['figure']}"
        lines.append(f"| {row['row']} | {figure} | at most {row['max']:g} | "
                     + " | ".join(f"{value:.3f}" for value in values) + f" | {verdict} |")
    return lines


def ratio_table(table):
    lines = ["| ratio to sg13g2_dfrbp_1 | " + " | ".join(DET_CELLS) + " |", "|---|" + "---|" * len(DET_CELLS)]
    names = list(table[DET_CELLS[0]]["ratios"])
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{table[cell]['ratios'][name]:.3f}" for cell in DET_CELLS) + " |")
    return lines


def delay_table(tables):
    lines = ["| cell | corner | edge and D | least delay, ps | at offset, ps |", "|---|---|---|---|---|"]
    for cell in bench.CELLS:
        for corner in CORNERS:
            for kind, row in sorted(tables[corner][cell]["least"].items()):
                lines.append(f"| {cell} | {corner} | {kind} | {row['delay'] * 1e12:.1f} | {row['offset'] * 1e12:.0f} |")
    return lines


def spectrum_table(spectra):
    shown = [1, 2, 3, 4, 6, 8]
    lines = ["| cell | corner | " + " | ".join(f"{CLOCK_BASE * harmonic / 1e6:g} MHz" for harmonic in shown) + " |",
             "|---|---|" + "---|" * len(shown)]
    for cell in bench.CELLS:
        for corner in CORNERS:
            values = spectra[corner][cell]
            amplitudes = " | ".join(f"{values[harmonic - 1] * 1e6:.1f}" for harmonic in shown)
            lines.append(f"| {cell} | {corner} | {amplitudes} |")
    return lines


def rate_table(sweep):
    lines = ["| corner | data rate, Mb/s | " + " | ".join(bench.CELLS) + " |", "|---|---|" + "---|" * len(bench.CELLS)]
    for corner in CORNERS:
        for rate in sorted(sweep[corner]):
            entries = []
            for cell in bench.CELLS:
                row = sweep[corner][rate][cell]
                entries.append(f"misses {len(row['missed'])} of 32 bits" if row["missed"]
                               else f"{row['power_uw']:.2f} uW, peak {row['peak_ua']:.0f} uA")
            lines.append(f"| {corner} | {rate:g} | " + " | ".join(entries) + " |")
    return lines


def slope_table(slopes, capacitances):
    lines = ["| cell | corner | largest slope of the sum, mA/ns | ps after a clock edge | clock driver alone | "
             "cell alone | CLK pin capacitance, fF |", "|---|---|---|---|---|---|---|"]
    for cell in bench.CELLS:
        for corner in CORNERS:
            parts = slopes[corner][cell]
            after = "" if parts["after edge ps"] is None else f"{parts['after edge ps']:.0f}"
            lines.append(f"| {cell} | {corner} | {parts['sum']:.2f} | {after} | {parts['clock driver']:.2f} | "
                         f"{parts['cell']:.2f} | {capacitances[corner][cell]:.2f} |")
    return lines


def kind_words(kind):
    """'fall down' gives 'falling edge with D falling'."""
    edge, direction = kind.split()
    words = {"rise": "rising", "fall": "falling", "up": "rising", "down": "falling"}
    return f"{words[edge]} edge with D {words[direction]}"


def sentence(text):
    return text[:1].upper() + text[1:]


def unmet_notes(unmet, tables, slopes, capacitances):
    """A paragraph for each kind of binding row that is not met, from this run's figures."""
    notes = []
    cell = "dalyx_detff_1"
    reference = bench.REFERENCE
    kinds = {row["figure"].split("_")[0] for row in unmet}
    if "slope" in kinds:
        after = [slopes[corner][cell]["after edge ps"] for corner in CORNERS]
        where = ("at the clock edges" if all(value is not None and value <= EDGE_NEIGHBOURHOOD for value in after)
                 else "away from the clock edges in at least one run")
        parts = [f"at {corner} the clock driver alone reaches {slopes[corner][cell]['clock driver']:.2f} mA/ns with "
                 f"{cell} and {slopes[corner][reference]['clock driver']:.2f} mA/ns with {reference}"
                 for corner in CORNERS]
        times = " and ".join(f"{value:.0f} ps" for value in after if value is not None)
        own, other = capacitances["tt"][cell], capacitances["tt"][reference]
        pins = (f"The clock driver charges a CLK pin of {own:.2f} fF on {cell} against {other:.2f} fF on {reference} "
                "in the typical Liberty files")
        pins += (", so each of its edges draws more current, while it switches half as often." if own > other
                 else ".")
        notes.append(f"In the runs of activity 0.5 the largest slope of {cell}'s sum lies {where}, {times} after one. "
                     + sentence(", and ".join(parts)) + ". " + pins)
    if "tdq" in kinds:
        parts = []
        for corner in CORNERS:
            kind, worst = max(tables[corner][cell]["least"].items(), key=lambda item: item[1]["delay"])
            other_kind, other = max(tables[corner][reference]["least"].items(), key=lambda item: item[1]["delay"])
            parts.append(f"at {corner} its worst tests are those of a {kind_words(kind)}, least at "
                         f"{worst['delay'] * 1e12:.0f} ps with D {worst['offset'] * 1e12:.0f} ps ahead of the edge, "
                         f"against {other['delay'] * 1e12:.0f} ps with D {other['offset'] * 1e12:.0f} ps ahead for "
                         f"{reference}'s tests of a {kind_words(other_kind)}")
        notes.append(
            f"The tdq row is set by how early D must arrive. In {cell}, D passes two inverters and a clocked pass gate "
            "before its latch closes, so its least delay needs D further ahead of the edge. "
            + sentence(", and ".join(parts)) + ".")
    return notes


def report(tables, spectra, sweep, rows, run_name, minutes, slopes, capacitances, jobs):
    unmet = [row for row in rows if row["binding"]
             and any(tables[corner][next(cell for cell in DET_CELLS if bench.short_name(cell) == row["cell"])]
                     ["ratios"][row["figure"]] > row["max"] for corner in CORNERS)]
    lines = [
        "# Supply noise study",
        "",
        f"Generated by `{COMMAND}` (benches/noise/study.py). Do not edit: run `{COMMAND}` again. Every figure "
        f"on this page comes from that run on {run_name}, which took {minutes:.0f} min with {jobs} ngspice runs at "
        "a time.",
        "",
        "The DET cells take D on both clock edges, so at 500 Mb/s their clock runs at 250 MHz, against 500 MHz for "
        "sg13g2_dfrbp_1 on the same data. The bench of the reference paper's section 4.1 (benches/noise/bench.py) "
        "sets each DET cell beside sg13g2_dfrbp_1 on netlists from `signoff extract`. signoff runs the same bench "
        "at tt and ss for the locked rows, and this study adds the plots, the spectrum and the data rates.",
        "",
        "## Bench",
        "",
        "| part | as built |",
        "|---|---|",
        "| drivers | ideal sources with 50 ps edges into sg13g2_buf_1, one for D and one for CLK |",
        "| load | Q drives five sg13g2_inv_1, each loading 25 fF |",
        "| clocks | the DET cells at half the data rate on both edges, and sg13g2_dfrbp_1 at the data rate with "
        "RESET_B high |",
        "| patterns | activity 0 (all zeros and all ones), 0.5 (benches/noise/pattern_a05.txt, 32 bits of an LFSR) "
        "and 1 (from 0 and from 1) |",
        "| warm-up | 8 bits that take both values through both clock phases and end at the pattern's last bit |",
        "| data | D changes 0.375 of a bit before its capture edge, away from every clock edge of either cell |",
        "| window | runs from 0.4 of a bit after one capture edge for 32 bits at activity 0.5 and 2 bits otherwise |",
        "| supplies | one each for the cell, the clock driver, the data driver and the load |",
        "| runs | one cell and one pattern per ngspice run, one thread, 2 ps maximum step |",
        "",
        "The current is that of the cell and clock driver supplies together. Energy per bit integrates it over the "
        "window, and peak, slope and RMS come from a 1 ps resampling. Where an activity has two runs, each figure is "
        "the larger. tdq_ps is the least D to Q delay over 16 data offsets from 80 to 680 ps, taken for each clock "
        "edge and D direction, and the largest of those.",
        "",
        "## Rows at 500 Mb/s",
        "",
        *row_table(tables, rows),
        "",
    ]
    if unmet:
        lines += ["These binding rows are not met, and signoff/pending lists them with their values.", ""]
        lines += [f"- {row['row']} ({row['cell']}_{row['figure']})" for row in unmet]
        lines += [""]
        for note in unmet_notes(unmet, tables, slopes, capacitances):
            lines += [note, ""]
    for corner in CORNERS:
        lines += [f"## Figures at {corner}, 500 Mb/s", "", *figure_table(tables[corner]), "",
                  *ratio_table(tables[corner]), ""]
    lines += [
        "## D to Q delay by edge",
        "",
        "Each entry is the least delay over the 16 offsets for one clock edge and one D direction. The offset is "
        "the time from the D edge to the clock edge at the ideal sources.",
        "",
        *delay_table(tables),
        "",
        "## Where the slope comes from",
        "",
        "Each entry is from the run of activity 0.5. The slope of each supply alone is taken the same way as that "
        "of the sum.",
        "",
        *slope_table(slopes, capacitances),
        "",
        "## Supply current",
        "",
        f"Each panel sets one DET cell's current beside sg13g2_dfrbp_1's over the same first {PLOTTED_BITS} bits of "
        "activity 0.5.",
        "",
        "![supply current](noise/current.png)",
        "",
        "## Spectrum",
        "",
        "Amplitude of the current at multiples of 250 MHz over the 64 ns window of activity 0.5, in uA. A DET "
        "cell's clock edges come every 2 ns, at 500 MHz, and sg13g2_dfrbp_1's rising and falling edges together "
        "every 1 ns, at 1 GHz.",
        "",
        "![spectrum](noise/spectrum.png)",
        "",
        *spectrum_table(spectra),
        "",
        "## Data rates",
        "",
        "Power of the cell and clock driver at activity 0.5, each DET cell clocked at half the data rate. A cell "
        "misses a bit where Q is not within 10% of its rail when the next D change is due.",
        "",
        "![power against data rate](noise/rates.png)",
        "",
        *rate_table(sweep),
        "",
        "## The paper's figures",
        "",
        "The paper simulated its cell in a 0.18 um process at 1.8 V, so its figures are context only and never a "
        "pass mark. Its Table 4 gives the proposed cell at activity 0.5:",
        "",
        "| data rate, Mb/s | " + " | ".join(f"{rate}" for rate in sorted(PAPER_POWER_A05)) + " |",
        "|---|" + "---|" * len(PAPER_POWER_A05),
        "| power, uW | " + " | ".join(f"{PAPER_POWER_A05[rate]:g}" for rate in sorted(PAPER_POWER_A05)) + " |",
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, help="ngspice runs at a time (default: the usable cores, at most 8)")
    arguments = parser.parse_args()

    started = time.monotonic()
    try:
        pyplot()
    except ImportError as error:
        print(f"noise study failed: the plots need matplotlib ({error})", file=sys.stderr, flush=True)
        return 1
    try:
        spice.require_ngspice()
        kit = spice.kit_paths()
        jobs = bench.job_count(arguments.jobs)
        rows = limits_rows()
        run_name = commit_name()
        results, tables, spectra, sweep = {}, {}, {}, {}
        for corner in CORNERS:
            results[corner], tables[corner] = run_bench(corner, bench.RATE / 1e6, jobs, kit, True)
            spectra[corner] = {cell: harmonic_amplitudes(results[corner][(cell, "a05")]["current"], bench.RESAMPLE,
                                                         CLOCK_BASE, HARMONICS) for cell in bench.CELLS}
            sweep[corner] = {}
            for rate in RATES:
                swept, _ = run_bench(corner, rate, jobs, kit, False)
                sweep[corner][rate] = {cell: {"power_uw": swept[(cell, "a05")]["figures"]["energy_fj"] * rate / 1e3,
                                              "peak_ua": swept[(cell, "a05")]["figures"]["peak_ua"],
                                              "missed": swept[(cell, "a05")]["missed"]} for cell in bench.CELLS}
        slopes = {corner: {cell: slope_parts(results[corner][(cell, "a05")], bench.Timing(), cell in bench.SINGLE_EDGE)
                           for cell in bench.CELLS} for corner in CORNERS}
        capacitances = {corner: {cell: clock_capacitance(liberty_of(cell, corner), cell) for cell in bench.CELLS}
                        for corner in CORNERS}
        PICTURES.mkdir(parents=True, exist_ok=True)
        plot_currents(results, PICTURES / "current.png")
        plot_spectra(spectra, PICTURES / "spectrum.png")
        plot_rates(sweep, PICTURES / "rates.png")
    except (NoiseError, CharError) as error:
        print(f"noise study failed: {error}", file=sys.stderr, flush=True)
        return 1

    minutes = (time.monotonic() - started) / 60
    REPORT.write_text(report(tables, spectra, sweep, rows, run_name, minutes, slopes, capacitances, jobs))
    swept = {corner: {str(rate): value for rate, value in rates.items()} for corner, rates in sweep.items()}
    data = {"tables": tables, "spectra": spectra, "sweep": swept, "slopes": slopes, "capacitances": capacitances}
    (RUN_ROOT / "study.json").write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {REPORT.relative_to(REPO)} and three pictures in {PICTURES.relative_to(REPO)} "
          f"after {minutes:.1f} min", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
