# Characteriser bisection tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import run, search
from char.spice import CharError


def counting_trial(threshold):
    """A trial that works at and above threshold, and counts its calls."""
    calls = []

    def trial(value):
        calls.append(value)
        return value >= threshold

    return trial, calls


def test_boundary_finds_threshold():
    """boundary() brackets a known threshold within window/2**steps in steps+1 trials."""
    threshold = 0.3137e-9
    passing, failing, steps = 1.5e-9, -0.5e-9, 10
    trial, calls = counting_trial(threshold)
    found_passing, found_failing = search.boundary(trial, passing, failing, steps, "fake set-up")
    print(f"threshold {threshold * 1e12:.2f} ps, found {found_failing * 1e12:.2f} to {found_passing * 1e12:.2f} ps")
    width = (passing - failing) / 2 ** steps
    assert found_failing < threshold <= found_passing
    assert found_passing - found_failing == pytest.approx(width)
    assert len(calls) == steps + 1


def test_boundary_tries_failing_end_when_no_step_fails():
    """With the threshold just inside the failing end, every step works, so the failing end is tried too."""
    passing, failing, steps = 1.5e-9, -0.5e-9, 10
    width = (passing - failing) / 2 ** steps
    threshold = failing + width / 2
    trial, calls = counting_trial(threshold)
    found_passing, found_failing = search.boundary(trial, passing, failing, steps, "fake set-up")
    print(f"threshold {threshold * 1e12:.2f} ps, found {found_failing * 1e12:.2f} to {found_passing * 1e12:.2f} ps "
          f"in {len(calls)} trials")
    assert calls[-1] == failing
    assert len(calls) == steps + 2
    assert found_failing == failing
    assert found_failing < threshold <= found_passing


def test_resolution_just_past_step_count():
    """check_resolution() takes steps_needed() steps and refuses one fewer."""
    # The window is a hair over 2**10 resolutions, so 11 steps are needed.
    window = run.RESOLUTION * 2 ** 10 * 1.001
    steps = search.steps_needed(window, run.RESOLUTION)
    print(f"window {window * 1e12:.2f} ps needs {steps} steps")
    assert steps == 11
    search.check_resolution(window, steps, run.RESOLUTION)
    with pytest.raises(CharError, match="bisection steps leave"):
        search.check_resolution(window, steps - 1, run.RESOLUTION)


def test_boundary_refuses_failing_passing_end():
    """boundary() raises when the trial fails at the passing end."""
    trial, _ = counting_trial(2e-9)
    with pytest.raises(CharError, match="fails at the passing end"):
        search.boundary(trial, 1.5e-9, -0.5e-9, 4, "fake hold")


def test_boundary_refuses_working_failing_end():
    """boundary() raises when the trial works at the failing end."""
    trial, _ = counting_trial(-1e-9)
    with pytest.raises(CharError, match="works at the failing end"):
        search.boundary(trial, 1.5e-9, -0.5e-9, 4, "fake hold")


def banded_trial(works):
    """A trial whose result comes from a predicate, and counts its calls."""
    calls = []

    def trial(value):
        calls.append(value)
        return works(value)

    return trial, calls


def test_descend_finds_top_of_failing_band():
    """descend() returns the edge above a failing band, not the working band below it."""
    # Works from 275 to 400 ps and above 505 ps, as the pulse of dalyx_detffp_1 does at ss.
    def works(width):
        return 275e-12 <= width < 400e-12 or width >= 505e-12

    trial, calls = banded_trial(works)
    passing, failing = search.descend(trial, 1.5e-9, 0.0, 60, 3, "fake pulse")
    print(f"found {failing * 1e12:.2f} to {passing * 1e12:.2f} ps in {len(calls)} trials")
    assert failing < 505e-12 <= passing
    assert passing - failing == pytest.approx(25e-12 / 8)

    # Show that a bisection from the ends lands in the working band below.
    bisected, _ = search.boundary(banded_trial(works)[0], 1.5e-9, 0.0, 9, "fake pulse")
    print(f"plain bisection gives {bisected * 1e12:.2f} ps")
    assert bisected < 400e-12


def test_descend_counts_trials():
    """descend() makes one trial at the passing end, one a step down to the first failure, then steps."""
    trial, calls = banded_trial(lambda width: width >= 1.3e-9)
    search.descend(trial, 1.5e-9, 0.0, 60, 3, "fake pulse")
    # Steps at 1475, 1450 ... 1300 work and 1275 fails: 9 steps after the passing end.
    assert len(calls) == 1 + 9 + 3


def test_descend_refuses_failing_passing_end():
    trial, _ = banded_trial(lambda width: False)
    with pytest.raises(CharError, match="fails at the passing end"):
        search.descend(trial, 1.5e-9, 0.0, 60, 3, "fake pulse")


def test_descend_refuses_working_failing_end():
    trial, calls = banded_trial(lambda width: True)
    with pytest.raises(CharError, match="works at the failing end"):
        search.descend(trial, 1.5e-9, 0.0, 60, 3, "fake pulse")
    assert len(calls) == 61
