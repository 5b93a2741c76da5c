# Noise study tests

import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
NOISE = REPO / "benches" / "noise"

sys.path.insert(0, str(REPO))
sys.path.insert(0, str(NOISE))

import bench
import study
from bench import NoiseError

STEP = 1e-12
WINDOW = 64e-9


def grid_of(function, length=WINDOW, step=STEP):
    count = int(round(length / step))
    return [function(index * step) for index in range(count + 1)]


# Spectrum against a hand calculation

def test_harmonic_amplitudes_by_hand():
    """20 uA of DC, 50 uA at 500 MHz and 10 uA at 750 MHz give 0, 50, 10 and 0 uA at the first four harmonics."""
    def current(moment):
        return 20e-6 + 50e-6 * math.sin(2 * math.pi * 500e6 * moment) + 10e-6 * math.cos(2 * math.pi * 750e6 * moment)

    amplitudes = study.harmonic_amplitudes(grid_of(current), STEP, 250e6, 4)
    print([f"{value * 1e6:.4f}" for value in amplitudes])
    assert amplitudes == pytest.approx([0, 50e-6, 10e-6, 0], abs=0.01e-6)


def test_harmonic_amplitudes_need_whole_periods():
    with pytest.raises(NoiseError, match="no whole number"):
        study.harmonic_amplitudes(grid_of(lambda moment: 0.0, 63.5e-9), STEP, 250e6, 2)


# Slopes and their place

@pytest.mark.parametrize("first, second", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_largest_slope_time_in_both_orders(first, second):
    """The larger of two steps 10 ns apart gives the time."""
    def current(moment):
        return (first if moment >= 10e-9 else 0) + (second if moment >= 20e-9 else 0)

    moment = study.largest_slope_time(grid_of(current, 30e-9), STEP)
    print(moment)
    assert moment == pytest.approx(20e-9 if second > first else 10e-9, abs=11e-12)


# Liberty and limits

def test_clock_capacitance_of_both_libraries():
    """CLK of dalyx_detff_1 in the committed Liberty and of sg13g2_dfrbp_1 in the kit's."""
    own = study.clock_capacitance(study.liberty_of("dalyx_detff_1", "tt"), "dalyx_detff_1")
    kit = study.clock_capacitance(study.liberty_of("sg13g2_dfrbp_1", "tt"), "sg13g2_dfrbp_1")
    print(own, kit)
    assert 1 < own < 20 and 1 < kit < 20


def test_clock_capacitance_missing_cell():
    with pytest.raises(NoiseError, match="has no cell"):
        study.clock_capacitance(study.liberty_of("dalyx_detff_1", "tt"), "dalyx_nokit_1")


def test_clock_capacitance_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="missing Liberty"):
        study.clock_capacitance(tmp_path / "none.lib", "dalyx_detff_1")


def test_limits_rows_name_cells_and_figures():
    rows = {row["row"]: row for row in study.limits_rows()}
    assert rows["peak_a0"]["cell"] == "detff_1" and rows["peak_a0"]["figure"] == "peak_ratio_a0"
    assert rows["paper_tdq"]["cell"] == "detffp_1" and rows["paper_tdq"]["figure"] == "tdq_ratio"
    assert rows["chung_slope_a05"]["cell"] == "detffc_1" and not rows["chung_slope_a05"]["binding"]
    assert rows["tdq"]["max"] == 1.25 and rows["tdq"]["binding"]


# Report

def synthetic():
    figures = {f"{name}_{activity}": 1.0 for name in bench.FIGURES for activity in bench.ACTIVITIES}
    figures["tdq_ps"] = 400.0
    least = {"rise up": {"delay": 400e-12, "offset": 200e-12}}
    tables = {}
    for corner in study.CORNERS:
        table = {cell: {"figures": dict(figures), "least": least} for cell in bench.CELLS}
        for cell in study.DET_CELLS:
            table[cell]["ratios"] = bench.ratios(table[cell]["figures"], table[bench.REFERENCE]["figures"])
        tables[corner] = table
    tables["ss"]["dalyx_detff_1"]["ratios"]["slope_ratio_a0"] = 1.02
    spectra = {corner: {cell: [1e-6] * study.HARMONICS for cell in bench.CELLS} for corner in study.CORNERS}
    sweep = {corner: {rate: {cell: {"power_uw": 10.0, "peak_ua": 100.0, "missed": [] if rate < 2000 else [3]}
                             for cell in bench.CELLS} for rate in study.RATES} for corner in study.CORNERS}
    slopes = {corner: {cell: {"sum": 6.0, "clock driver": 9.0, "cell": 5.0, "after edge ps": 25.0}
                       for cell in bench.CELLS} for corner in study.CORNERS}
    capacitances = {corner: {cell: 3.0 for cell in bench.CELLS} for corner in study.CORNERS}
    return tables, spectra, sweep, slopes, capacitances


def test_report_lists_every_row_and_the_unmet_one():
    tables, spectra, sweep, slopes, capacitances = synthetic()
    rows = study.limits_rows()
    text = study.report(tables, spectra, sweep, rows, "commit 0000000", 1.0, slopes, capacitances, 4)
    for row in rows:
        assert f"| {row['row']} |" in text
    assert "| slope_a0 | noise.detff_1_slope_ratio_a0 | at most 1 | 1.000 | 1.020 | not met |" in text
    assert "- slope_a0 (detff_1_slope_ratio_a0)" in text
    assert "misses 1 of 32 bits" in text
    assert "In the runs of activity 0.5 the largest slope of dalyx_detff_1's sum lies at the clock edges" in text


def test_report_explains_an_unmet_delay_row():
    tables, spectra, sweep, slopes, capacitances = synthetic()
    tables["tt"]["dalyx_detff_1"]["ratios"]["tdq_ratio"] = 1.3
    tables["tt"]["dalyx_detff_1"]["least"] = {"fall down": {"delay": 520e-12, "offset": 280e-12}}
    text = study.report(tables, spectra, sweep, study.limits_rows(), "commit 0000000", 1.0, slopes, capacitances, 4)
    print(text[text.index("The tdq row"):][:400])
    assert "At tt its worst tests are those of a falling edge with D falling, least at 520 ps" in text


def test_kind_words():
    assert study.kind_words("rise up") == "rising edge with D rising"
    assert study.kind_words("fall down") == "falling edge with D falling"
