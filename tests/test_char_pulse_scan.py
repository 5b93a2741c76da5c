# Pulse scan band tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import pulse_scan
from char.spice import CharError

CASES = Path(__file__).resolve().parent / "cases"


def test_bands_join_equal_outcomes():
    """bands() joins neighbouring widths of one outcome and keeps a band that fails above one that works."""
    widths = [100e-12, 125e-12, 150e-12, 175e-12, 200e-12]
    found = pulse_scan.bands(widths, [False, True, False, False, True])
    print(pulse_scan.band_text(found))
    assert found == [(100e-12, 100e-12, False), (125e-12, 125e-12, True),
                     (150e-12, 175e-12, False), (200e-12, 200e-12, True)]


def test_bands_refuse_missing_outcomes():
    with pytest.raises(CharError, match="one outcome for each width"):
        pulse_scan.bands([100e-12, 125e-12], [True])


@pytest.mark.parametrize("limit, safe", [(200e-12, True), (149e-12, False), (150e-12, False), (151e-12, True)])
def test_safe_above_limit(limit, safe):
    """A Liberty value just below a failing width is unsafe, and one just above it is safe."""
    widths = [100e-12, 125e-12, 150e-12, 175e-12, 200e-12]
    works = [False, True, False, True, True]
    assert pulse_scan.safe_above(widths, works, limit) is safe


def test_liberty_widths_read():
    """The pulse tables of the small Liberty case come back in seconds by level and CLK slew."""
    widths = pulse_scan.liberty_widths(CASES / "char_small.lib", "small_det")
    print(widths)
    assert widths == pytest.approx({(1, 0.05): 0.121e-9, (1, 1.0): 0.187e-9, (0, 0.05): 0.143e-9, (0, 1.0): 0.116e-9})


def test_liberty_widths_missing_file(tmp_path):
    with pytest.raises(CharError, match="missing Liberty"):
        pulse_scan.liberty_widths(tmp_path / "none.lib", "dalyx_detff_1")


def test_liberty_widths_missing_cell():
    with pytest.raises(CharError, match="has no cell nokit_cell"):
        pulse_scan.liberty_widths(CASES / "char_small.lib", "nokit_cell")


def test_banded_cases_are_named():
    plain = {"cell": "dalyx_a", "corner": "tt", "level": 1, "slew": 0.2,
             "bands": [(25e-12, 300e-12, False), (325e-12, 1500e-12, True)]}
    banded = {"cell": "dalyx_b", "corner": "ss", "level": 0, "slew": 0.05,
              "bands": [(25e-12, 100e-12, False), (125e-12, 200e-12, True), (225e-12, 250e-12, False),
                        (275e-12, 1500e-12, True)]}
    print(pulse_scan.banded_text([plain, banded]))
    assert pulse_scan.banded_text([plain]) == "In this run no case works below a width that fails."
    assert pulse_scan.banded_text([plain, banded]) == ("In this run these cases work again below a band that fails: "
                                                       "dalyx_b at ss (low, 0.05 ns).")


def test_case_widths_add_fine_steps_above_the_liberty():
    """Fine widths start at the first 2 ps step at or above the Liberty's value and run 500 ps up."""
    widths = pulse_scan.case_widths(359.4e-12)
    fine = [width for width in widths if 359e-12 < width < 861e-12 and round(width * 1e12) % 25]
    print(len(widths), widths[:3], fine[:3], fine[-1])
    assert fine[0] == pytest.approx(360e-12) and fine[-1] == pytest.approx(860e-12)
    assert widths == sorted(widths)
    assert widths[0] == pytest.approx(25e-12) and widths[-1] == pytest.approx(1500e-12)


def test_case_widths_keep_one_of_a_shared_width():
    """A Liberty value on both grids gives each width once."""
    widths = pulse_scan.case_widths(350e-12)
    keys = [round(width * 1e15) for width in widths]
    assert len(keys) == len(set(keys))
    assert 350000 in keys and 850000 in keys and 352000 in keys
    # The fine grid meets the coarse one every 50 ps, at 350, 400 and so on to 850 ps.
    assert len(widths) == 60 + 251 - 11
