"""Bisection with a fixed step count."""

from .spice import CharError


def steps_needed(window, resolution):
    """Least step count that brings a window down to the resolution."""
    if window <= 0 or resolution <= 0:
        raise CharError(f"bisection window {window:.4g} and resolution {resolution:.4g} must be positive")
    steps = 0
    while window / 2 ** steps > resolution:
        steps += 1
    return steps


def check_resolution(window, steps, resolution):
    """Refuse a step count that leaves the window wider than the resolution."""
    if window / 2 ** steps > resolution:
        raise CharError(f"{steps} bisection steps leave {window / 2 ** steps * 1e12:.2f} ps of a "
                        f"{window * 1e12:.0f} ps window, more than the {resolution * 1e12:.2f} ps needed; "
                        f"use {steps_needed(window, resolution)}")


def boundary(trial, passing, failing, steps, what):
    """Bisect between a passing and a failing value with exactly steps trials after the passing end.

    trial(value) returns True where the cell works. The result is the last passing value and the
    last failing one, which lie within |passing - failing| / 2**steps of each other. The failing end
    is tried only when no step fails, since a step that fails already proves a failure in the window.
    """
    if not trial(passing):
        raise CharError(f"{what}: the cell fails at the passing end {passing * 1e12:.1f} ps of the bisection")
    end = failing
    passing, failing = narrow(trial, passing, failing, steps)

    # Try the failing end only when every step passed
    if failing == end and trial(end):
        raise CharError(f"{what}: the cell works at the failing end {end * 1e12:.1f} ps of the bisection")
    return passing, failing


def descend(trial, passing, failing, points, steps, what):
    """Step from the passing end towards the failing one, then bisect the first step that fails.

    Pass and fail need not be monotonic here. The result is the last passing value and the first
    failing one below every passing step, so every step between the result and the passing end
    works. At most points + steps + 1 trials are made.
    """
    if not trial(passing):
        raise CharError(f"{what}: the cell fails at the passing end {passing * 1e12:.1f} ps of the scan")
    above = passing
    for point in range(1, points + 1):
        value = passing + (failing - passing) * point / points
        if not trial(value):
            return narrow(trial, above, value, steps)
        above = value
    raise CharError(f"{what}: the cell works at the failing end {failing * 1e12:.1f} ps of the scan")


def narrow(trial, passing, failing, steps):
    """Bisect a known pass and fail with exactly steps trials."""
    for _ in range(steps):
        middle = (passing + failing) / 2
        if trial(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing
