# Drawn cell findings check tests

import json
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "check_findings.py"


def run(report, tmp_path):
    stamp = tmp_path / "cell.checked"
    command = [sys.executable, str(SCRIPT), str(report), str(stamp)]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout)
    print(result.stderr)
    return result, stamp


def write(tmp_path, content):
    path = tmp_path / "cell.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_clean_report_passes(tmp_path):
    result, stamp = run(write(tmp_path, {"cell": "c", "findings": [], "left_over": []}), tmp_path)
    assert result.returncode == 0
    assert stamp.is_file()


def test_one_finding_fails(tmp_path):
    report = {"cell": "c", "findings": ["M1.b: Metal1 at (0.1, 0.2)"], "left_over": []}
    result, stamp = run(write(tmp_path, report), tmp_path)
    assert result.returncode != 0
    assert "M1.b" in result.stdout
    assert not stamp.exists()


def test_area_left_over_fails(tmp_path):
    report = {"cell": "c", "findings": [], "left_over": ["Metal1 of A has 0.05 um2"]}
    result, stamp = run(write(tmp_path, report), tmp_path)
    assert result.returncode != 0
    assert not stamp.exists()


def test_missing_report_fails(tmp_path):
    result, _ = run(tmp_path / "absent.json", tmp_path)
    assert result.returncode != 0
    assert "missing report" in result.stderr


def test_garbled_report_fails(tmp_path):
    result, _ = run(write(tmp_path, '{"cell": "c", "findings": ['), tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_report_without_findings_fails(tmp_path):
    result, _ = run(write(tmp_path, {"cell": "c", "left_over": []}), tmp_path)
    assert result.returncode != 0
    assert "lacks findings" in result.stderr
