# Capture bench tests

import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "capture.py"
CASES = REPO / "tests" / "cases"

sys.path.insert(0, str(SCRIPT.parent))

import capture
from capture import SizingError

VDD = 1.2
GOOD_ROW = '[[row]]\ncell = "dalyx_detffp_1"\nmodels = "ss"\nvdd = 1.08\ntemperature = -40\n'


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Rows and misses

def test_good_rows(tmp_path):
    rows = capture.read_rows(write(tmp_path, "rows.toml", GOOD_ROW))
    print(rows)
    assert rows == [{"cell": "dalyx_detffp_1", "models": "ss", "vdd": 1.08, "temperature": -40.0}]
    assert capture.row_name(rows[0]) == "dalyx_detffp_1 ss 1.08 V -40 C"


def test_committed_rows_read():
    rows = capture.read_rows(capture.ROWS)
    capture.read_misses(capture.MISSES)
    print(f"{len(rows)} committed rows")
    assert rows


@pytest.mark.parametrize("text, message", [
    ("", "no \\[\\[row\\]\\]"),
    ("[[row]]\ncell = 'dalyx_detffp_1'\n", "has no models"),
    (GOOD_ROW + "seed = 3\n", "unknown key seed"),
    (GOOD_ROW.replace('"ss"', '"sf"'), "models 'sf'"),
    (GOOD_ROW.replace('"dalyx_detffp_1"', '"other_cell"'), "names no dalyx cell"),
    (GOOD_ROW.replace("vdd = 1.08", "vdd = 1.41"), "vdd 1.41, outside"),
    (GOOD_ROW.replace("vdd = 1.08", "vdd = 0.99"), "vdd 0.99, outside"),
    (GOOD_ROW.replace("vdd = 1.08", 'vdd = "1.08"'), "vdd '1.08', outside"),
    (GOOD_ROW.replace("temperature = -40", "temperature = -56"), "temperature -56, outside"),
    (GOOD_ROW.replace("temperature = -40", "temperature = 151"), "temperature 151, outside"),
    (GOOD_ROW + GOOD_ROW, "lists dalyx_detffp_1 ss 1.08 V -40 C twice"),
    ("[[row]\ncell = 1\n", "unreadable rows file"),
    ("row = [1, 2]\n", "row 1 of .* is not a table"),
])
def test_bad_rows_fail(tmp_path, text, message):
    with pytest.raises(SizingError, match=message):
        capture.read_rows(write(tmp_path, "rows.toml", text))


def test_rows_at_the_limits_read(tmp_path):
    text = GOOD_ROW.replace("vdd = 1.08", "vdd = 1.4").replace("temperature = -40", "temperature = 150")
    assert capture.read_rows(write(tmp_path, "rows.toml", text))[0]["vdd"] == 1.4


def test_missing_rows_fail(tmp_path):
    with pytest.raises(SizingError, match="missing rows file"):
        capture.read_rows(tmp_path / "none.toml")


def test_misses(tmp_path):
    path = write(tmp_path, "misses.txt", "# title\ndalyx_detffp_1 ss 1.080 -40 X stalls at mid-rail\n")
    assert capture.read_misses(path) == {("dalyx_detffp_1", "ss", "1.08", "-40"): "X stalls at mid-rail"}
    with pytest.raises(SizingError, match="line 1 of .* is not CELL MODELS"):
        capture.read_misses(write(tmp_path, "bad.txt", "dalyx_detffp_1 ss cold -40 reason\n"))
    with pytest.raises(SizingError, match="line 1 of .* is not CELL MODELS"):
        capture.read_misses(write(tmp_path, "short.txt", "dalyx_detffp_1 ss 1.08 -40\n"))
    with pytest.raises(SizingError, match="missing list of misses"):
        capture.read_misses(tmp_path / "none.txt")


# Stimulus

def test_data_changes_half_a_phase_before_its_edge():
    points = capture.data_points(VDD, [0, 0, 1, 1, 0])
    print(points)
    assert points[0] == (0.0, 0.0)
    middle = [(points[1][0] + points[2][0]) / 2, (points[3][0] + points[4][0]) / 2]
    assert middle == pytest.approx([capture.FIRST_EDGE + 2 * capture.PHASE - capture.PHASE / 2,
                                    capture.FIRST_EDGE + 4 * capture.PHASE - capture.PHASE / 2])
    assert [points[2][1], points[4][1]] == [VDD, 0.0]


def test_clock_rises_first():
    points = capture.clock_points(VDD, 3)
    assert points[1:3] == [(pytest.approx(capture.FIRST_EDGE - capture.RAMP / 2), 0.0),
                           (pytest.approx(capture.FIRST_EDGE + capture.RAMP / 2), VDD)]
    assert points[4][1] == 0.0


# Judgement on a waveform with known crossings

def waveform(q_levels, moves=None):
    """CLK as the bench drives it and Q holding q_levels[k] from 0.5 ns after edge k.
    moves maps an edge to the time after it at which Q crosses mid-rail."""
    moves = moves or {}
    time_points, clock, q = [0.0], [0.0], [q_levels[0] * VDD]
    count = len(q_levels) + 1
    for time_point, level in capture.clock_points(VDD, count)[1:]:
        time_points.append(time_point)
        clock.append(level)
        q.append(None)
    samples = sorted(set(time_points) | {capture.FIRST_EDGE + k * capture.PHASE + offset
                                          for k in range(count) for offset in (1e-13, 0.2e-9, 0.3e-9, 0.5e-9,
                                                                                1.0e-9, 1.9e-9)})
    # Sample just around each step of Q, so that it crosses mid-rail at the step.
    for index in range(1, len(q_levels)):
        step = capture.FIRST_EDGE + index * capture.PHASE + moves.get(index, 0.5e-9)
        samples = sorted(set(samples) | {step - 1e-13, step + 1e-13})
    waves = {"time": [], "v(clk)": [], "v(d)": [], "v(q)": []}
    for time_point in samples:
        waves["time"].append(time_point)
        waves["v(clk)"].append(interpolate(time_points, clock, time_point))
        waves["v(d)"].append(0.0)
        waves["v(q)"].append(q_at(time_point, q_levels, moves))
    return waves


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1]) if xs[index] > xs[index - 1] else 1.0
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    return ys[-1]


def q_at(time_point, q_levels, moves):
    """Q steps from the old level to the new one at the edge's move time, else 0.5 ns after it."""
    level = q_levels[0]
    for index in range(1, len(q_levels)):
        edge = capture.FIRST_EDGE + index * capture.PHASE
        if time_point > edge + moves.get(index, 0.5e-9):
            level = q_levels[index]
    return level * VDD


BITS = [0, 0, 1, 0, 1]


def test_full_swing_passes():
    records = capture.judge(waveform([0, 0, 1, 0, 1]), VDD, bits=BITS, first_checked=1)
    print(records)
    assert all(record["passed"] for record in records)
    assert [record["kind"] for record in records] == ["falling", "rising", "falling", "rising"]
    assert [record["level"] for record in records] == pytest.approx([0, 1, 0, 1])


@pytest.mark.parametrize("level, passed", [(0.899, False), (0.901, True)])
def test_high_just_past_the_limit(level, passed):
    record = capture.judge(waveform([0, 0, level, 0, 1]), VDD, bits=BITS, first_checked=1)[1]
    assert record["level"] == pytest.approx(level)
    assert record["passed"] is passed


@pytest.mark.parametrize("level, passed", [(0.101, False), (0.099, True)])
def test_low_just_past_the_limit(level, passed):
    record = capture.judge(waveform([0, 0, 1, level, 1]), VDD, bits=BITS, first_checked=1)[2]
    assert record["margin"] == pytest.approx(0.1 - level)
    assert record["passed"] is passed


def test_delay_from_a_known_crossing():
    # Q crosses mid-rail 0.3 ns after the rising CLK edge 2, and the 50 ps CLK ramp is centred on the edge.
    records = capture.judge(waveform([0, 0, 1, 0, 1], moves={2: 0.3e-9}), VDD, bits=BITS, first_checked=1)
    assert records[1]["delay"] == pytest.approx(0.3e-9, abs=1e-13)
    assert records[2]["delay"] == pytest.approx(0.5e-9, abs=1e-13)
    assert records[0]["delay"] is None


def test_late_move_is_never():
    # Q moves 2.5 ns after edge 2, after the next edge, so the bench finds no move and fails the edge.
    records = capture.judge(waveform([0, 0, 1, 0, 1], moves={2: 2.5e-9}), VDD, bits=BITS, first_checked=1)
    assert records[1]["delay"] is None
    assert not records[1]["passed"]
    with pytest.raises(SizingError, match="no falling edge moves Q to 1"):
        capture.slowest(records, "falling", 1)
    assert capture.slowest(records, "rising", 1) is None


def test_missing_vector_fails():
    waves = waveform([0, 0, 1, 0, 1])
    del waves["v(q)"]
    with pytest.raises(SizingError, match="no v\\(q\\)"):
        capture.judge(waves, VDD, bits=BITS, first_checked=1)


def test_missing_clock_edge_fails():
    waves = waveform([0, 0, 1, 0, 1])
    waves["v(clk)"] = [0.0] * len(waves["time"])
    with pytest.raises(SizingError, match="CLK does not cross mid-rail at edge 1"):
        capture.judge(waves, VDD, bits=BITS, first_checked=1)


# Worst and slowest in both orders

def record(edge, margin, kind="falling", old=0, new=1, delay=1e-10):
    return {"edge": edge, "kind": kind, "old": old, "new": new, "level": 0.9 + margin, "margin": margin,
            "delay": delay, "passed": margin >= 0}


def test_worst_in_both_orders():
    low, high = record(5, -0.2), record(7, 0.05)
    assert capture.worst([low, high])["edge"] == 5
    assert capture.worst([high, low])["edge"] == 5
    with pytest.raises(SizingError, match="no edge was judged"):
        capture.worst([])


def test_slowest_in_both_orders():
    fast, slow = record(5, 0.1, delay=1e-10), record(7, 0.1, delay=3e-10)
    assert capture.slowest([fast, slow], "falling", 1) == 3e-10
    assert capture.slowest([slow, fast], "falling", 1) == 3e-10


# ngspice's own reading

MEASURE_LOG = ("capture_edge        =  1.20250e-08\n"
               "capture_q           =  1.25000e-08\n"
               "capture_level       =  1.19000e+00\n")


def test_measures_read_and_agree():
    measures = capture.read_measures(MEASURE_LOG)
    assert measures == {"capture_edge": 1.2025e-08, "capture_q": 1.25e-08, "capture_level": 1.19}
    records = [record(capture.MEASURED_EDGE, 1.19 / VDD - 0.9, delay=0.475e-9)]
    assert capture.compare_measures(records, measures, VDD) == []


def test_factor_two_or_other_edge_disagrees():
    measures = capture.read_measures(MEASURE_LOG)
    doubled = [record(capture.MEASURED_EDGE, 1.19 / VDD - 0.9, delay=0.95e-9)]
    assert "CLK to Q at edge 5 is 950.0 ps in the bench and 475.0 ps" in capture.compare_measures(doubled, measures,
                                                                                                   VDD)[0]
    # The bench reading the edge before would give Q at the low rail.
    other = [record(capture.MEASURED_EDGE, 0.0 - 0.9, delay=0.475e-9)]
    assert "Q at the edge after edge 5" in capture.compare_measures(other, measures, VDD)[0]


@pytest.mark.parametrize("text, message", [
    (MEASURE_LOG.replace("capture_q           =  1.25000e-08\n", ""), "ngspice printed no capture_q"),
    (MEASURE_LOG.replace("1.25000e-08", "failed"), "unparsable capture_q 'failed'"),
])
def test_bad_measures_fail(text, message):
    with pytest.raises(SizingError, match=message):
        capture.read_measures(text)


def test_meas_lines_name_the_checked_edge():
    lines = capture.measure_lines(VDD)
    print("\n".join(lines))
    assert lines[0] == "meas tran capture_edge when v(clk)=0.6 fall=1 td=1.1e-08"
    assert lines[1] == "meas tran capture_q when v(q)=0.6 rise=1 td=1.15e-08"
    assert lines[2] == "meas tran capture_level find v(q) when v(clk)=0.6 rise=1 td=1.3e-08"


# Whole runs

def run_script(arguments, tmp_path, path=None):
    env = dict(os.environ)
    if path:
        env["PATH"] = path
    command = [sys.executable, str(SCRIPT), "--run-dir", str(tmp_path / "run")] + arguments
    print(" ".join(command))
    result = subprocess.run(command, cwd=REPO, capture_output=True, text=True, env=env)
    print(result.stdout)
    print(result.stderr)
    return result


def rows_and_misses(tmp_path):
    return ["--rows", str(write(tmp_path, "rows.toml", GOOD_ROW)),
            "--misses", str(write(tmp_path, "misses.txt", "# none\n"))]


def test_missing_netlist_fails(tmp_path):
    (tmp_path / "netlists").mkdir()
    result = run_script(rows_and_misses(tmp_path) + ["--netlists", str(tmp_path / "netlists")], tmp_path)
    assert result.returncode == 1
    assert "no extracted netlist" in result.stderr
    assert "make build/extracted/dalyx_detffp_1.spice" in result.stderr


def test_ngspice_error_fails(tmp_path):
    # The stub holds no subcircuit of the cell, so ngspice stops on the unknown subcircuit.
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "extracted_detff_unknown_cell.spice", tmp_path / "netlists" / "dalyx_detffp_1.spice")
    result = run_script(rows_and_misses(tmp_path) + ["--netlists", str(tmp_path / "netlists")], tmp_path)
    assert result.returncode == 1
    assert "ngspice exited with 1" in result.stderr


def test_garbled_output_fails(tmp_path):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    shutil.copy(CASES / "garbled_ngspice.sh", fake)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    (tmp_path / "netlists").mkdir()
    shutil.copy(CASES / "extracted_detff_stub.spice", tmp_path / "netlists" / "dalyx_detffp_1.spice")
    path = f"{fake.parent}{os.pathsep}{os.environ.get('PATH', '')}"
    result = run_script(rows_and_misses(tmp_path) + ["--netlists", str(tmp_path / "netlists")], tmp_path, path=path)
    assert result.returncode == 1
    assert "unparsed line 3 in the ngspice output" in result.stderr


def test_bad_jobs_fail(tmp_path):
    result = run_script(rows_and_misses(tmp_path) + ["--jobs", "9"], tmp_path)
    assert result.returncode == 1
    assert "--jobs 9 is outside 1 to 8" in result.stderr


# Judgement against the misses

def results(passed):
    return {"dalyx_detffp_1 ss 1.08 V -40 C": {"records": [record(5, 0.05 if passed else -0.3)], "failures": []}}


ROWS = [{"cell": "dalyx_detffp_1", "models": "ss", "vdd": 1.08, "temperature": -40.0}]
KEY = ("dalyx_detffp_1", "ss", "1.08", "-40")


def test_judge_rows():
    assert capture.judge_rows(ROWS, results(True), {}) == []
    assert capture.judge_rows(ROWS, results(False), {}) == ["dalyx_detffp_1 ss 1.08 V -40 C misses a capture"]
    assert capture.judge_rows(ROWS, results(False), {KEY: "listed"}) == []
    assert capture.judge_rows(ROWS, results(True), {KEY: "listed"}) == [
        "dalyx_detffp_1 ss 1.08 V -40 C passes now, take it off the list of misses"]
    other = ("dalyx_detffp_1", "tt", "1.08", "-40")
    assert capture.judge_rows(ROWS, results(True), {other: "listed"}) == [
        "the list of misses names dalyx_detffp_1 tt 1.08 -40, which is not a row"]
