# Row template measurement tests

import json
import os
import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "row_template.py"


def run_script(arguments, environment=None):
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it must name a Python with the klayout module")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    command = [python, str(SCRIPT), *arguments]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    print(result.stdout)
    print(result.stderr)
    return result


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    output = tmp_path_factory.mktemp("row_template") / "fill_1.json"
    result = run_script([str(output)])
    assert result.returncode == 0, result.stderr
    return json.loads(output.read_text())


def test_keys(template):
    assert set(template) == {"cell", "site_width", "height", "nwell", "psd_top",
                             "psd_bottom", "tap_bottom", "tap_top", "tap_contacts"}
    assert template["cell"] == "sg13g2_fill_1"


def test_site(template):
    assert template["site_width"] == pytest.approx(0.48)
    assert template["height"] == pytest.approx(3.78)


def test_nwell_edges(template):
    x0, y0, x1, y1 = template["nwell"]
    assert y0 == pytest.approx(1.75)
    assert x0 == pytest.approx(-0.24)
    assert x1 - template["site_width"] == pytest.approx(0.24)
    assert y1 > template["height"]


def test_psd_over_pmos_row(template):
    assert template["psd_top"][1] == pytest.approx(1.76)
    assert template["psd_bottom"][1] < 0 < template["psd_bottom"][3]


def test_taps_under_rails(template):
    height = template["height"]
    bottom, top = template["tap_bottom"], template["tap_top"]
    assert bottom[1] < 0 < bottom[3]
    assert top[1] < height < top[3]
    for contact in template["tap_contacts"]:
        tap = bottom if contact[1] < height / 2 else top
        assert tap[0] <= contact[0] and contact[2] <= tap[2]
        assert tap[1] <= contact[1] and contact[3] <= tap[3]


def test_contacts_distinct_and_sorted(template):
    contacts = [tuple(box) for box in template["tap_contacts"]]
    assert len(contacts) == len(set(contacts)) == 2
    assert contacts == sorted(contacts, key=lambda box: (box[1], box[0]))


def test_missing_gds_fails(tmp_path):
    missing = tmp_path / "absent.gds"
    result = run_script(["--gds", str(missing), str(tmp_path / "out.json")])
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert not (tmp_path / "out.json").exists()


def test_missing_pdk_root_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_script([str(tmp_path / "out.json")], environment)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
