# Characteriser constraint check move tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import check
from char.spice import CharError


@pytest.mark.parametrize("value, moved", [
    (-339e-12, -440.7e-12),
    (0.0, -10e-12),
    (1.6e-12, -8.4e-12),
    (500e-12, 350e-12),
])
def test_disturbed(value, moved):
    """disturbed() subtracts the larger of 30% of the magnitude and 10 ps."""
    result = check.disturbed(value)
    print(f"{value * 1e12:.1f} ps moves to {result * 1e12:.1f} ps")
    assert result == pytest.approx(moved, abs=1e-16)


def row(key, at_limit, at_moved):
    return {"what": key, "key": key, "limit": 600e-12, "moved": 420e-12, "at_limit": at_limit, "at_moved": at_moved}


MISSES = {("cell_a", "ss", "pulse_high"): "works again in a narrower band"}


@pytest.mark.parametrize("at_limit, at_moved, failures", [
    (True, True, 0),
    (True, False, 1),
    (False, True, 1),
    (False, False, 1),
])
def test_judge_listed_miss(at_limit, at_moved, failures):
    """A listed miss is excused only where its Liberty value works and the moved one still works."""
    lines, counted, seen = check.judge([("cell_a", "ss", row("pulse_high", at_limit, at_moved))], MISSES)
    print(lines[0])
    assert counted == failures
    assert seen == {("cell_a", "ss", "pulse_high")}


@pytest.mark.parametrize("at_limit, at_moved, failures", [
    (True, True, 1),
    (True, False, 0),
    (False, False, 1),
])
def test_judge_unlisted(at_limit, at_moved, failures):
    """An unlisted check fails on a Liberty value that fails or a moved value that still works."""
    lines, counted, _ = check.judge([("cell_a", "tt", row("pulse_high", at_limit, at_moved))], MISSES)
    print(lines[0])
    assert counted == failures


def test_read_misses(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\ncell_a ss pulse_low the band below works\n")
    assert check.read_misses(path) == {("cell_a", "ss", "pulse_low"): "the band below works"}


@pytest.mark.parametrize("line", [
    "cell_a ss pulse_low",
    "cell_a nokit pulse_low reason",
    "cell_a ss pulse_middle reason",
])
def test_read_misses_garbled(tmp_path, line):
    path = tmp_path / "misses.txt"
    path.write_text(line + "\n")
    with pytest.raises(CharError, match="expected CELL CORNER CHECK REASON"):
        check.read_misses(path)


def test_read_misses_missing(tmp_path):
    with pytest.raises(CharError, match="missing list of misses"):
        check.read_misses(tmp_path / "none.txt")


def test_committed_misses_read():
    """The committed list parses."""
    misses = check.read_misses(Path(__file__).resolve().parent / "cases" / "constraint_misses.txt")
    print(sorted(misses))
    assert all(len(key) == 3 and reason for key, reason in misses.items())
