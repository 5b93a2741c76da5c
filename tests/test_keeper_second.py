# Second keeper simulation tests

import bisect
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "keeper_second.py"

sys.path.insert(0, str(SCRIPT.parent))

import keeper_second
from keeper_second import SizingError

VDD = 1.2
STEP = 5e-12
GOOD_LINE = ("keeper tt: supply=1.2, rise_8=1.8065e-08, rise_10=2.2066e-08, x_end_8=1.2, x_end_10=1.2, "
             "fall_9=2.0069e-08, fall_11=2.4069e-08, x_end_9=0.674, x_end_11=0.674, "
             "detffp_1_x_high_frac=1, detffp_1_x_low_frac=0.56167")
GOOD_OUTPUT = "\n".join([
    GOOD_LINE,
    "row keeper_high, met on the schematic: 0.999999 of VDD (at least 0.9) at tt",
    "row keeper_low, missed on the schematic: 0.561666 of VDD (at most 0.1) at tt",
    "Not a sign-off. Schematic of sg13g2_buf_1, dalyx_detffp_1, sg13g2_inv_1; runs in build/signoff",
])


# Output of signoff

def test_good_line():
    figures = keeper_second.bench_figures(GOOD_OUTPUT)
    print(figures)
    assert figures == {"detffp_1_x_high_frac": 1.0, "detffp_1_x_low_frac": pytest.approx(0.56167)}


def test_missing_figure_fails():
    output = GOOD_OUTPUT.replace(", detffp_1_x_high_frac=1", "")
    with pytest.raises(SizingError, match="no detffp_1_x_high_frac in 'keeper tt: "):
        keeper_second.bench_figures(output)


def test_prefixed_name_is_not_the_figure():
    output = GOOD_OUTPUT.replace("detffp_1_x_low_frac=", "old_detffp_1_x_low_frac=")
    with pytest.raises(SizingError, match="no detffp_1_x_low_frac"):
        keeper_second.bench_figures(output)


@pytest.mark.parametrize("text", ["0.56.1", "abc", "", "nan"])
def test_garbled_number_fails(text):
    output = GOOD_OUTPUT.replace("detffp_1_x_low_frac=0.56167", f"detffp_1_x_low_frac={text}")
    with pytest.raises(SizingError, match=re.escape(f"unparsable detffp_1_x_low_frac '{text}'")):
        keeper_second.bench_figures(output)


def test_missing_line_fails():
    output = "keeper tt: layout of dalyx_detffp_1: there is no file build/gds/dalyx_detffp_1.gds"
    with pytest.raises(SizingError, match="no detffp_1_x_high_frac"):
        keeper_second.bench_figures(output)
    with pytest.raises(SizingError, match="signoff printed no line starting 'keeper tt:'"):
        keeper_second.bench_figures("SIGNOFF ERROR: there is no bench keeper; there are: \n")
    with pytest.raises(SizingError, match="signoff printed no line starting 'keeper tt:'"):
        keeper_second.bench_figures(GOOD_OUTPUT.replace("keeper tt:", "keeper ss:"))


def test_two_lines_fail():
    with pytest.raises(SizingError, match="2 lines starting 'keeper tt:'"):
        keeper_second.bench_figures(GOOD_LINE + "\n" + GOOD_LINE)


def test_signoff_exit_fails(monkeypatch):
    def failed_run(command, **options):
        print("mocked", " ".join(command))
        return subprocess.CompletedProcess(command, 1, GOOD_OUTPUT, "")

    monkeypatch.setattr(keeper_second.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(keeper_second.subprocess, "run", failed_run)
    with pytest.raises(SizingError, match=r"signoff exited with 1 \(keeper tt: "):
        keeper_second.run_bench("signoff/dalyx.toml", True)


def test_signoff_command(monkeypatch):
    commands = []

    def good_run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0, GOOD_OUTPUT, "")

    monkeypatch.setattr(keeper_second.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(keeper_second.subprocess, "run", good_run)
    assert keeper_second.run_bench("signoff/dalyx.toml", False)["detffp_1_x_high_frac"] == 1.0
    keeper_second.run_bench("signoff/dalyx.toml", True)
    assert commands[0] == ["signoff", "sim", "signoff/dalyx.toml", "keeper", "--corner", "tt"]
    assert commands[1] == commands[0] + ["--schematic"]


# Comparison

@pytest.mark.parametrize("bench, second, agree", [
    (1.000, 0.981, True),
    (1.000, 0.979, False),
    (0.981, 1.000, True),
    (0.979, 1.000, False),
])
def test_comparison(bench, second, agree):
    failures = keeper_second.compare(bench, second)
    print(failures)
    assert (failures == []) == agree
    if not agree:
        assert "more than 0.02" in failures[0]


# Stimulus

def interpolate(points, when):
    index = bisect.bisect_right([t for t, _ in points], when)
    if index >= len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[index - 1], points[index]
    return v0 + (v1 - v0) * (when - t0) / (t1 - t0)


def test_sequence():
    points = keeper_second.data_points(VDD)
    for edge, direction, bit in keeper_second.EDGES:
        data = interpolate(points, edge)
        print(f"edge at {edge * 1e9:.1f} ns, direction {direction}, D {data:.2f} V")
        assert data == pytest.approx(bit * VDD)
    high = keeper_second.EDGES[keeper_second.HIGH_EDGE]
    low = keeper_second.EDGES[keeper_second.LOW_EDGE]
    assert high[1] == +1 and high[2] == 0
    assert low[1] == -1 and low[2] == 1
    assert keeper_second.EDGES[keeper_second.HIGH_EDGE - 1][2] == 1


# X reading

def synthetic_waves():
    """CLK from the script's ramp, X rising linearly to VDD at 11 ns, so each reading time gives its own X."""
    clock = keeper_second.clock_points(VDD)
    count = int(keeper_second.STOP / STEP) + 1
    time_points = [index * STEP for index in range(count)]
    return {
        "time": time_points,
        "v(clk)": [interpolate(clock, t) for t in time_points],
        "v(d)": [0.0] * count,
        "v(q)": [0.0] * count,
        "v(xdut.x)": [VDD * t / 11e-9 for t in time_points],
    }


def test_x_after_the_right_edge():
    waves = synthetic_waves()
    high, high_edge = keeper_second.x_after_edge(waves, VDD, keeper_second.HIGH_EDGE)
    low, low_edge = keeper_second.x_after_edge(waves, VDD, keeper_second.LOW_EDGE)
    print(f"high {high:.4f} after {high_edge * 1e9:.3f} ns, low {low:.4f} after {low_edge * 1e9:.3f} ns")
    assert high_edge == pytest.approx(6e-9, abs=1e-13)
    assert high == pytest.approx(7.9 / 11, abs=1e-6)
    assert low_edge == pytest.approx(8e-9, abs=1e-13)
    assert low == pytest.approx(9.9 / 11, abs=1e-6)


def test_missing_vector_fails():
    waves = synthetic_waves()
    del waves["v(xdut.x)"]
    with pytest.raises(SizingError, match=r"no v\(xdut.x\)"):
        keeper_second.x_after_edge(waves, VDD, keeper_second.HIGH_EDGE)


def test_missing_edge_fails():
    waves = synthetic_waves()
    waves["v(clk)"] = [0.0] * len(waves["time"])
    with pytest.raises(SizingError, match="CLK does not cross mid-rail near 6.0 ns"):
        keeper_second.x_after_edge(waves, VDD, keeper_second.HIGH_EDGE)
