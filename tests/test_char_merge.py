# Tests of joining cells characterised one at a time

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from char import merge, spice
from char.spice import CharError


def part(names, corner="tt", runs=10, seconds=5, jobs=1):
    cells = [{"name": name, "kind": "inverter", "index": {}, "results": {}} for name in names]
    return {"corner": spice.corner(corner), "cells": cells, "runs": runs, "seconds": seconds, "jobs": jobs}


def write(folder, name, data):
    path = folder / name
    path.write_text(json.dumps(data) if isinstance(data, dict) else data)
    return path


def test_cells_keep_the_order_of_the_parts():
    """The joined cells follow the parts, and runs and seconds add up."""
    for first, second in (("a", "b"), ("b", "a")):
        data = merge.merge("tt", [("one", part([first], runs=3, seconds=7, jobs=1)),
                                  ("two", part([second], runs=4, seconds=2, jobs=2))])
        print(f"{first} then {second}: {[cell['name'] for cell in data['cells']]}, {data['runs']} runs, "
              f"{data['seconds']} s, {data['jobs']} workers")
        assert [cell["name"] for cell in data["cells"]] == [first, second]
        assert data["runs"] == 7 and data["seconds"] == 9
        assert data["jobs"] == 2
        assert [entry["cells"] for entry in data["parts"]] == [[first], [second]]


def test_largest_worker_count_wins_in_both_orders():
    for jobs in ((1, 3), (3, 1)):
        data = merge.merge("tt", [("one", part(["a"], jobs=jobs[0])), ("two", part(["b"], jobs=jobs[1]))])
        assert data["jobs"] == 3


def test_part_at_another_corner_fails():
    with pytest.raises(CharError, match="at ss, not tt"):
        merge.merge("tt", [("one", part(["a"])), ("two", part(["b"], corner="ss"))])


def test_parts_with_other_corner_settings_fail():
    other = part(["b"])
    other["corner"] = dict(other["corner"], vdd=1.1)
    with pytest.raises(CharError, match="other corner settings"):
        merge.merge("tt", [("one", part(["a"])), ("two", other)])


def test_cell_given_twice_fails():
    with pytest.raises(CharError, match="a second time"):
        merge.merge("tt", [("one", part(["a"])), ("two", part(["a"]))])


def test_no_parts_fail():
    with pytest.raises(CharError, match="no results"):
        merge.merge("tt", [])


def test_missing_garbled_and_short_results_fail(tmp_path):
    with pytest.raises(CharError, match="missing results"):
        merge.read(tmp_path / "absent.json")
    with pytest.raises(CharError, match="unreadable results"):
        merge.read(write(tmp_path, "garbled.json", '{"corner": '))
    short = part(["a"])
    del short["runs"]
    with pytest.raises(CharError, match="have no runs"):
        merge.read(write(tmp_path, "short.json", short))
    empty = part([])
    with pytest.raises(CharError, match="hold no cell"):
        merge.read(write(tmp_path, "empty.json", empty))


def test_command_fails_on_a_garbled_part(tmp_path, capsys):
    good = write(tmp_path, "good.json", part(["a"]))
    bad = write(tmp_path, "bad.json", "not json")
    code = merge.main(["--corner", "tt", "--results", str(tmp_path / "out.json"),
                       "--liberty", str(tmp_path / "out.lib"), str(good), str(bad)])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "unreadable results" in error
    assert not (tmp_path / "out.lib").exists()
