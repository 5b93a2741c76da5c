# Sizing tests of dalyx_detffc_1

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "sizing" / "size_detffc.py"

sys.path.insert(0, str(SCRIPT.parent))

import size_detffc
from char.run import Pool
from char.spice import CharError

VDD = 1.2
STEP = 5e-12
SLOW = size_detffc.SLOW_SLEW
FAST = size_detffc.CLOCK_SLEWS[0]
BITS = size_detffc.pattern_bits()


# Synthetic waveforms

def sample(points, times):
    """Values of a piecewise-linear waveform at the given times."""
    values, index = [], 0
    for when in times:
        while index + 1 < len(points) and points[index + 1][0] <= when:
            index += 1
        if index + 1 == len(points):
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        values.append(v0 if when <= t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0))
    return values


def pattern_waves(slew, delay=100e-12, wrong=None, glitch=None):
    """A cell that follows BITS, with Q stuck at the old value at edge wrong or a glitch at edge glitch."""
    stop = size_detffc.edge_time(len(BITS))
    times = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    ramp = slew / 0.6
    clock, q = [(0.0, 0.0)], [(0.0, BITS[0] * VDD)]
    for index, bit in enumerate(BITS):
        edge = size_detffc.edge_time(index)
        level = VDD if index % 2 == 0 else 0.0
        clock += [(edge - ramp / 2, VDD - level), (edge + ramp / 2, level)]
        new = BITS[index - 1] if index == wrong else bit
        q += [(edge + delay - 10e-12, q[-1][1]), (edge + delay + 10e-12, new * VDD)]
        if index == glitch:
            q += [(edge + 400e-12, new * VDD), (edge + 420e-12, (1 - new) * VDD),
                  (edge + 440e-12, new * VDD)]
    return {"time": times, "v(clk)": sample(clock, times), "v(q)": sample(q, times)}


def result_of(delay_ss, shortest=300e-12, errors=()):
    """A sweep result with one CLK to Q at ss on every arc."""
    result = {"sizing": {"pass": 0.5, "latch": (0.3, 0.3), "slave": (0.6, 0.9)}}
    for corner, delay in (("tt", 100e-12), ("ss", delay_ss)):
        arcs = {(edge, output): delay for edge in ("rise", "fall") for output in ("rise", "fall")}
        result[corner] = {
            "pattern": {slew: {"errors": list(errors), "checked": len(BITS), "delays": arcs}
                        for slew in size_detffc.CLOCK_SLEWS},
            "write": {(master, bit): shortest for master in size_detffc.MASTERS for bit in (1, 0)},
            "clock": (5e-15, 5e-15),
        }
    return result


# Pattern check

def test_pattern_covers_every_arc():
    counts = {}
    for index in range(len(size_detffc.WARMUP_BITS), len(BITS)):
        key = (index % 2, BITS[index - 1], BITS[index])
        counts[key] = counts.get(key, 0) + 1
    print("cases", sorted(counts.items()))
    assert all(counts.get((edge, old, new), 0) >= 2 for edge in (0, 1) for old in (0, 1) for new in (0, 1))


def test_right_pattern_passes_with_its_delays():
    for slew in (FAST, SLOW):
        figures = size_detffc.pattern_figures(pattern_waves(slew, delay=150e-12), VDD, slew, BITS)
        print(slew, figures["errors"], figures["delays"])
        assert figures["errors"] == []
        assert all(abs(value - 150e-12) < 2e-12 for value in figures["delays"].values())


def test_wrong_bit_fails():
    index = next(k for k in range(len(size_detffc.WARMUP_BITS), len(BITS)) if BITS[k] != BITS[k - 1])
    figures = size_detffc.pattern_figures(pattern_waves(FAST, wrong=index), VDD, FAST, BITS)
    print(figures["errors"])
    assert any(error.startswith(f"edge {index} ") for error in figures["errors"])


def test_glitch_on_q_fails():
    index = len(size_detffc.WARMUP_BITS) + 3
    figures = size_detffc.pattern_figures(pattern_waves(FAST, glitch=index), VDD, FAST, BITS)
    print(figures["errors"])
    count = 2 + (BITS[index] != BITS[index - 1])
    assert figures["errors"] == [f"edge {index} (CLK {'rise' if index % 2 == 0 else 'fall'}): "
                                 f"Q crossed mid-rail {count} times"]


# Master write check

def test_write_counts_only_the_new_value():
    stop = 10e-9
    times = [0.0, stop / 2, stop]
    for bit in (1, 0):
        new = {"time": times, "v(q)": [bit * VDD] * 3, "v(xcell.a1)": [bit * VDD] * 3,
               "v(xcell.a2)": [(1 - bit) * VDD] * 3}
        old = dict(new, **{"v(xcell.a2)": [bit * VDD] * 3})
        assert size_detffc.written(new, VDD, "upper", bit, stop)
        assert not size_detffc.written(old, VDD, "upper", bit, stop)


# Choice of the sizing

def test_pick_has_the_least_clock_to_q_in_both_orders():
    fast, slow = result_of(120e-12), result_of(180e-12)
    for results in ([fast, slow], [slow, fast]):
        pick = size_detffc.choose(results)
        print("pick", size_detffc.clock_to_q(pick, "ss"))
        assert pick is fast


def test_pick_takes_the_lighter_clock_within_the_near_range():
    """Within NEAR_PICK the lighter CLK pin wins, and just past it the faster sizing wins, in both orders."""
    fast = result_of(120e-12)
    fast["tt"]["clock"] = (6e-15, 6e-15)
    for gap, winner in ((size_detffc.NEAR_PICK - 0.5e-12, "light"), (size_detffc.NEAR_PICK + 0.5e-12, "fast")):
        light = result_of(120e-12 + gap)
        light["tt"]["clock"] = (5e-15, 5e-15)
        for results in ([fast, light], [light, fast]):
            pick = size_detffc.choose(results)
            print(f"gap {gap * 1e12:.1f} ps picks {'light' if pick is light else 'fast'}")
            assert pick is (light if winner == "light" else fast)


def test_faster_sizing_that_writes_too_slowly_is_not_picked():
    slow = result_of(180e-12)
    for shortest in (size_detffc.WRITE_LIMIT + 10e-12, None):
        fast = result_of(120e-12, shortest=shortest)
        for results in ([fast, slow], [slow, fast]):
            assert size_detffc.choose(results) is slow


def test_no_passing_sizing_gives_no_pick():
    results = [result_of(120e-12, errors=["edge 9: Q 0.600 V, D was 1"]), result_of(180e-12, shortest=None)]
    assert size_detffc.choose(results) is None


# Netlist

def test_sized_text_changes_only_widths():
    template = size_detffc.NETLIST.read_text()
    sizing = {"pass": 0.80, "latch": (0.42, 0.30), "slave": (0.90, 1.24)}
    devices = size_detffc.read_devices(size_detffc.sized_text(template, size_detffc.sizing_widths(sizing)), "sized")
    before = {d["name"]: d for d in size_detffc.read_devices(template, "template")}
    print(sorted(before))
    for device in devices:
        old = before[device["name"]]
        assert (device["drain"], device["gate"], device["source"], device["l"]) == \
               (old["drain"], old["gate"], old["source"], old["l"])
    widths = {d["name"]: d["w"] for d in devices}
    assert widths["XMB2"] == 0.80 and widths["XIA1P"] == 0.30 and widths["XSBPD"] == 1.24
    assert widths["XDBN"] == before["XDBN"]["w"]
    assert size_detffc.layout_problems(devices) == []


def test_missing_instance_fails():
    template = size_detffc.NETLIST.read_text().replace("XMB2 ", "XMBX ")
    with pytest.raises(CharError, match="XMB2"):
        size_detffc.sized_text(template, size_detffc.sizing_widths(size_detffc.sizings()[0]))


def test_finger_past_the_row_is_found():
    devices = [{"name": "XN", "type": "NMOS", "w": 0.97, "l": 0.13, "ng": 1},
               {"name": "XP", "type": "PMOS", "w": 1.24, "l": 0.13, "ng": 1},
               {"name": "XQ", "type": "PMOS", "w": 0.295, "l": 0.13, "ng": 1}]
    problems = size_detffc.layout_problems(devices)
    print(problems)
    assert len(problems) == 3 and problems[0].startswith("XN") and problems[1].startswith("XQ")


# ngspice failures

def fake_kit(tmp_path):
    (tmp_path / "spiceinit").write_text("")
    (tmp_path / "models.lib").write_text("")
    return {"spiceinit": tmp_path / "spiceinit", "models": tmp_path / "models.lib", "root": tmp_path}


def fake_ngspice(tmp_path, monkeypatch, output):
    """An ngspice that exits 0 and writes output, or nothing when output is None, as its data file."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    write = "" if output is None else f"printf '{output}' > \"${{2%.cir}}.txt\"\n"
    script.write_text("#!/bin/sh\n" + write + "exit 0\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


@pytest.mark.parametrize("output, message", [
    (None, "wrote no data"),
    ("time v(clk) v(q)\\n0 0 0\\n1e-9 0.5 garbage\\n", "unparsed line"),
    ("time v(clk)\\n" + "".join(f"{k}e-10 0\\n" for k in range(200)), "no v\\(q\\)"),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, output, message):
    fake_ngspice(tmp_path, monkeypatch, output)
    pool = Pool(1, tmp_path / "work", 1)
    corner = size_detffc.CORNERS[0]
    with pytest.raises(CharError, match=message):
        size_detffc.simulate(pool, fake_kit(tmp_path), corner, size_detffc.NETLIST, "case", [], 1e-9,
                             ["v(clk)", "v(q)"])


def test_missing_netlist_fails(tmp_path, capsys):
    code = size_detffc.main(["--jobs", "1", "--netlist", str(tmp_path / "none.spice")])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "missing netlist" in error


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    code = size_detffc.main(["--jobs", "1"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and "ngspice is not on PATH" in error


def test_notes_name_the_fastest_when_it_is_not_the_pick_in_both_orders():
    fast, light = result_of(120e-12), result_of(123e-12)
    fast["tt"]["clock"], light["tt"]["clock"] = (9e-15, 9e-15), (4e-15, 4e-15)
    for results in ([fast, light], [light, fast]):
        pick = size_detffc.choose(results)
        assert pick is light
        notes = size_detffc.pick_notes(results, pick)
        print(notes)
        assert notes[0].startswith(f"The fastest sizing, s{results.index(fast):02d}, is 3 ps faster")
