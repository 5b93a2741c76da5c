# Sizing sweep tests of dalyx_detffp_1

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "sizing" / "sweep_detffp.py"
REPORT = REPO / "doc" / "detffp_sweep.md"

sys.path.insert(0, str(SCRIPT.parent))

import size_detff
import sweep_detffp
from size_detff import SizingError

VDD = 1.2
PHASE = size_detff.PHASE
FIRST_EDGE = sweep_detffp.FIRST_EDGE
BITS = sweep_detffp.sequence_bits()
STEP = 5e-12
RAMP = 20e-12


# Synthetic waveforms

def interpolate(points, times):
    values = []
    index = 0
    for when in times:
        while index + 1 < len(points) and points[index + 1][0] <= when:
            index += 1
        if index + 1 == len(points) or when <= points[0][0]:
            values.append(points[index][1] if when > points[0][0] else points[0][1])
            continue
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        values.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
    return values


def steps(start, changes):
    """Points of a waveform that ramps to each (time, level) in turn."""
    points = [(0.0, start)]
    for when, level in changes:
        points.append((when, points[-1][1]))
        points.append((when + RAMP, level))
    return points


def synthetic(delays=None, q_levels=None, x_levels=None, glitch=None, bump=None):
    """Waveforms of a flip-flop that follows BITS, with chosen faults at chosen edges."""
    delays, q_levels, x_levels = delays or {}, q_levels or {}, x_levels or {}
    stop = FIRST_EDGE + len(BITS) * PHASE + sweep_detffp.TAIL
    times = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    edges = [FIRST_EDGE + k * PHASE for k in range(len(BITS))]
    clock = steps(0.0, [(edge - RAMP / 2, VDD if k % 2 == 0 else 0.0) for k, edge in enumerate(edges)])
    q_changes, x_changes = [], []
    for k, edge in enumerate(edges):
        when = edge + delays.get(k, 100e-12)
        q_changes.append((when, q_levels.get(k, BITS[k] * VDD)))
        x_changes.append((when, x_levels.get(k, (1 - BITS[k]) * VDD)))
        if glitch == k:
            q_changes.append((when + 300e-12, VDD / 2 + (0.2 if BITS[k] == 0 else -0.2)))
            q_changes.append((when + 500e-12, BITS[k] * VDD))
    lower = steps((1 - BITS[0]) * VDD, [(edges[k] - PHASE / 2, (1 - BITS[k]) * VDD)
                                        for k in range(len(BITS)) if k % 2 == 0])
    upper = steps((1 - BITS[1]) * VDD, [(edges[k] - PHASE / 2, (1 - BITS[k]) * VDD)
                                        for k in range(len(BITS)) if k % 2 == 1])
    if bump is not None:
        index, height = bump
        level = (1 - BITS[index]) * VDD
        upper.append((edges[index] + 200e-12, level))
        upper.append((edges[index] + 300e-12, level + height * VDD * (1 if level == 0 else -1)))
        upper.append((edges[index] + 400e-12, level))
        upper.sort()
    return {
        "time": times,
        "v(clk)": interpolate(clock, times),
        "v(q)": interpolate(steps(BITS[0] * VDD, q_changes), times),
        "v(xflop.x)": interpolate(steps((1 - BITS[0]) * VDD, x_changes), times),
        "v(xflop.n1)": interpolate(upper, times),
        "v(xflop.n3)": interpolate(lower, times),
    }


def figures_of(**faults):
    return sweep_detffp.edge_figures(synthetic(**faults), VDD, BITS, FIRST_EDGE)


def edges_where(rising, before, after):
    return [k for k in range(len(size_detff.WARMUP_BITS), len(BITS))
            if (k % 2 == 0) == rising and BITS[k - 1] == before and BITS[k] == after]


def result_of(tt, ss, mn3=0.30):
    sizing = {"mn3": mn3, "mp3": 1.0, "mp4": (0.30, 0.52), "i5": (0.74, 0.30)}
    return {"sizing": sizing, "tt": tt, "ss": ss}


def fake_figures(rising_delay=200e-12, falling_delay=200e-12, x_high=0.95, x_low=0.3, failed=(0, 0)):
    figures = {"errors": []}
    for kind, delay, count in (("rising", rising_delay, failed[0]), ("falling", falling_delay, failed[1])):
        figures[kind] = {"captured": count == 0, "failed": count, "delay": delay if count == 0 else None,
                         "x_high": x_high, "x_low": x_low, "x_peak": 1.3, "x_dip": -0.1, "disturb": 0.1}
        figures["errors"] += [f"edge ({kind}): failed"] * count
    return figures


# Bit sequence and netlist

def test_sequence_covers_every_capture():
    print("bits", BITS)
    for rising in (True, False):
        assert len(edges_where(rising, 0, 1)) >= 2
        assert len(edges_where(rising, 1, 0)) >= 2
        assert len(edges_where(rising, 0, 0)) >= 1
        assert len(edges_where(rising, 1, 1)) >= 1
    warmup = size_detff.WARMUP_BITS
    for value in (0, 1):
        assert any(warmup[k] == value and k % 2 == 0 for k in range(len(warmup)))
        assert any(warmup[k] == value and k % 2 == 1 for k in range(len(warmup)))


def test_netlist_has_the_topology(tmp_path):
    sizing = {"mn3": 1.5, "mp3": 8.0, "mp4": (0.15, 0.26), "i5": (0.42, 0.84)}
    path = tmp_path / "cell.spice"
    path.write_text(sweep_detffp.netlist_text(sizing))
    devices = {d["name"]: d for d in size_detff.read_devices(path)}
    print(sorted(devices))
    assert path.read_text().splitlines()[0] == sweep_detffp.TITLE
    assert len(devices) == 25
    assert (devices["XMN3"]["drain"], devices["XMN3"]["gate"], devices["XMN3"]["source"]) == ("X", "CLK", "N3")
    assert (devices["XMP3"]["drain"], devices["XMP3"]["gate"], devices["XMP3"]["source"]) == ("X", "CLK", "N1")
    assert (devices["XMP4"]["w"], devices["XMP4"]["l"]) == (0.15, 0.26)
    assert devices["XMP3"]["w"] == 8.0 and devices["XMN3"]["w"] == 1.5
    assert devices["XMN1"]["source"] == "DB" and devices["XMP1"]["source"] == "DB"
    stacks = [(devices[name]["drain"], devices[name]["gate"], devices[name]["source"])
              for name in ("XMN4", "XMN5", "XMP5", "XMP6")]
    assert stacks == [("X", "N4", "SL"), ("SL", "N2", "VSS"), ("X", "N4", "SH"), ("SH", "N2", "VDD")]


def test_sweep_has_every_sizing_on_the_grid():
    every = sweep_detffp.sizings()
    count = (len(sweep_detffp.MN3_WIDTHS) * len(sweep_detffp.MP3_WIDTHS) * len(sweep_detffp.MP4_SIZES)
             * len(sweep_detffp.I5_SIZES))
    assert len(every) == count == 36
    assert len({sweep_detffp.sizing_name(s) for s in every}) == count


def test_conditions_cross_every_model_supply_and_temperature():
    names = [condition["name"] for condition in sweep_detffp.CONDITIONS]
    print(names)
    assert len(names) == len(set(names)) == 27
    assert names[:2] == ["tt", "ss"]
    crossings = {(c["models"], c["vdd"], c["temp"]) for c in sweep_detffp.CONDITIONS}
    assert ("mos_ss", 1.08, -40) in crossings and ("mos_ff", 1.32, 125) in crossings
    assert ("mos_tt", 1.2, 25) in crossings and ("mos_ss", 1.08, 125) in crossings


def test_pick_needs_every_condition():
    cold = fake_figures(failed=(0, 1))
    failing = result_of(fake_figures(), fake_figures(100e-12, 100e-12), mn3=0.30)
    failing["ss_1.08V_-40C"] = cold
    passing = result_of(fake_figures(), fake_figures(400e-12, 400e-12), mn3=0.60)
    passing["ss_1.08V_-40C"] = fake_figures()
    for results in ([failing, passing], [passing, failing]):
        choice = sweep_detffp.choose(results)
        assert choice["pick"] is passing
        assert len(choice["candidates"]) == 1


def test_off_grid_width_fails():
    sizing = {"mn3": 0.305, "mp3": 1.0, "mp4": (0.15, 0.13), "i5": (0.74, 0.30)}
    with pytest.raises(SizingError, match="off the 10 nm grid"):
        sweep_detffp.netlist_text(sizing)


# Capture

def test_clean_waveforms_capture():
    figures = figures_of()
    print(figures["errors"])
    for kind in sweep_detffp.EDGE_KINDS:
        assert figures[kind]["captured"]
        assert figures[kind]["delay"] == pytest.approx(110e-12, abs=5e-12)
        assert figures[kind]["x_high"] == pytest.approx(1.0)
        assert figures[kind]["x_low"] == pytest.approx(0.0)
        assert figures[kind]["disturb"] == pytest.approx(0.0)


def test_q_just_inside_the_rail_captures():
    high = edges_where(False, 0, 1)[0]
    low = edges_where(True, 1, 0)[0]
    figures = figures_of(q_levels={high: VDD * (1 - 0.099), low: VDD * 0.099})
    assert figures["rising"]["captured"] and figures["falling"]["captured"]


def test_q_just_past_the_rail_fails_high():
    high = edges_where(False, 0, 1)[0]
    figures = figures_of(q_levels={high: VDD * (1 - 0.101)})
    print(figures["errors"])
    assert not figures["falling"]["captured"]
    assert figures["falling"]["delay"] is None
    assert figures["rising"]["captured"]


def test_q_just_past_the_rail_fails_low():
    low = edges_where(True, 1, 0)[0]
    figures = figures_of(q_levels={low: VDD * 0.101})
    print(figures["errors"])
    assert not figures["rising"]["captured"]
    assert figures["falling"]["captured"]


def test_glitch_on_an_unchanged_edge_fails():
    hold = edges_where(True, 1, 1)[0]
    figures = figures_of(glitch=hold)
    print(figures["errors"])
    assert not figures["rising"]["captured"]
    assert any("crossed mid-rail 2 times" in error for error in figures["errors"])


def test_failed_edge_is_not_counted_again():
    missed = edges_where(False, 0, 1)[0]
    figures = figures_of(q_levels={missed: 0.0})
    print(figures["errors"])
    assert not figures["falling"]["captured"]
    assert figures["rising"]["captured"]


def test_edge_kind_needs_a_judged_rise():
    stuck = {k: VDD for k in edges_where(True, 1, 0)}
    figures = figures_of(q_levels=stuck)
    print(figures["errors"])
    assert not figures["rising"]["captured"]
    assert not figures["falling"]["captured"]
    assert figures["falling"]["failed"] == 0
    assert "falling edges: no Q rise was judged" in figures["errors"]


def test_late_q_fails():
    change = edges_where(True, 0, 1)[0]
    figures = figures_of(delays={change: 1.95e-9})
    print(figures["errors"])
    assert not figures["rising"]["captured"]


def test_worst_delay_in_both_orders():
    first, second = edges_where(True, 1, 0)[0], edges_where(True, 0, 1)[0]
    for delays in ({first: 100e-12, second: 250e-12}, {first: 250e-12, second: 100e-12}):
        figures = figures_of(delays=delays)
        assert figures["rising"]["delay"] == pytest.approx(260e-12, abs=5e-12)
        assert figures["falling"]["delay"] == pytest.approx(110e-12, abs=5e-12)


def test_least_x_high_and_largest_x_low_in_both_orders():
    high_first, high_second = [k for k in edges_where(True, 1, 0)][:2]
    low_first, low_second = [k for k in edges_where(False, 0, 1)][:2]
    for a, b in ((0.95, 0.92), (0.92, 0.95)):
        figures = figures_of(x_levels={high_first: a * VDD, high_second: b * VDD,
                                       low_first: (1.22 - a) * VDD, low_second: (1.22 - b) * VDD})
        assert figures["rising"]["x_high"] == pytest.approx(0.92)
        assert figures["falling"]["x_low"] == pytest.approx(0.30)


def test_x_swing_is_measured():
    index = edges_where(True, 1, 1)[0]
    figures = figures_of(x_levels={index: -0.25})
    assert figures["rising"]["x_dip"] == pytest.approx(-0.25)
    assert figures["rising"]["x_peak"] == pytest.approx(VDD)


def test_read_disturb_is_measured():
    index = edges_where(False, 0, 1)[0]
    figures = figures_of(bump=(index, 0.3))
    assert figures["falling"]["disturb"] == pytest.approx(0.3, abs=0.01)
    assert figures["rising"]["disturb"] == pytest.approx(0.0)


def test_keeper_high_at_the_limit():
    index = edges_where(True, 1, 0)[0]
    above = figures_of(x_levels={index: 0.901 * VDD})
    below = figures_of(x_levels={index: 0.899 * VDD})
    assert sweep_detffp.keeper_high_met(result_of(above, above))
    assert not sweep_detffp.keeper_high_met(result_of(above, below))
    assert not sweep_detffp.keeper_high_met(result_of(below, above))


def test_missing_vector_fails():
    waves = synthetic()
    del waves["v(xflop.x)"]
    with pytest.raises(SizingError, match="no v\\(xflop.x\\)"):
        sweep_detffp.edge_figures(waves, VDD, BITS, FIRST_EDGE)


def test_missing_clock_edge_fails():
    waves = synthetic()
    waves["v(clk)"] = [0.0] * len(waves["time"])
    with pytest.raises(SizingError, match="clock edge"):
        sweep_detffp.edge_figures(waves, VDD, BITS, FIRST_EDGE)


# Margin and pick

def test_margin_takes_the_worse_edge_in_both_orders():
    for rising, falling in ((300e-12, 200e-12), (200e-12, 300e-12)):
        assert sweep_detffp.margin(fake_figures(rising, falling)) == pytest.approx(1.6e-9)


def test_margin_needs_both_captures():
    assert sweep_detffp.margin(fake_figures(failed=(0, 1))) is None
    assert sweep_detffp.margin(fake_figures(failed=(1, 0))) is None


def test_pick_takes_the_largest_margin_in_both_orders():
    # Both have 1.30 um of MN3 and MP3 on CLK, so the margin decides.
    slow = result_of(fake_figures(), fake_figures(400e-12, 300e-12), mn3=0.30)
    fast = result_of(fake_figures(), fake_figures(250e-12, 300e-12), mn3=0.60)
    fast["sizing"]["mp3"] = 0.70
    for results in ([slow, fast], [fast, slow]):
        choice = sweep_detffp.choose(results)
        assert choice["pick"] is fast
        assert len(choice["candidates"]) == 2


def test_pick_takes_the_least_clock_width_before_margin_in_both_orders():
    narrow = result_of(fake_figures(), fake_figures(400e-12, 300e-12), mn3=0.30)
    wide = result_of(fake_figures(), fake_figures(250e-12, 300e-12), mn3=0.40)
    for results in ([narrow, wide], [wide, narrow]):
        assert sweep_detffp.choose(results)["pick"] is narrow


def test_pick_prefers_keeper_high_over_margin():
    weak = result_of(fake_figures(x_high=0.85), fake_figures(100e-12, 100e-12), mn3=0.30)
    kept = result_of(fake_figures(), fake_figures(400e-12, 400e-12), mn3=0.60)
    for results in ([weak, kept], [kept, weak]):
        assert sweep_detffp.choose(results)["pick"] is kept


def test_pick_skips_a_sizing_that_the_program_can_not_draw():
    narrow = result_of(fake_figures(), fake_figures(100e-12, 100e-12), mn3=0.30)
    narrow["sizing"]["mp4"] = (0.15, 0.26)
    wide = result_of(fake_figures(), fake_figures(400e-12, 400e-12), mn3=0.60)
    for results in ([narrow, wide], [wide, narrow]):
        choice = sweep_detffp.choose(results)
        assert choice["pick"] is wide
        assert len(choice["candidates"]) == 1


def test_fingers_follow_the_program_fold():
    assert sweep_detffp.finger_count(8.00, 1.24) == 8
    assert sweep_detffp.finger_count(10.00, 1.24) == 10
    assert sweep_detffp.finger_count(2.00, 0.96) == 4
    assert sweep_detffp.finger_count(0.74, 0.96) == 1


def test_pick_skips_an_mp3_of_more_than_eight_fingers():
    folded = result_of(fake_figures(), fake_figures(100e-12, 100e-12), mn3=0.30)
    folded["sizing"]["mp3"] = 10.00
    kept = result_of(fake_figures(), fake_figures(400e-12, 400e-12), mn3=0.60)
    kept["sizing"]["mp3"] = 8.00
    for results in ([folded, kept], [kept, folded]):
        assert sweep_detffp.choose(results)["pick"] is kept


def test_pick_needs_both_corners():
    tt_only = result_of(fake_figures(), fake_figures(failed=(0, 2)), mn3=0.30)
    ss_only = result_of(fake_figures(failed=(1, 0)), fake_figures(), mn3=0.60)
    for results in ([tt_only, ss_only], [ss_only, tt_only]):
        choice = sweep_detffp.choose(results)
        assert choice["pick"] is None
        assert choice["closest"] is ss_only


def test_closest_fails_the_fewest_edges():
    worse = result_of(fake_figures(), fake_figures(failed=(0, 2)), mn3=0.30)
    closer = result_of(fake_figures(), fake_figures(failed=(0, 1)), mn3=0.60)
    for results in ([worse, closer], [closer, worse]):
        assert sweep_detffp.choose(results)["closest"] is closer


# Report

def test_report_names_the_pick(monkeypatch, run_name):
    root = REPO / "build" / "sizing" / run_name
    kept = result_of(fake_figures(), fake_figures(400e-12, 350e-12), mn3=2.00)
    other = result_of(fake_figures(), fake_figures(failed=(0, 1)), mn3=0.30)
    folder = root / f"{sweep_detffp.sizing_name(kept['sizing'])}_tt"
    folder.mkdir(parents=True)
    (folder / f"{sweep_detffp.CELL}.spice").write_text(sweep_detffp.netlist_text(kept["sizing"]))
    report = root / "report.md"
    monkeypatch.setattr(sweep_detffp, "REPORT", report)
    choice = sweep_detffp.choose([kept, other])
    sweep_detffp.write_report(root, "command", [kept, other], choice, {"tt": (1e-14, 1e-14), "ss": (1e-14, 1e-14)},
                              1.0, 1)
    text = report.read_text()
    assert "2 of 2 sizings capture on both edges at tt, and 1 at ss." in text
    assert "The pick is MN3 2.00, MP3 1.00" in text
    assert "Its margin at ss is 1500 ps." in text
    assert "MN3 of the pick is the largest swept" in text
    assert "At tt X of the pick reaches 1.30 V and -0.10 V" in text
    assert "cells/dalyx_detffp_1.spice" in text


def test_report_says_no_go(monkeypatch, run_name):
    root = REPO / "build" / "sizing" / run_name
    root.mkdir(parents=True)
    near = result_of(fake_figures(), fake_figures(failed=(0, 1)), mn3=0.60)
    far = result_of(fake_figures(failed=(1, 1)), fake_figures(failed=(2, 2)), mn3=0.30)
    report = root / "report.md"
    monkeypatch.setattr(sweep_detffp, "REPORT", report)
    sweep_detffp.write_report(root, "command", [far, near], sweep_detffp.choose([far, near]), {}, 1.0, 1)
    text = report.read_text()
    assert "No sizing captures on both clock edges at every condition." in text
    assert "The closest is MN3 0.60" in text
    assert "- edge (falling): failed" in text


# Script failures

def report_state():
    return REPORT.stat().st_mtime_ns if REPORT.exists() else None


@pytest.fixture
def run_name(request):
    """A run folder under build/sizing that is removed after the test."""
    name = f"pytest_{request.node.name}_{os.getpid()}"
    yield name
    shutil.rmtree(REPO / "build" / "sizing" / name, ignore_errors=True)


FAKE_NGSPICE = """#!{python}
# Stand-in for ngspice
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
data = re.search(r"^wrdata (\\S+) (.*)$", deck, re.M)
stop = float(re.search(r"^tran \\S+ (\\S+)", deck, re.M).group(1))
mode = "{mode}"
if mode == "fail":
    print("Error: simulation interrupted")
    sys.exit(1)
names = ["time"] + [name for name in data.group(2).split() if name != "v(xflop.x)"]
lines = [" ".join(names)]
for k in range(20):
    lines.append(" ".join(["{{:.6g}}".format(stop * k / 19)] + ["0"] * (len(names) - 1)))
if mode == "garbled":
    lines[3] = "1e-10 nan? garbage"
Path(data.group(1)).write_text("\\n".join(lines) + "\\n")
"""


def fake_ngspice(tmp_path, mode):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode))
    program.chmod(0o755)
    return str(folder)


def run_script(arguments, path):
    environment = dict(os.environ, PATH=path)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = [sys.executable, str(SCRIPT), *arguments]
    print("running", " ".join(command), "with PATH", path)
    before = report_state()
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=REPO, timeout=120)
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    assert report_state() == before, "a failed run must not write the report"
    return result


def test_missing_ngspice_fails(tmp_path, run_name):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(["--run", run_name, "--jobs", "1"], str(empty))
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr


def test_failed_run_fails(tmp_path, run_name):
    result = run_script(["--run", run_name, "--jobs", "2"], fake_ngspice(tmp_path, "fail"))
    assert result.returncode == 1
    assert "ngspice exited with 1" in result.stderr


def test_garbled_output_fails(tmp_path, run_name):
    result = run_script(["--run", run_name, "--jobs", "1"], fake_ngspice(tmp_path, "garbled"))
    assert result.returncode == 1
    assert "unparsed line 4" in result.stderr


def test_missing_output_vector_fails(tmp_path, run_name):
    result = run_script(["--run", run_name, "--jobs", "1"], fake_ngspice(tmp_path, "missing"))
    assert result.returncode == 1
    assert "no v(xflop.x) in" in result.stderr


def test_too_many_jobs_fail(tmp_path, run_name):
    result = run_script(["--run", run_name, "--jobs", "9"], fake_ngspice(tmp_path, "fail"))
    assert result.returncode == 1
    assert "--jobs 9 is outside 1 to 8" in result.stderr
