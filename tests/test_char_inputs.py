# Characteriser missing and garbled input tests

import os
import shutil
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

sys.path.insert(0, str(REPO))

from char import cells, measure, run, spice
from char.spice import CharError


def write_waveforms(path, stop, samples=20):
    lines = ["time v(a) v(y)"]
    for index in range(samples + 1):
        lines.append(f"{stop * index / samples:.6g} 0 1.2")
    path.write_text("\n".join(lines) + "\n")


def test_garbled_waveforms(tmp_path):
    """read_waveforms() names the line that is no number."""
    data = tmp_path / "garbled.txt"
    write_waveforms(data, 1e-9)
    lines = data.read_text().splitlines()
    lines[5] = "2e-10 0.4 nan? 1.1"
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharError, match="unparsed line 6") as caught:
        spice.read_waveforms(data, 1e-9)
    print(caught.value)


def test_short_waveforms(tmp_path):
    """read_waveforms() refuses data that ends before the stop time."""
    data = tmp_path / "short.txt"
    write_waveforms(data, 1e-9)
    with pytest.raises(CharError, match="ends before") as caught:
        spice.read_waveforms(data, 2e-9)
    print(caught.value)


def test_missing_ngspice(tmp_path, monkeypatch):
    """require_ngspice() raises with an empty PATH."""
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CharError, match="ngspice is not on PATH"):
        spice.require_ngspice()


def install_fake_ngspice(tmp_path, monkeypatch, script):
    """Put a copy of a fake ngspice from tests/cases first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    shutil.copy(CASES / script, fake)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_fake_ngspice_garbled_data(tmp_path, monkeypatch):
    """run() names the unparsed line of a garbled data file."""
    install_fake_ngspice(tmp_path, monkeypatch, "garbled_ngspice.sh")

    # Run one deck through the fake
    kit = spice.kit_paths()
    corner = spice.corner("tt")
    text = spice.deck("fake", corner, kit, CASES / "char_plain_inverter.spice", ["VA a 0 0"],
                      1e-9, ["v(a)"], "fake.txt")
    print("running the fake ngspice in", tmp_path / "run")
    with pytest.raises(CharError, match="unparsed line 3") as caught:
        spice.run(tmp_path / "run", "fake", text, 1e-9, kit)
    print(caught.value)


def timestep_fake(tmp_path, monkeypatch, mode):
    install_fake_ngspice(tmp_path, monkeypatch, "timestep_ngspice.sh")
    monkeypatch.setenv("FAKE_TIMESTEP", mode)


def plain_context(tmp_path):
    kit = spice.kit_paths()
    cell = {"kind": "inverter", "ports": ["Y", "A", "VDD", "VSS"]}
    return measure.Context("dalyx_clkinv_1", cell, spice.corner("tt"), kit, CASES / "char_plain_inverter.spice",
                           tmp_path / "run")


def test_timestep_stop_runs_again_with_a_shorter_step(tmp_path, monkeypatch):
    """A run that ngspice stops with 'timestep too small' is made once more at 0.9 of the step."""
    timestep_fake(tmp_path, monkeypatch, "first")
    waves = plain_context(tmp_path).simulate("fake", ["VA a 0 0"], 1e-9, ["v(a)", "v(y)"], 10e-12)
    first = (tmp_path / "run" / "dalyx_clkinv_1_fake.log").read_text()
    deck = (tmp_path / "run" / "dalyx_clkinv_1_fake_again.cir").read_text()
    print(deck.splitlines()[-5])
    assert "Timestep too small" in first
    assert " 0 9e-12" in deck
    assert len(waves["time"]) >= 10


def test_timestep_stop_twice_fails(tmp_path, monkeypatch):
    timestep_fake(tmp_path, monkeypatch, "always")
    with pytest.raises(CharError, match="Timestep too small") as caught:
        plain_context(tmp_path).simulate("fake", ["VA a 0 0"], 1e-9, ["v(a)", "v(y)"], 10e-12)
    print(caught.value)


def test_missing_netlist_names_extract(tmp_path):
    """read_subcircuit_ports() on a missing netlist names signoff extract."""
    with pytest.raises(CharError, match="signoff extract"):
        cells.read_subcircuit_ports(tmp_path / "dalyx_clkinv_1.spice", "dalyx_clkinv_1")


def test_main_without_netlist(tmp_path, capsys):
    """main() exits 1 with the message on stderr when the cell's netlist is missing."""
    arguments = ["--corner", "tt", "--jobs", "1", "--work", str(tmp_path / "work"),
                 "--netlists", str(tmp_path), "--lefs", str(tmp_path),
                 "--liberty", str(tmp_path / "out.lib"), "dalyx_clkinv_1"]
    code = run.main(arguments)
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert "missing extracted netlist" in captured.err
    assert not (tmp_path / "out.lib").exists()


def test_main_without_any_output(tmp_path, capsys):
    """main() exits 1 before any run when neither --results nor --liberty is given."""
    arguments = ["--corner", "tt", "--jobs", "1", "--work", str(tmp_path / "work"),
                 "--netlists", str(tmp_path), "--lefs", str(tmp_path), "dalyx_clkinv_1"]
    code = run.main(arguments)
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 1
    assert "--results, --liberty or both" in captured.err
    assert not (tmp_path / "work").exists()


def test_clock_limit_missing_file(tmp_path):
    """clock_limit() raises on a missing file."""
    with pytest.raises(CharError, match="missing"):
        run.clock_limit("dalyx_detff_1", tmp_path / "absent.toml")


def test_clock_limit_garbled(tmp_path):
    """clock_limit() raises on garbled TOML."""
    path = tmp_path / "limits.toml"
    path.write_text("[dalyx_detff_1\nmax_transition_ns = 1.0\n")
    with pytest.raises(CharError, match="unreadable"):
        run.clock_limit("dalyx_detff_1", path)


def test_clock_limit_without_cell(tmp_path):
    """clock_limit() raises on a file without the cell."""
    path = tmp_path / "limits.toml"
    path.write_text("[dalyx_detffp_1]\nmax_transition_ns = 1.0\n")
    with pytest.raises(CharError, match="no max_transition_ns for dalyx_detff_1"):
        run.clock_limit("dalyx_detff_1", path)
