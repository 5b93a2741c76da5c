# Characteriser Liberty reader and Verilog writer tests

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SMALL = REPO / "tests" / "cases" / "char_small.lib"

sys.path.insert(0, str(REPO))

from char import reader, verilog
from char.spice import CharError

BENCH = """`timescale 1ns/1ps
module bench;
	reg CLK = 0;
	reg D = 0;
	wire Q;

	small_det dut (.Q(Q), .CLK(CLK), .D(D));

	initial begin
		#1 D = 1;
		#1 CLK = 1;
		#1 $display("rise D=1 Q=%b", Q);
		D = 0;
		#1 $display("hold D=0 Q=%b", Q);
		#1 CLK = 0;
		#1 $display("fall D=0 Q=%b", Q);
		$finish;
	end
endmodule
"""


def library():
    return reader.parse(SMALL.read_text())


def table(cell, pin, timing_type, name):
    for group in cell.one("pin", pin).find("timing"):
        if group.attributes["timing_type"] == timing_type:
            return reader.values(group.one(name))
    raise AssertionError(f"no {timing_type} on {pin}")


def numbers(line):
    return [float(item) for item in re.findall(r"-?\d+\.\d+", line)]


def line_starting(text, start):
    found = [line.strip() for line in text.splitlines() if line.strip().startswith(start)]
    assert len(found) == 1, f"expected one line starting {start}"
    return found[0]


def test_inverter_delays_are_centre_entries():
    """The inverter's specify delays are the centre entries of cell_rise and cell_fall."""
    cell = library().one("cell", "small_inverter")
    text = verilog.model(library(), "small_inverter", SMALL.name)
    print(text)
    # A 2x2 table's centre is taken as its second row and column.
    rise = table(cell, "Y", "combinational", "cell_rise")[1][1]
    fall = table(cell, "Y", "combinational", "cell_fall")[1][1]
    assert numbers(line_starting(text, "(A => Y)")) == [rise, fall]


def test_det_model_constraints_and_widths():
    """The DET model takes the largest set-up, hold and pulse width of each table."""
    cell = library().one("cell", "small_det")
    text = verilog.model(library(), "small_det", SMALL.name)
    print(text)
    assert "always @(posedge CLK or negedge CLK)" in text

    # Check each set-up and hold line
    for clock_edge, kind in (("posedge", "rising"), ("negedge", "falling")):
        for data_edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            setup = max(map(max, table(cell, "D", f"setup_{kind}", name)))
            hold = max(map(max, table(cell, "D", f"hold_{kind}", name)))
            line = line_starting(text, f"$setuphold ({clock_edge} CLK, {data_edge} D,")
            assert numbers(line) == [setup, hold]

    # Check the pulse widths
    for edge, name in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        width = max(map(max, table(cell, "CLK", "min_pulse_width", name)))
        assert numbers(line_starting(text, f"$width ({edge} CLK,")) == [width]


def test_missing_closing_brace(tmp_path):
    """A Liberty without its last closing brace raises CharError."""
    text = SMALL.read_text().rstrip()
    assert text.endswith("}")
    with pytest.raises(CharError, match="ends inside a group"):
        reader.parse(text[:-1])


def test_text_after_library():
    """A Liberty with text after its library group raises CharError."""
    with pytest.raises(CharError, match="text after its library group"):
        reader.parse(SMALL.read_text() + "\ncell (stray) {\n}\n")


def test_det_model_simulates(tmp_path):
    """Q of the DET model follows D on a rising and a falling CLK edge."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        print("iverilog is not on PATH, so the DET model is not simulated")
        pytest.skip("iverilog is not on PATH")
    model = tmp_path / "small_det.v"
    model.write_text(verilog.model(library(), "small_det", SMALL.name))
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH)

    # Compile and run the bench
    program = tmp_path / "bench.vvp"
    print("compiling", model, bench)
    subprocess.run(["iverilog", "-o", str(program), str(model), str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    print(result.stdout)
    assert "rise D=1 Q=1" in result.stdout
    assert "hold D=0 Q=1" in result.stdout
    assert "fall D=0 Q=0" in result.stdout
