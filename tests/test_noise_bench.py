# Noise bench measurement and input tests

import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
NOISE = REPO / "benches" / "noise"

sys.path.insert(0, str(REPO))
sys.path.insert(0, str(NOISE))

import bench
import pattern
from bench import NoiseError
from char import spice
from test_char_inputs import install_fake_ngspice

VDD = 1.2
STEP = 1e-12


# Hand calculations on currents from ngspice

def current_deck(cell_current, clock_current, stop, data_file, step):
    """Ideal supplies that feed two known currents."""
    return "\n".join([
        "* noise bench hand calculation: known currents",
        f"VCELL vcell 0 {VDD}",
        f"VCLOCK vclock 0 {VDD}",
        f"ICELL vcell 0 {spice.pwl(cell_current)}",
        f"ICLOCK vclock 0 {spice.pwl(clock_current)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {spice.deck_stop(stop):.10g} 0 {step:.6g}",
        f"wrdata {data_file} i(vcell) i(vclock)",
        ".endc",
        ".end",
        "",
    ])


def run_currents(tmp_path, name, cell_current, clock_current, stop):
    kit = spice.kit_paths()
    print(f"running {name} in {tmp_path}")
    return bench.simulate(tmp_path, name, lambda data, step: current_deck(cell_current, clock_current, stop, data,
                                                                          step), stop, kit)


# A triangle of 300 uA on the cell supply beside 50 uA on the clock supply, over a 2 ns window of two bits
TRIANGLE_PEAK = 300e-6
CLOCK_CURRENT = 50e-6
WINDOW = (0.5e-9, 2.5e-9)
BITS = 2


def triangle_figures(rise, fall):
    """Peak, slope, RMS and energy per bit from their closed forms."""
    width = rise + fall
    length = WINDOW[1] - WINDOW[0]
    charge = TRIANGLE_PEAK * width / 2
    square = TRIANGLE_PEAK ** 2 * width / 3 + 2 * CLOCK_CURRENT * charge + CLOCK_CURRENT ** 2 * length
    return {
        "peak_ua": (TRIANGLE_PEAK + CLOCK_CURRENT) * 1e6,
        "slope_ma_per_ns": TRIANGLE_PEAK / min(rise, fall) * 1e-6,
        "rms_ua": math.sqrt(square / length) * 1e6,
        "energy_fj": VDD * (charge + CLOCK_CURRENT * length) / BITS * 1e15,
    }


@pytest.mark.parametrize("rise, fall", [(30e-12, 100e-12), (100e-12, 30e-12)], ids=["steep_rise", "steep_fall"])
def test_current_figures_by_hand(tmp_path, rise, fall):
    """Peak, slope, RMS and energy of a known current within 1% of a hand calculation.

    The steeper edge gives the slope whichever way it points, the clock supply's current counts, and a
    current drawn from a supply is positive.
    """
    start = 1e-9
    cell = [(0, 0), (start, 0), (start + rise, TRIANGLE_PEAK), (start + rise + fall, 0), (3e-9, 0)]
    clock = [(0, CLOCK_CURRENT), (3e-9, CLOCK_CURRENT)]
    waves = run_currents(tmp_path, "triangle", cell, clock, 3e-9)
    figures, _ = bench.window_figures(waves, WINDOW[0], WINDOW[1], VDD, BITS)
    expected = triangle_figures(rise, fall)
    for name, value in expected.items():
        print(f"{name}: measured {figures[name]:.5g}, closed form {value:.5g}")
        assert figures[name] == pytest.approx(value, rel=0.01)


def capacitor_deck(data_file, step, stop=3e-9):
    """Each supply charges a capacitor from 0 V through a switch that closes inside the window."""
    return "\n".join([
        "* noise bench hand calculation: energy of two capacitors",
        f"VCELL vcell 0 {VDD}",
        f"VCLOCK vclock 0 {VDD}",
        "VSHUT1 shut1 0 PWL(0 0 1n 0 1.01n 1)",
        "VSHUT2 shut2 0 PWL(0 0 1.5n 0 1.51n 1)",
        "S1 vcell c1 shut1 0 switch",
        "S2 vclock c2 shut2 0 switch",
        "C1 c1 0 100f",
        "C2 c2 0 50f",
        ".model switch sw vt=0.5 vh=0.1 ron=100 roff=1e13",
        ".ic v(c1)=0 v(c2)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {spice.deck_stop(stop):.10g} 0 {step:.6g}",
        f"wrdata {data_file} i(vcell) i(vclock) v(c1) v(c2)",
        ".endc",
        ".end",
        "",
    ])


def test_energy_of_capacitors(tmp_path):
    """Charging 100 fF and 50 fF to VDD draws C V squared, 216 fJ, from the two supplies."""
    kit = spice.kit_paths()
    print(f"running the capacitor deck in {tmp_path}")
    waves = bench.simulate(tmp_path, "capacitors", capacitor_deck, 3e-9, kit)
    print(f"C1 reaches {waves['v(c1)'][-1]:.4g} V and C2 {waves['v(c2)'][-1]:.4g} V")
    assert waves["v(c1)"][0] == pytest.approx(0, abs=1e-3)
    figures, _ = bench.window_figures(waves, 0.5e-9, 2.5e-9, VDD, 1)
    expected = 150e-15 * VDD ** 2 * 1e15
    print(f"energy: measured {figures['energy_fj']:.4g} fJ, C V squared {expected:.4g} fJ")
    assert figures["energy_fj"] == pytest.approx(expected, rel=0.01)


# Measurements on synthetic grids

def test_current_figures_window_too_short():
    """A window shorter than the slope span fails."""
    with pytest.raises(NoiseError, match="shorter than the slope span"):
        bench.current_figures([0.0] * 5, STEP, VDD, 1)


def test_resample_outside_run():
    """A window that leaves the run fails."""
    with pytest.raises(NoiseError, match="outside the run"):
        bench.resample([0, 1e-9], [0, 1], 0.5e-9, 1.5e-9)


def test_resample_straight_lines():
    grid = bench.resample([0, 10e-12, 20e-12], [0, 10, 0], 0, 20e-12, 5e-12)
    print(grid)
    assert grid == pytest.approx([0, 5, 10, 5, 0])


def test_drawn_current_sign():
    """A supply that feeds the circuit reports a negative branch current, which counts as drawn."""
    assert bench.drawn_current({"i(vcell)": [-1e-6, 2e-6]}, "vcell") == [1e-6, -2e-6]


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_larger_in_both_orders(first, second):
    taken = bench.larger({"peak_ua": first, "rms_ua": second}, {"peak_ua": second, "rms_ua": first})
    assert taken == {"peak_ua": 2.0, "rms_ua": 2.0}


def test_larger_needs_same_figures():
    with pytest.raises(NoiseError, match="different figures"):
        bench.larger({"peak_ua": 1.0}, {"rms_ua": 1.0})


# Patterns and schedules

def test_committed_pattern_is_generated():
    """pattern_a05.txt is what pattern.py writes, with 16 transitions in 32 bits."""
    start, bits = pattern.pattern()
    assert (NOISE / "pattern_a05.txt").read_text() == pattern.text(start, bits)
    assert len(bits) == 32
    assert pattern.cyclic_transitions(bits) == 16
    assert bench.read_pattern() == bits


def test_register_is_maximal_length():
    """The register returns to its seed after 65535 steps and not before."""
    state, steps = pattern.step(pattern.SEED), 1
    while state != pattern.SEED and steps <= 65535:
        state, steps = pattern.step(state), steps + 1
    assert steps == 65535


@pytest.mark.parametrize("text, message", [
    (None, "missing pattern file"),
    ("# only a comment\n", "0 pattern lines"),
    ("0101\n", "expected 32 bits"),
    ("0101000100111000101110110000100x\n", "expected 32 bits"),
    ("01010001001110001011101100001000\n01010001001110001011101100001000\n", "2 pattern lines"),
])
def test_bad_pattern_file(tmp_path, text, message):
    path = tmp_path / "pattern.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(NoiseError, match=message) as caught:
        bench.read_pattern(path)
    print(caught.value)


@pytest.mark.parametrize("name, activity", [("a0_zeros", 0), ("a0_ones", 0), ("a05", 0.5), ("a1_from_0", 1),
                                            ("a1_from_1", 1)])
def test_pattern_activity(name, activity):
    """Each pattern has its activity, counting the change from the warm-up's last bit."""
    bits = bench.pattern_bits(name, bench.read_pattern())
    values = bench.warmup_bits(bits[-1]) + bits
    changes = sum(1 for index in range(8, len(values)) if values[index] != values[index - 1])
    assert changes / len(bits) == activity


def test_warmup_takes_both_values_through_both_phases():
    for last in (0, 1):
        bits = bench.warmup_bits(last)
        assert bits[-1] == last
        seen = {(index % 2, bit) for index, bit in enumerate(bits)}
        assert seen == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_unknown_pattern():
    with pytest.raises(NoiseError, match="unknown pattern"):
        bench.pattern_bits("a2", bench.read_pattern())


@pytest.mark.parametrize("single", [False, True])
def test_schedule_tests_every_kind_at_every_offset(single):
    """Each offset tests each clock edge and data direction once, and every test moves Q."""
    values, leads, tests = bench.tdq_schedule(single)
    kinds = {(offset, edge, direction) for _, offset, edge, direction in tests}
    edges = ["rise"] if single else ["rise", "fall"]
    assert kinds == {(offset, edge, direction) for offset in bench.OFFSETS for edge in edges for direction in (1, -1)}
    assert len(tests) == len(kinds)
    for index, offset, edge, direction in tests:
        assert values[index] - values[index - 1] == direction
        assert leads[index] == offset
        assert edge == ("rise" if single or index % 2 == 0 else "fall")

        # Hold the new value at the next edge, so that a late capture ends there
        assert values[index + 1] == values[index] and leads[index + 1] is None


def test_data_changes_away_from_every_clock_edge():
    """No D change and no window bound of activity 0.5 lies within 150 ps of a clock edge of either cell."""
    timing = bench.Timing()
    bits = bench.pattern_bits("a05", bench.read_pattern())
    values = bench.warmup_bits(bits[-1]) + bits
    data = bench.data_points(timing, VDD, values, [timing.data_lead] * len(values))
    changes = [(early + late) / 2 for (early, _), (late, _) in zip(data[1::2], data[2::2])]
    start = timing.edge(8) - timing.data_lead - timing.window_lead
    bounds = [start, start + len(bits) * timing.bit]
    for single in (False, True):
        clock = bench.clock_points(timing, VDD, len(values), single)
        edges = [(early + late) / 2 for (early, _), (late, _) in zip(clock[1::2], clock[2::2])]
        nearest = min(abs(moment - edge) for moment in changes + bounds for edge in edges)
        print(f"single edge {single}: nearest {nearest * 1e12:.0f} ps")
        assert nearest >= 150e-12


def test_data_edge_overlap():
    """A D edge that starts before the one before has ended fails."""
    timing = bench.Timing()
    with pytest.raises(NoiseError, match="comes before the previous one ends"):
        bench.data_points(timing, VDD, [0, 1, 0], [0, 0, 1.99e-9])


def test_rate_limits():
    with pytest.raises(NoiseError, match="outside 50 to 4000 Mb/s"):
        bench.Timing(5e9)


# Least delays

def row(offset, delay, status=None, edge="rise", direction=1):
    status = status or ("failed" if delay is None else "measured")
    return {"bit": 0, "offset": offset, "edge": edge, "direction": direction, "delay": delay, "status": status}


@pytest.mark.parametrize("order", [1, -1])
def test_least_delay_in_both_orders(order):
    rows = [row(0.1e-9, None), row(0.2e-9, 400e-12), row(0.3e-9, 380e-12), row(0.4e-9, 450e-12)][::order]
    least = bench.least_delays(rows)
    print(least)
    assert least == {"rise up": {"delay": 380e-12, "offset": 0.3e-9}}


def test_least_delay_at_smallest_offset_fails():
    rows = [row(0.1e-9, 380e-12), row(0.2e-9, 400e-12), row(0.3e-9, 450e-12)]
    with pytest.raises(NoiseError, match="end of the offsets"):
        bench.least_delays(rows)


def test_least_delay_at_largest_offset_fails():
    rows = [row(0.1e-9, None), row(0.2e-9, 400e-12), row(0.3e-9, 390e-12)]
    with pytest.raises(NoiseError, match="end of the offsets"):
        bench.least_delays(rows)


def test_least_delay_names_the_cell():
    rows = [row(0.1e-9, 380e-12), row(0.2e-9, 400e-12), row(0.3e-9, 450e-12)]
    with pytest.raises(NoiseError, match="^dalyx_detff_1: the least delay"):
        bench.least_delays(rows, "dalyx_detff_1")


def test_no_measured_delay_fails():
    with pytest.raises(NoiseError, match="never follows D"):
        bench.least_delays([row(0.1e-9, None), row(0.2e-9, None)])


def test_tdq_is_the_worst_kind():
    rows = [row(offset, delay) for offset, delay in [(0.1e-9, None), (0.2e-9, 400e-12), (0.3e-9, 450e-12)]]
    rows += [row(offset, delay, edge="fall", direction=-1)
             for offset, delay in [(0.1e-9, None), (0.2e-9, 430e-12), (0.3e-9, 470e-12)]]
    run = bench.with_least({"tests": rows})
    assert run["tdq_ps"] == pytest.approx(430)


# Figures, ratios and names

def figures_of(scale):
    values = {f"{name}_{activity}": scale * (index + 1)
              for index, name in enumerate(bench.FIGURES) for activity in bench.ACTIVITIES}
    values["tdq_ps"] = 400 * scale
    return values


def test_ratios_over_reference():
    """Each ratio is the DET cell's figure over the reference's, not the other way round."""
    ratios = bench.ratios(figures_of(0.5), figures_of(1.0))
    print(ratios)
    assert all(value == pytest.approx(0.5) for value in ratios.values())
    assert "peak_ratio_a05" in ratios and "tdq_ratio" in ratios
    assert bench.ratios(figures_of(1.0), figures_of(0.5))["energy_ratio_a1"] == pytest.approx(2.0)


def test_ratio_of_zero_reference_fails():
    reference = figures_of(1.0)
    reference["rms_ua_a1"] = 0.0
    with pytest.raises(NoiseError, match="not positive"):
        bench.ratios(figures_of(1.0), reference)


def test_printed_names_hold_every_locked_noise_figure():
    """Each noise figure that the locked limits name is printed, with only the runs of --locked."""
    table = {cell: {"figures": figures_of(1.0)} for cell in bench.CELLS}
    for cell, patterns in bench.LOCKED_PATTERNS.items():
        table[cell]["figures"] = {key: value for key, value in table[cell]["figures"].items()
                                  if key == "tdq_ps" or key.rsplit("_", 1)[1] in patterns}
    for cell in bench.CELLS:
        if cell != bench.REFERENCE:
            table[cell]["ratios"] = bench.ratios(table[cell]["figures"], table[bench.REFERENCE]["figures"])
    printed = {line.split(" = ")[0] for line in bench.printed_lines(table)}
    with open(REPO / "signoff" / "dalyx.limits.toml", "rb") as handle:
        limits = tomllib.load(handle)
    locked = {row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith("noise.")}
    print(sorted(locked))
    assert locked and locked <= printed


def test_printed_lines_are_name_equals_number():
    table = {cell: {"figures": figures_of(1.0)} for cell in bench.CELLS}
    for line in bench.printed_lines(table):
        assert re.fullmatch(r"[a-z0-9_]+ = [-+0-9.e]+", line), line


# Deck

def test_deck_writes_each_vector_once(tmp_path):
    """A probe of Q does not write v(q) twice, which would interleave two columns under one name."""
    netlists = {}
    cells = ((bench.DRIVER, "X A VDD VSS"), (bench.LOAD, "Y A VDD VSS"), ("dalyx_detff_1", "Q CLK D VDD VSS"))
    for cell, ports in cells:
        netlists[cell] = tmp_path / f"{cell}.spice"
        netlists[cell].write_text(f".subckt {cell} {ports}\n.ends\n")
    text = bench.bench_deck("title", tmp_path / "header.spice", netlists, "dalyx_detff_1", VDD, [(0, 0), (1e-9, 0)],
                            [(0, 0), (1e-9, 0)], 1e-9, "out.txt", 2e-12, vectors=["v(q)", "v(xdut.n1)"])
    line = next(line for line in text.splitlines() if line.startswith("wrdata"))
    print(line)
    vectors = line.split()[2:]
    assert len(vectors) == len(set(vectors))
    assert "v(xdut.n1)" in vectors


# Missing and garbled inputs

def test_missing_extracted_netlist(tmp_path):
    with pytest.raises(NoiseError, match="missing extracted netlist .* run signoff extract"):
        bench.subcircuit_ports(tmp_path / "dalyx_detff_1.spice", "dalyx_detff_1")


def test_netlist_without_the_cell(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(NoiseError, match="has no subcircuit dalyx_detff_1"):
        bench.subcircuit_ports(path, "dalyx_detff_1")


def test_unknown_port(tmp_path):
    with pytest.raises(NoiseError, match="no net for port SCE"):
        bench.instance_line("XDUT", "dalyx_sdetff_1", ["Q", "SCE"], {"Q": "q"})


def failure(capsys):
    message = capsys.readouterr().err
    print(message)
    return message


def test_missing_netlist_fails_the_bench(tmp_path, monkeypatch, capsys):
    """The bench exits 1 and names the netlist when build/extracted lacks a cell."""
    monkeypatch.setattr(bench, "NETLISTS", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    monkeypatch.setattr(sys, "argv", ["bench.py", "--corner", "tt", "--run-dir", str(tmp_path / "run")])
    assert bench.main() == 1
    assert f"missing extracted netlist {tmp_path}/dalyx_detff_1.spice" in failure(capsys)


def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(sys, "argv", ["bench.py"])


def test_signoff_environment_needs_header(tmp_path, monkeypatch, capsys):
    signoff_environment(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert bench.main() == 1
    assert "signoff set SIGNOFF_CORNER but not SIGNOFF_HEADER" in failure(capsys)


def test_signoff_netlist_must_hold_the_cell(tmp_path, monkeypatch, capsys):
    """A signoff netlist without dalyx_detff_1 fails rather than falling back on build/extracted."""
    signoff_environment(tmp_path, monkeypatch)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt dalyx_clkinv_1 Y A VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main() == 1
    assert "does not define dalyx_detff_1" in failure(capsys)


def test_signoff_netlist_in_capitals(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT dalyx_detff_1 Q CLK D VDD VSS\n.ENDS\n")
    assert bench.netlist_path("dalyx_detff_1", netlist) == netlist


def test_relative_run_folder(tmp_path, monkeypatch):
    """A run folder given relative to the working folder still names its header by a whole path."""
    monkeypatch.chdir(tmp_path)
    header = bench.own_header("tt", "run", spice.kit_paths())
    assert header.is_absolute() and header == tmp_path / "run" / "header.spice"


def test_locked_runs_leave_out_what_no_row_reads(monkeypatch):
    """--locked runs activity 0.5 and the delays of dalyx_detffp_1 and dalyx_detffc_1, and all of the others."""
    done = []
    noise = type("Noise", (), {"corner": "tt", "timing": bench.Timing(), "run_dir": "run"})()
    noise.activity_run = lambda cell, pattern: done.append((cell, pattern)) or {"missed": []}
    monkeypatch.setattr(bench, "tdq_run", lambda noise, cell: done.append((cell, "tdq")) or {"tests": []})
    monkeypatch.setattr(bench, "with_least", lambda run: run)
    bench.run_corner(noise, 1, locked=True)
    for cell in bench.CELLS:
        ran = {pattern for name, pattern in done if name == cell}
        expected = bench.LOCKED_PATTERNS.get(cell, [name for names in bench.ACTIVITIES.values() for name in names])
        print(cell, sorted(ran))
        assert ran == set(expected) | {"tdq"}


def test_unknown_corner(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "")
    monkeypatch.setattr(sys, "argv", ["bench.py", "--corner", "nokit", "--run-dir", str(tmp_path)])
    assert bench.main() == 1
    assert "unknown corner nokit" in failure(capsys)


def test_ngspice_error_fails_with_its_line(tmp_path, monkeypatch):
    """An ngspice error stops the run with the line that ngspice printed."""
    install_fake_ngspice(tmp_path, monkeypatch, "error_ngspice.sh")
    with pytest.raises(spice.CharError, match="exited with 1 .*Error: unknown subckt") as caught:
        run_currents(tmp_path / "run", "fake", [(0, 0), (3e-9, 0)], [(0, 0), (3e-9, 0)], 3e-9)
    print(caught.value)
