# Liberty template tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import liberty, spice
from char.spice import CharError


def test_templates_take_the_table_size():
    """The delay and energy templates carry as many index points as the tables, which ABC demands."""
    for size in (4, 5):
        text = "\n".join(liberty.header(spice.corner("tt"), size))
        placeholder = ", ".join(str(step + 1) for step in range(size))
        print(f"size {size}: {text.count(placeholder)} indices")
        assert text.count(f'index_1 ("{placeholder}")') == 3
        assert text.count(f'index_2 ("{placeholder}")') == 2


def test_unequal_table_sizes_fail():
    data = {"corner": spice.corner("tt"), "cells": [
        {"kind": "inverter", "index": {"slews": [0.02, 0.1, 0.35, 1.0], "loads": [0.001, 0.01, 0.04, 0.15]}},
        {"kind": "inverter", "index": {"slews": [0.02, 0.1, 1.0], "loads": [0.001, 0.01, 0.15]}},
    ]}
    with pytest.raises(CharError, match="share one size"):
        liberty.library(data)
