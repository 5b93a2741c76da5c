# Characteriser inverter arc tests against hand calculations

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

sys.path.insert(0, str(REPO))

from char import cells, measure, spice

SLEW = 80e-12
ADDED = 20e-15


def context(name, netlist, run_dir):
    corner = spice.corner("tt")
    return measure.Context(name, dict(cells.CELLS["dalyx_clkinv_1"]), corner, spice.kit_paths(),
                           netlist.resolve(), run_dir)


def arc(name, netlist, load, run_dir):
    print(f"running {name} at {SLEW * 1e12:.0f} ps and {load * 1e15:.0f} fF", flush=True)
    return measure.inverter_arc(context(name, netlist, run_dir), SLEW, load)


def test_pin_capacitance_sees_added_capacitor(tmp_path):
    """The input charge over VDD grows by the 20 fF capacitor on A, on both edges."""
    plain = arc("char_plain_inverter", CASES / "char_plain_inverter.spice", 10e-15, tmp_path)
    loaded = arc("char_capacitor_inverter", CASES / "char_capacitor_inverter.spice", 10e-15, tmp_path)
    vdd = spice.corner("tt")["vdd"]
    rise = (loaded["input_rise_charge"] - plain["input_rise_charge"]) / vdd
    # The charge of a falling input flows back out of A, so its difference is negative.
    fall = (loaded["input_fall_charge"] - plain["input_fall_charge"]) / vdd
    print(f"added capacitance {rise * 1e15:.3f} fF on the rise, {-fall * 1e15:.3f} fF on the fall")
    assert rise == pytest.approx(ADDED, rel=0.05)
    assert -fall == pytest.approx(ADDED, rel=0.05)


def test_internal_energy_leaves_out_load(tmp_path):
    """The internal rise energy excludes C V squared of the load and little else."""
    vdd = spice.corner("tt")["vdd"]
    netlist = CASES / "char_plain_inverter.spice"
    small, large = 10e-15, 50e-15
    first = arc("char_plain_inverter", netlist, small, tmp_path)
    second = arc("char_plain_inverter", netlist, large, tmp_path)
    load_energy = (large - small) * vdd ** 2
    supply = (second["rise_energy"] + large * vdd ** 2) - (first["rise_energy"] + small * vdd ** 2)
    change = second["rise_energy"] - first["rise_energy"]
    print(f"supply energy grows {supply * 1e15:.3f} fJ against {load_energy * 1e15:.3f} fJ, "
          f"internal energy by {change * 1e15:.3f} fJ")
    assert supply == pytest.approx(load_energy, rel=0.05)
    assert abs(change) < 0.2 * load_energy


class Captured(Exception):
    pass


def test_det_arc_moves_d_clear_of_the_clock_ramp(monkeypatch):
    """D's ramps lie DATA_LEAD before the CLK ramps of the second and fourth edges start, and the run steps 2 ps."""
    seen = {}

    def capture(self, name, body, stop, vectors, max_step=spice.MAX_STEP):
        seen.update(body=body, max_step=max_step)
        raise Captured

    monkeypatch.setattr(measure.Context, "simulate", capture)
    cell = dict(cells.CELLS["dalyx_detffp_1"])
    det = measure.Context("dalyx_detffp_1", cell, spice.corner("tt"), {}, Path("x"), None)
    slew, load = 0.2e-9, 6e-15
    with pytest.raises(Captured):
        measure.det_arc(det, "rise", slew, load)

    # Read the PWL points of each source
    points = {}
    for line in seen["body"]:
        if "PWL(" in line:
            numbers = [float(item) for item in line.split("PWL(")[1].rstrip(")").split()]
            points[line.split()[0]] = list(zip(numbers[0::2], numbers[1::2]))
    clock_starts = [time for time, _ in points["VCLK"][1::2]]
    data_middles = [(start + end) / 2 for (start, _), (end, _) in zip(points["VD"][1::2], points["VD"][2::2])]
    print("CLK ramps start at", clock_starts, "and D ramps centre on", data_middles)
    assert data_middles[0] == pytest.approx(clock_starts[1] - 1.5e-9, abs=1e-13)
    assert data_middles[1] == pytest.approx(clock_starts[3] - 1.5e-9, abs=1e-13)

    # Check that Q settled from the edge before D moves
    clock_ends = [time for time, _ in points["VCLK"][2::2]]
    settle = measure.settle_time(load, cell)
    assert data_middles[0] - clock_ends[0] >= settle
    assert seen["max_step"] == measure.ARC_STEP == 2e-12
