# Characteriser slowest side state tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import run
from char.spice import CharError

# State one is slowest for rise and state two for fall.
STATE_ONE = {"rise": 120e-12, "rise_slew": 41e-12, "rise_energy": 3.1e-15,
             "fall": 70e-12, "fall_slew": 33e-12, "fall_energy": 1.2e-15}
STATE_TWO = {"rise": 95e-12, "rise_slew": 52e-12, "rise_energy": 4.4e-15,
             "fall": 88e-12, "fall_slew": 29e-12, "fall_energy": 0.7e-15}


@pytest.mark.parametrize("order", [(STATE_ONE, STATE_TWO), (STATE_TWO, STATE_ONE)])
def test_slowest_keeps_each_edge_together(order):
    """slowest() takes each edge's delay, slew and energy from that edge's slowest state."""
    merged = run.slowest(list(order))
    print("merged", merged)
    for field in ("rise", "rise_slew", "rise_energy"):
        assert merged[field] == STATE_ONE[field]
    for field in ("fall", "fall_slew", "fall_energy"):
        assert merged[field] == STATE_TWO[field]


def test_slowest_refuses_empty_list():
    """slowest() raises on an arc without side states."""
    with pytest.raises(CharError, match="no side state"):
        run.slowest([])
