# Extracted pattern bench tests

import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "benches" / "sizing" / "extracted_detff.py"
CASES = Path(__file__).resolve().parent / "cases"
REPORT = REPO / "doc" / "detff_extracted.md"

sys.path.insert(0, str(SCRIPT.parent))

import extracted_detff


def report_state():
    return REPORT.stat().st_mtime_ns if REPORT.exists() else None


@pytest.fixture
def run_name(request):
    """A run folder under build/sizing that is removed after the test."""
    name = f"pytest_{request.node.name}_{os.getpid()}"
    yield name
    shutil.rmtree(REPO / "build" / "sizing" / name, ignore_errors=True)


def run_script(arguments, path=None):
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    if path is not None:
        environment["PATH"] = path
    command = [sys.executable, str(SCRIPT), *arguments]
    print("running", " ".join(command))
    before = report_state()
    result = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=REPO)
    print(result.stdout)
    print(result.stderr)
    assert report_state() == before, "a failed run must not write the report"
    return result


def test_netlist_summary():
    summary = extracted_detff.read_netlist(CASES / "extracted_detff_stub.spice")
    assert summary["transistors"] == 2
    assert summary["capacitors"] == 3
    assert summary["capacitance"] == pytest.approx(1.75e-15)


def test_missing_netlist_fails(tmp_path, run_name):
    missing = tmp_path / "absent.spice"
    result = run_script([str(missing), "--run", run_name])
    assert result.returncode == 1
    assert f"netlist not found: {missing}" in result.stderr


def test_wrong_ports_fail(run_name):
    result = run_script([str(CASES / "extracted_detff_wrong_ports.spice"), "--run", run_name])
    assert result.returncode == 1
    assert "has ports D CLK Q VDD VSS, expected Q CLK D VDD VSS" in result.stderr


def test_missing_ngspice_fails(tmp_path, run_name):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script([str(CASES / "extracted_detff_stub.spice"), "--run", run_name], path=str(empty))
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr


def test_ngspice_error_fails(run_name):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = run_script([str(CASES / "extracted_detff_unknown_cell.spice"), "--run", run_name])
    assert result.returncode == 1
    assert "ngspice exited with 1" in result.stderr
    assert "unknown subckt" in result.stderr
    assert "pattern_extracted_tt_buffered.log" in result.stderr

    # Skip the schematic after a failure
    assert not list((REPO / "build" / "sizing" / run_name).glob("pattern_schematic_*"))


def test_garbled_output_fails(tmp_path, run_name):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    shutil.copy(CASES / "garbled_ngspice.sh", fake)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    path = f"{fake.parent}{os.pathsep}{os.environ.get('PATH', '')}"
    result = run_script([str(CASES / "extracted_detff_stub.spice"), "--run", run_name], path=path)
    assert result.returncode == 1
    assert "unparsed line 3 in the ngspice output" in result.stderr
    assert "pattern_extracted_tt_buffered.txt" in result.stderr
