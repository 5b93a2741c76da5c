# Leakage settle-time tests of dalyx_detffp_1

import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "sizing" / "leakage_detffp.py"

sys.path.insert(0, str(SCRIPT.parent))

import leakage_detffp
import size_detff
from size_detff import SizingError

VDD = 1.2
TIMES = leakage_detffp.SETTLE_TIMES
FINDING_CAPTURE = {"cell": leakage_detffp.CELL, "clk": 0, "d": 1, "q": 1, "path": "capture"}
FINDING_HOLD = dict(FINDING_CAPTURE, path="hold")


# Synthetic waveforms

def synthetic(case, current=25e-9, x=0.2, q_low_until=None, q_dip=None):
    """Waveforms of a cell that reaches the case's state, with Q low until q_low_until when given."""
    timing = leakage_detffp.case_timing(case, VDD)
    stop = timing["settled"][-1] + leakage_detffp.TAIL
    edges = sorted(timing["changes"])
    times = sorted(set([0.0, stop] + [when + offset for when in edges for offset in (-1e-10, 0.0, 1e-10, 5e-10)]
                       + [when + offset for when in timing["settled"] for offset in (-1e-9, 0.0, 1e-9)]))
    q_rail = case["q"] * VDD
    q = []
    for when in times:
        if q_low_until is not None and when < q_low_until:
            q.append((1 - case["q"]) * VDD)
        elif q_dip is not None and abs(when - q_dip[0]) < 1e-12:
            q.append(q_rail - q_dip[1] if case["q"] else q_dip[1])
        else:
            q.append(q_rail)
    waves = {"time": times, "i(vcell)": [-current] * len(times), "v(q)": q, "v(xcell.x)": [x] * len(times)}
    for name in ("v(clk)", "v(d)", "v(xcell.n1)", "v(xcell.n2)", "v(xcell.n3)", "v(xcell.n4)"):
        waves[name] = [0.0] * len(times)
    return waves, timing


# Settle-time rule

def test_change_just_inside_the_limit_settles():
    stated, unsettled = leakage_detffp.settle_time({"a": [10.99e-9, 10e-9, 10e-9]})
    print("stated", stated, unsettled)
    assert stated == TIMES[0] and unsettled == []


def test_change_just_past_the_limit_does_not_settle():
    stated, unsettled = leakage_detffp.settle_time({"a": [11.01e-9, 10e-9, 10e-9]})
    print("stated", stated, unsettled)
    assert stated == TIMES[1] and unsettled == []


def test_least_time_for_falling_and_rising_currents():
    falling = {"a": [30e-9, 10.5e-9, 10e-9], "b": [5e-12, 5e-12, 5e-12]}
    rising = {"a": [3e-9, 9.5e-9, 10e-9], "b": [5e-12, 5e-12, 5e-12]}
    for cases in (falling, rising):
        stated, unsettled = leakage_detffp.settle_time(cases)
        print("stated", stated, cases)
        assert stated == TIMES[1] and unsettled == []


def test_slowest_case_sets_the_time_in_both_orders():
    quick, slow = [10e-9, 10.2e-9, 10e-9], [50e-9, 10.3e-9, 10e-9]
    for cases in ({"quick": quick, "slow": slow}, {"slow": slow, "quick": quick}):
        stated, _ = leakage_detffp.settle_time(cases)
        assert stated == TIMES[1]


def test_later_drift_holds_the_time_back():
    stated, unsettled = leakage_detffp.settle_time({"a": [10e-9, 10.2e-9, 5e-9]})
    print("stated", stated, unsettled)
    assert stated == TIMES[-1] and unsettled == ["a"]


def test_state_that_never_settles():
    cases = {"steady": [1e-9, 1e-9, 1e-9], "drifting": [28e-9, 4.2e-9, 0.71e-9]}
    stated, unsettled = leakage_detffp.settle_time(cases)
    print("stated", stated, unsettled)
    assert stated == TIMES[-1] and unsettled == ["drifting"]


def test_current_through_zero_does_not_settle():
    stated, unsettled = leakage_detffp.settle_time({"a": [-1e-9, 0.0, 1e-10]})
    assert stated == TIMES[-1] and unsettled == ["a"]


def test_missing_time_fails():
    with pytest.raises(SizingError):
        leakage_detffp.settle_time({"a": [1e-9, 1e-9]})
    with pytest.raises(SizingError):
        leakage_detffp.settle_time({"a": None})
    with pytest.raises(SizingError):
        leakage_detffp.settle_time({})


def test_unparsable_current_fails():
    for bad in ("1.0e-9x", None, math.nan, math.inf):
        print("current", bad)
        with pytest.raises(SizingError):
            leakage_detffp.settle_time({"a": [1e-9, bad, 1e-9]})


# Second simulation

def test_agreement_at_the_tolerance_in_both_orders():
    assert leakage_detffp.agreement(1.35e-9, 1e-9) == pytest.approx(1.35)
    assert leakage_detffp.agreement(1e-9, 1.35e-9) == pytest.approx(1.35)
    assert leakage_detffp.agreement(1.36e-9, 1e-9) > leakage_detffp.AGREEMENT


def test_agreement_needs_positive_currents():
    assert leakage_detffp.agreement(-1e-9, 1e-9) is None
    assert leakage_detffp.agreement(1e-9, 0.0) is None


def test_operating_point_must_be_constant():
    waves, _ = synthetic(FINDING_CAPTURE)
    figures = leakage_detffp.operating_point_figures(waves, "synthetic")
    assert figures["current"] == pytest.approx(25e-9)
    waves["i(vcell)"][-1] *= 1.1
    with pytest.raises(SizingError):
        leakage_detffp.operating_point_figures(waves, "synthetic")


# Reading the waveforms

def test_figures_at_each_settle_time():
    waves, timing = synthetic(FINDING_CAPTURE, q_low_until=leakage_detffp.case_timing(FINDING_CAPTURE, VDD)
                              ["capture_edge"] + 1e-10)
    figures = leakage_detffp.case_figures(waves, FINDING_CAPTURE, VDD, timing, "synthetic")
    print("figures", figures["current"], figures["x"])
    assert figures["current"] == pytest.approx([25e-9] * 3)
    assert figures["x"] == pytest.approx([0.2] * 3)
    assert set(figures["nodes"][0]) == set(leakage_detffp.NODESET_NODES)


def test_missing_vector_fails():
    waves, timing = synthetic(FINDING_HOLD)
    del waves["v(xcell.x)"]
    with pytest.raises(SizingError):
        leakage_detffp.case_figures(waves, FINDING_HOLD, VDD, timing, "synthetic")


def test_unreadable_current_fails():
    waves, timing = synthetic(FINDING_HOLD)
    waves["i(vcell)"] = [math.nan] * len(waves["time"])
    with pytest.raises(SizingError):
        leakage_detffp.case_figures(waves, FINDING_HOLD, VDD, timing, "synthetic")


def test_garbled_ngspice_output_fails(tmp_path):
    path = tmp_path / "leakage.txt"
    rows = [" time i(vcell)"] + [f" {k * 1e-9:.6e} -2.5e-08" for k in range(20)]
    rows[7] = " 6.000000e-09 -2.5e-O8"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SizingError):
        size_detff.read_waveforms(path, 19e-9)


def test_settle_time_after_the_run_fails():
    waves, timing = synthetic(FINDING_HOLD)
    cut = [k for k, when in enumerate(waves["time"]) if when < timing["settled"][-1]]
    short = {name: [values[k] for k in cut] for name, values in waves.items()}
    with pytest.raises(SizingError):
        leakage_detffp.case_figures(short, FINDING_HOLD, VDD, timing, "synthetic")


def test_state_not_reached_fails():
    waves, timing = synthetic(FINDING_HOLD)
    waves["v(q)"] = [0.0] * len(waves["time"])
    with pytest.raises(SizingError):
        leakage_detffp.case_figures(waves, FINDING_HOLD, VDD, timing, "synthetic")


def test_capture_path_needs_q_to_change():
    waves, timing = synthetic(FINDING_CAPTURE)
    with pytest.raises(SizingError):
        leakage_detffp.case_figures(waves, FINDING_CAPTURE, VDD, timing, "synthetic")


def test_hold_path_needs_q_steady_after_the_last_edge():
    timing = leakage_detffp.case_timing(FINDING_HOLD, VDD)
    waves, _ = synthetic(FINDING_HOLD, q_dip=(timing["capture_edge"] + 1e-10, 0.8))
    with pytest.raises(SizingError):
        leakage_detffp.case_figures(waves, FINDING_HOLD, VDD, timing, "synthetic")


def test_q_dip_is_measured():
    timing = leakage_detffp.case_timing(FINDING_HOLD, VDD)
    edge = timing["previous_edge"] + 1e-10
    waves, _ = synthetic(FINDING_HOLD, q_dip=(edge, 0.45))
    figures = leakage_detffp.case_figures(waves, FINDING_HOLD, VDD, timing, "synthetic")
    print("dip", figures["dip"], figures["dip_edge"])
    assert figures["dip"] == pytest.approx(0.45)
    assert figures["dip_edge"] == "rising"


# Stimulus and decks

def test_every_case_ends_in_its_state():
    for case in leakage_detffp.cell_cases() + leakage_detffp.reference_cases():
        timing = leakage_detffp.case_timing(case, VDD)
        assert timing["clock"][-1][1] == case["clk"] * VDD, case
        assert timing["data"][-1][1] == case["d"] * VDD, case
        assert timing["last_change"] == pytest.approx(max(timing["changes"]) + leakage_detffp.RAMP / 2)


def test_paths_differ_in_q_before_the_last_edge():
    for case in (FINDING_CAPTURE, FINDING_HOLD):
        start, bits = leakage_detffp.edge_bits(case)
        print(case["path"], start, bits)
        assert bits[-1] == case["q"]
        assert bits[-2] == (case["q"] if case["path"] == "hold" else 1 - case["q"])
        assert start == case["clk"]


def test_step_points_rise_and_cover_the_edges():
    timing = leakage_detffp.case_timing(FINDING_CAPTURE, VDD)
    points = leakage_detffp.step_points(timing["changes"], timing["settled"])
    times = [when for when, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for change in timing["changes"]:
        near = [when for when in times if abs(when - change) <= leakage_detffp.EDGE_STEP]
        assert near, change
    for when in timing["settled"]:
        assert when in times


def test_control_replaces_the_transient_only():
    text = leakage_detffp.leakage_control(10e-6, ["i(vcell)"], "leakage.txt")
    print(text)
    tran = [line for line in text.splitlines() if line.startswith("tran ")]
    assert tran == ["tran 1e-09 1e-05 0 1e-09"]
    assert "set num_threads=1" in text


def test_jobs_out_of_range_fails(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["leakage_detffp.py", "--jobs", "5"])
    monkeypatch.setattr(leakage_detffp.shutil, "which", lambda name: "/usr/bin/ngspice")
    assert leakage_detffp.main() == 1
    assert "outside" in capsys.readouterr().err


def test_missing_ngspice_fails(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["leakage_detffp.py"])
    monkeypatch.setattr(leakage_detffp.shutil, "which", lambda name: None)
    assert leakage_detffp.main() == 1
    assert "ngspice" in capsys.readouterr().err
