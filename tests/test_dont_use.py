"""Synthesis of single-edge registers never picks a dalyx DET flip-flop."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
DESIGN = REPO / "tests/cases/single_edge_registers.v"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
LIBRARIES = [("typ_1p20V_25C", REPO / "lib/dalyx_typ_1p20V_25C.lib"),
             ("slow_1p08V_125C", REPO / "lib/dalyx_slow_1p08V_125C.lib")]


def synthesise(tmp_path, liberties):
    """Map the registers with yosys and return the cell names of the netlist."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    for liberty in liberties:
        if not liberty.is_file():
            pytest.fail(f"missing Liberty {liberty}")
    options = " ".join(f"-liberty {liberty}" for liberty in liberties)
    netlist = tmp_path / "netlist.v"
    script = (f"read_verilog {DESIGN}; synth -top single_edge_registers; dfflibmap {options}; "
              f"abc {options}; opt_clean; write_verilog -noattr {netlist}")
    print(f"yosys with {', '.join(liberty.name for liberty in liberties)}")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    if result.returncode != 0:
        pytest.fail(f"yosys failed: {result.stderr[-2000:]}")
    names = re.findall(r"^\s*(\w+)\s+\S+\s*\(", netlist.read_text(), re.M)
    return [name for name in names if name != "module"]


@pytest.mark.parametrize("corner,liberty", LIBRARIES)
def test_no_dalyx_register(tmp_path, corner, liberty):
    cells = synthesise(tmp_path, [Path(str(KIT_LIBERTY).format(corner)), liberty])
    print(f"cells: {sorted(set(cells))}")
    assert any(cell.startswith("sg13g2_df") for cell in cells), "no kit flip-flop in the netlist"
    assert not [cell for cell in cells if cell.startswith("dalyx_det")]


def test_dalyx_register_without_dont_use(tmp_path):
    """Without dont_use, yosys takes the DET cell for a rising-edge register, which is the hazard."""
    text = LIBRARIES[0][1].read_text()
    assert "dont_use : true;" in text
    stripped = tmp_path / "without_dont_use.lib"
    stripped.write_text(text.replace("dont_use : true;", ""))
    cells = synthesise(tmp_path, [Path(str(KIT_LIBERTY).format(LIBRARIES[0][0])), stripped])
    print(f"cells: {sorted(set(cells))}")
    assert [cell for cell in cells if cell.startswith("dalyx_det")]
