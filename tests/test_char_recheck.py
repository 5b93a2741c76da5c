# Liberty re-simulation tests

import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

sys.path.insert(0, str(REPO))

from char import recheck, run, spice
from char.reader import index_points, parse
from char.spice import CharError

VDD = 1.2


def small_library():
    return parse((CASES / "recheck_small.lib").read_text())


def write_rows(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    return path


ARC_ROW = 'cell = "dalyx_detffp_1"\ncorner = "tt"\nclock_slew = 0.0431\nload = 0.006\n'
PULSE_ROW = 'cell = "dalyx_detffp_1"\ncorner = "tt"\nlevel = "high"\nclock_slew = 0.2\nwidths = [400, 420, 2]\n'


# Rows

def test_committed_rows_read():
    """The committed rows read, and the pulse row holds the widths 400 to 420 ps in 2 ps steps."""
    rows = recheck.read_rows(recheck.ROWS)
    print("\n".join(recheck.row_name(row) for row in rows))
    pulse = next(row for row in rows if row["kind"] == "pulse")
    assert len(pulse["widths"]) == 11
    assert pulse["widths"][0] == pytest.approx(400e-12) and pulse["widths"][-1] == pytest.approx(420e-12)


def test_rows_missing_file(tmp_path):
    with pytest.raises(CharError, match="missing rows file"):
        recheck.read_rows(tmp_path / "none.toml")


def test_rows_garbled(tmp_path):
    with pytest.raises(CharError, match="unreadable rows file"):
        recheck.read_rows(write_rows(tmp_path, "[[arc]\ncell = \n"))


def test_rows_empty(tmp_path):
    with pytest.raises(CharError, match="no \\[\\[arc\\]\\] or \\[\\[pulse\\]\\] row"):
        recheck.read_rows(write_rows(tmp_path, "# nothing\n"))


@pytest.mark.parametrize("text, message", [
    ("[[arc]]\n" + ARC_ROW.replace('load = 0.006\n', ''), "has no load"),
    ("[[arc]]\n" + ARC_ROW + "phase = 4\n", "unknown key phase"),
    ("[[arc]]\n" + ARC_ROW.replace("dalyx_detffp_1", "nokit_dff"), "does not know"),
    ("[[arc]]\n" + ARC_ROW.replace('"tt"', '"ff"'), "corner 'ff'"),
    ("[[arc]]\n" + ARC_ROW.replace("0.0431", '"fast"'), "clock_slew 'fast'"),
    ("[[arc]]\n" + ARC_ROW.replace("0.006", "true"), "load True"),
    ("[[pulse]]\n" + PULSE_ROW.replace('"high"', '"up"'), "level 'up'"),
    ("[[pulse]]\n" + PULSE_ROW.replace("dalyx_detffp_1", "dalyx_clkinv_1"), "no CLK pulse width"),
    ("[[pulse]]\n" + PULSE_ROW.replace("[400, 420, 2]", "[400, 420]"), "not \\[first, last, step\\]"),
    ("[[pulse]]\n" + PULSE_ROW.replace("[400, 420, 2]", "[400, 421, 2]"), "do not reach"),
    ("[[pulse]]\n" + PULSE_ROW.replace("[400, 420, 2]", "[400, 420, 0]"), "at most 100 steps"),
    ("[[pulse]]\n" + PULSE_ROW.replace("[400, 420, 2]", "[400, 603, 2]"), "at most 100 steps"),
    ("[[arc]]\n" + ARC_ROW + "[[arc]]\n" + ARC_ROW, "twice"),
    ("arc = 3\n", "not a list of tables"),
    ("arc = [1, 2]\n", "is not a table"),
    ("[[clock]]\n" + ARC_ROW, "unknown key clock"),
])
def test_rows_refused(tmp_path, text, message):
    """A row with a missing, unknown or out-of-range entry stops the bench with its reason."""
    with pytest.raises(CharError, match=message) as caught:
        recheck.read_rows(write_rows(tmp_path, text))
    print(caught.value)


def test_widths_at_the_step_limit(tmp_path):
    """100 steps are read, and 101 are refused."""
    row = recheck.read_rows(write_rows(tmp_path, "[[pulse]]\n" + PULSE_ROW.replace("[400, 420, 2]", "[400, 600, 2]")))
    assert len(row[0]["widths"]) == 101
    with pytest.raises(CharError, match="at most 100 steps"):
        recheck.read_rows(write_rows(tmp_path, "[[pulse]]\n" + PULSE_ROW.replace("[400, 420, 2]", "[400, 602, 2]")))


# Misses

def test_misses_read(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# misses\n\ndalyx_detffp_1 tt arc 0.04310 0.006 slew off by 6%\n"
                    "dalyx_detffp_1 tt pulse high 0.2 band at 410 ps\n")
    misses = recheck.read_misses(path)
    assert misses == {"dalyx_detffp_1 tt arc 0.0431 0.006": "slew off by 6%",
                      "dalyx_detffp_1 tt pulse high 0.2": "band at 410 ps"}


def test_committed_misses_read():
    recheck.read_misses(recheck.MISSES)


@pytest.mark.parametrize("line", ["dalyx_detffp_1 tt arc 0.0431 0.006",
                                  "dalyx_detffp_1 tt slew 0.0431 0.006 reason",
                                  "dalyx_detffp_1 tt arc fast 0.006 reason",
                                  "dalyx_detffp_1 tt pulse high slow reason"])
def test_misses_garbled(tmp_path, line):
    """A line without a reason, kind or number stops the bench."""
    path = tmp_path / "misses.txt"
    path.write_text(line + "\n")
    with pytest.raises(CharError, match="line 1"):
        recheck.read_misses(path)


def test_misses_missing_file(tmp_path):
    with pytest.raises(CharError, match="missing list of misses"):
        recheck.read_misses(tmp_path / "none.txt")


# Liberty

def test_arc_entries_of_a_det_cell():
    """Each CLK edge reads its own group, and each figure its own table, at the given index point."""
    entries = recheck.arc_entries(small_library(), "dalyx_detffp_1", 0.1, 0.006)
    print(entries)
    assert entries[("rise", "rise", "delay")] == pytest.approx(0.551e-9)
    assert entries[("rise", "fall", "slew")] == pytest.approx(0.581e-9)
    assert entries[("fall", "rise", "delay")] == pytest.approx(0.751e-9)
    assert entries[("fall", "fall", "slew")] == pytest.approx(0.781e-9)


def test_arc_entries_of_the_inverter():
    """A rising A reads the fall tables and a falling A the rise tables."""
    entries = recheck.arc_entries(small_library(), "dalyx_clkinv_1", 0.02, 0.001)
    assert set(entries) == {("fall", "rise", "delay"), ("fall", "rise", "slew"),
                            ("rise", "fall", "delay"), ("rise", "fall", "slew")}
    assert entries[("rise", "fall", "delay")] == pytest.approx(0.061e-9)
    assert entries[("fall", "rise", "slew")] == pytest.approx(0.051e-9)


def test_arc_entries_refuse_a_point_between_indices():
    with pytest.raises(CharError, match="0.05 is not in index_1"):
        recheck.arc_entries(small_library(), "dalyx_detffp_1", 0.05, 0.006)


def test_arc_entries_refuse_a_missing_cell():
    with pytest.raises(CharError, match="0 cells named dalyx_detff_1"):
        recheck.arc_entries(small_library(), "dalyx_detff_1", 0.1, 0.006)


def test_pulse_entry():
    assert recheck.pulse_entry(small_library(), "dalyx_detffp_1", "high", 0.2) == pytest.approx(359.4e-12)
    assert recheck.pulse_entry(small_library(), "dalyx_detffp_1", "low", 0.05) == pytest.approx(150e-12)


# Waveforms

def det_waves(edges, bits, delays, slews):
    """CLK ramps of 20 ps centred on edges, and Q ramps whose 50% point lies delays[index] after them.

    Each Q ramp is straight from rail to rail, so its 20% to 80% time is 0.6 of its full time.
    """
    time, clock, q = [0.0], [0.0], [bits[0] * VDD]
    points = []
    clock_level = 0.0
    for index, edge in enumerate(edges):
        points.append((edge - 10e-12, "clk", clock_level))
        clock_level = VDD - clock_level
        points.append((edge + 10e-12, "clk", clock_level))
        if index and bits[index] != bits[index - 1]:
            full = slews[index] / 0.6
            middle = edge + delays[index]
            points.append((middle - full / 2, "q", bits[index - 1] * VDD))
            points.append((middle + full / 2, "q", bits[index] * VDD))
    stop = edges[-1] + recheck.PHASE
    marks = sorted({when for when, _, _ in points} | {stop})
    for when in marks:
        time.append(when)
        clock.append(level_at(points, "clk", when, 0.0))
        q.append(level_at(points, "q", when, bits[0] * VDD))
    return {"time": time, "v(clk)": clock, "v(q)": q}


def level_at(points, node, when, start):
    """The piecewise-linear level of node at when."""
    own = [(t, v) for t, n, v in points if n == node]
    level = start
    for (t0, v0), (t1, v1) in zip([(0.0, start)] + own, own):
        if t0 <= when <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        if when > t1:
            level = v1
    return level


def test_judge_det_against_a_hand_delay():
    """A Q edge whose mid-point lies 150 ps after CLK and whose full ramp is 100 ps reads 150 ps and 60 ps."""
    bits = [0, 0, 1, 1, 0]
    edges = [recheck.FIRST_EDGE + index * recheck.PHASE for index in range(len(bits))]
    delays = [0, 0, 150e-12, 0, 250e-12]
    slews = [0, 0, 60e-12, 0, 90e-12]
    records = recheck.judge_det(det_waves(edges, bits, delays, slews), VDD, edges, bits, 2, "hand")
    print(records)
    assert [(record["edge"], record["input"], record["output"], record["after"]) for record in records] == [
        (2, "rise", "rise", "held"), (4, "rise", "fall", "held")]
    assert records[0]["delay"] == pytest.approx(150e-12, abs=0.01e-12)
    assert records[0]["slew"] == pytest.approx(60e-12, abs=0.01e-12)
    assert records[1]["delay"] == pytest.approx(250e-12, abs=0.01e-12)
    assert records[1]["slew"] == pytest.approx(90e-12, abs=0.01e-12)


def test_judge_det_names_the_history():
    """An edge right after one that moved Q is 'moved', and one after an edge that left Q is 'held'."""
    bits = [0, 0, 1, 0, 0, 1]
    edges = [recheck.FIRST_EDGE + index * recheck.PHASE for index in range(len(bits))]
    delays = [0, 0, 100e-12, 120e-12, 0, 140e-12]
    slews = [0, 0, 50e-12, 50e-12, 0, 50e-12]
    records = recheck.judge_det(det_waves(edges, bits, delays, slews), VDD, edges, bits, 2, "hand")
    assert [(record["edge"], record["input"], record["after"]) for record in records] == [
        (2, "rise", "held"), (3, "fall", "moved"), (5, "fall", "held")]


def test_judge_det_fails_when_q_stays():
    bits = [0, 0, 1]
    edges = [recheck.FIRST_EDGE + index * recheck.PHASE for index in range(len(bits))]
    waves = det_waves(edges, [0, 0, 0], [0, 0, 0], [0, 0, 0])
    with pytest.raises(CharError, match="Q does not take 1 at edge 2"):
        recheck.judge_det(waves, VDD, edges, bits, 2, "hand")


def test_judge_det_fails_when_q_is_late():
    """A Q edge later than half a phase belongs to no edge."""
    bits = [0, 0, 1]
    edges = [recheck.FIRST_EDGE + index * recheck.PHASE for index in range(len(bits))]
    waves = det_waves(edges, bits, [0, 0, recheck.PHASE * 0.6], [0, 0, 50e-12])
    with pytest.raises(CharError, match="within half a phase"):
        recheck.judge_det(waves, VDD, edges, bits, 2, "hand")


def test_bits_give_every_edge_both_histories():
    """The checked bits move Q both ways at each edge kind, after an edge that moved Q and one that left it."""
    seen = set()
    for index in range(len(recheck.WARMUP_BITS), len(recheck.BITS)):
        bits = recheck.BITS
        if bits[index] != bits[index - 1]:
            seen.add((index % 2, bits[index], bits[index - 1] != bits[index - 2]))
    assert seen == {(kind, new, moved) for kind in (0, 1) for new in (0, 1) for moved in (False, True)}


# Judgement

@pytest.mark.parametrize("measured, entry, passes", [
    (100e-12, 104.9e-12, True), (100e-12, 105.1e-12, False),
    (100e-12, 95.1e-12, True), (100e-12, 94.9e-12, False),
    (20e-12, 21.9e-12, True), (20e-12, 22.1e-12, False),
    (20e-12, 18.1e-12, True), (20e-12, 17.9e-12, False),
])
def test_excess_limits(measured, entry, passes):
    """An entry just inside 5% or 2 ps passes and one just outside fails, on either side."""
    assert (recheck.excess(measured, entry) <= 1) is passes


def record(edge, delay, slew, after="moved"):
    return {"edge": edge, "pins": ("CLK", "Q"), "input": "rise", "output": "fall", "after": after,
            "delay": delay, "slew": slew}


def test_compare_and_worst_in_both_orders():
    """worst() picks the comparison furthest out whichever comes first."""
    entries = {("rise", "fall", "delay"): 270e-12, ("rise", "fall", "slew"): 70e-12}
    slow = record(8, 272e-12, 70e-12, "held")
    fast = record(14, 114e-12, 70e-12, "moved")
    for records in ([slow, fast], [fast, slow]):
        furthest = recheck.worst(recheck.compare(records, entries))
        print(recheck.describe(furthest))
        assert furthest["edge"] == 14 and furthest["figure"] == "delay"


def test_arc_lines_fail_on_one_history():
    """A row fails when one history misses, though the other matches."""
    entries = {("rise", "fall", "delay"): 270e-12, ("rise", "fall", "slew"): 70e-12}
    passed, lines = recheck.arc_lines({"kind": "arc", "cell": "dalyx_detffp_1", "corner": "tt", "clock_slew": 0.0431,
                                       "load": 0.006},
                                      recheck.compare([record(8, 272e-12, 70e-12, "held"),
                                                       record(14, 114e-12, 70e-12)], entries))
    print("\n".join(lines))
    assert not passed
    assert "after an edge that moved Q, delay 114.0 ps against 270.0 ps" in lines[0]


def test_compare_refuses_a_missing_entry():
    with pytest.raises(CharError, match="no Liberty entry for rise fall delay"):
        recheck.compare([record(8, 272e-12, 70e-12)], {})


def test_compare_refuses_no_records():
    with pytest.raises(CharError, match="no output edge"):
        recheck.compare([], {})


PULSE = {"kind": "pulse", "cell": "dalyx_detffp_1", "corner": "tt", "level": "high", "clock_slew": 0.2}


def test_pulse_fails_at_the_liberty_width():
    """A width equal to the Liberty's value that fails fails the row, and one just below it does not."""
    works = [(358e-12, False), (359.4e-12, False), (362e-12, True)]
    passed, lines = recheck.pulse_lines(PULSE, 359.4e-12, works)
    print("\n".join(lines))
    assert not passed
    passed, _ = recheck.pulse_lines(PULSE, 359.4e-12, [(358e-12, False), (360e-12, True), (362e-12, True)])
    assert passed


def test_pulse_fails_in_a_band_above_the_liberty():
    works = [(400e-12, True), (410e-12, False), (414e-12, False), (418e-12, True)]
    passed, lines = recheck.pulse_lines(PULSE, 318.75e-12, works)
    print("\n".join(lines))
    assert not passed
    assert "fails at 410, 414 ps" in lines[-1]


def test_judge_rows_against_misses():
    rows = [{"kind": "arc", "cell": "dalyx_detffp_1", "corner": "tt", "clock_slew": 0.0431, "load": 0.006},
            {"kind": "arc", "cell": "dalyx_detffp_1", "corner": "ss", "clock_slew": 0.0431, "load": 0.006}]
    names = [recheck.row_name(row) for row in rows]
    assert recheck.judge_rows(rows, {names[0]: True, names[1]: False}, {names[1]: "known"}) == []
    failures = recheck.judge_rows(rows, {names[0]: False, names[1]: True}, {names[1]: "known", "other row": "x"})
    print(failures)
    assert failures == [f"{names[0]} misses the Liberty", f"{names[1]} passes now, take it off the list of misses",
                        "the list of misses names other row, which is not a row"]


# Runs

def test_main_missing_liberty(tmp_path, capsys):
    """A missing Liberty stops the bench with exit 1."""
    rows = write_rows(tmp_path, "[[arc]]\n" + ARC_ROW)
    misses = tmp_path / "misses.txt"
    misses.write_text("")
    code = recheck.main(["--rows", str(rows), "--misses", str(misses), "--liberty", str(tmp_path),
                         "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "missing Liberty" in capsys.readouterr().err


def test_main_missing_netlist(tmp_path, capsys):
    rows = write_rows(tmp_path, "[[arc]]\n" + ARC_ROW)
    misses = tmp_path / "misses.txt"
    misses.write_text("")
    shutil.copy(CASES / "recheck_small.lib", tmp_path / "dalyx_typ_1p20V_25C.lib")
    code = recheck.main(["--rows", str(rows), "--misses", str(misses), "--liberty", str(tmp_path),
                         "--netlists", str(tmp_path), "--work", str(tmp_path / "work"), "--jobs", "1"])
    assert code == 1
    assert "signoff extract" in capsys.readouterr().err


def test_main_refuses_jobs(tmp_path, capsys):
    assert recheck.main(["--jobs", "0"]) == 1
    assert "--jobs 0" in capsys.readouterr().err


def test_fine_context_caps_the_step(tmp_path, monkeypatch):
    """The bench's runs never step longer than FINE_STEP, whatever a measurement asks for."""
    asked = []
    monkeypatch.setattr(run.WorkerContext, "simulate",
                        lambda self, name, body, stop, vectors, max_step: asked.append(max_step))
    pool = run.Pool(1, tmp_path, 1)
    context = recheck.FineContext(pool, "dalyx_clkinv_1", {}, spice.corner("tt"), {}, Path("x"), None)
    context.simulate("a", [], 1e-9, [])
    context.simulate("b", [], 1e-9, [], 10e-12)
    context.simulate("c", [], 1e-9, [], 0.5e-12)
    assert asked == [recheck.FINE_STEP, recheck.FINE_STEP, 0.5e-12]


def test_pulse_entry_refuses_a_slew_between_indices():
    with pytest.raises(CharError, match="0.1 is not in index_1 \\(0.05, 0.2\\)"):
        recheck.pulse_entry(small_library(), "dalyx_detffp_1", "high", 0.1)


def test_index_points_garbled():
    """An index with a word in it stops the reader."""
    table = small_library().find("cell", "dalyx_detffp_1")[0].one("pin", "Q").find("timing")[0].one("cell_rise")
    table.complex["index_1"] = [["0.02, fast"]]
    with pytest.raises(CharError, match="index_1 that is no number"):
        index_points(table, "index_1")


def test_index_points_missing():
    table = small_library().find("cell", "dalyx_detffp_1")[0].one("pin", "Q").find("timing")[0].one("cell_rise")
    del table.complex["index_2"]
    with pytest.raises(CharError, match="has no index_2"):
        recheck.table_entry(table, 0.1, 0.006, "cell_rise")
