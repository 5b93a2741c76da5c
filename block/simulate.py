#!/usr/bin/env python3
"""Simulation of the routed dalyx_block against the bench's model."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
BENCH = REPO / "block" / "bench.v"
RESULTS = Path("results") / "ihp-sg13g2" / "dalyx_block" / "base"
KIT_MODELS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "verilog"

# iverilog warns once for every timing check and every ifnone edge path of the kit, and models neither.
# The delays come from the SDF, and a kit cell takes an ifnone path only while one of its inputs is x.
KNOWN_WARNINGS = ("Timing checks are not supported", "ifnone with an edge-sensitive path is not supported",
                  "TIMINGCHECK not supported")


def fail(message):
    print(f"block-sim: FAIL {message}")
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/block", help="the flow's work folder")
    parser.add_argument("--cells", required=True, help="the dalyx cells of the block, separated by spaces")
    arguments = parser.parse_args()
    work = (REPO / arguments.work).resolve()
    cells = arguments.cells.split()

    # Find the tools and the inputs
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            fail(f"{tool} is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    kit = Path(pdk_root) / KIT_MODELS
    netlist = work / RESULTS / "6_final.v"
    sdf = work / RESULTS / "6_final.sdf"
    models = [REPO / "verilog" / f"{cell}.v" for cell in cells]
    sources = [BENCH, netlist, *models, kit / "sg13g2_udp.v", kit / "sg13g2_stdcell.v"]
    missing = [path for path in [*sources, sdf] if not path.is_file()]
    for path in missing:
        print(f"block-sim: missing {path}")
    if missing:
        fail("the inputs above are missing, and make block writes the netlist and the SDF")
    print(f"block-sim: netlist {netlist}")
    print(f"block-sim: delays {sdf}")
    print(f"block-sim: dalyx models of {', '.join(cells)}")

    # Compile the bench
    run_folder = work / "sim"
    run_folder.mkdir(parents=True, exist_ok=True)
    program = run_folder / "bench.vvp"
    defines = [f"-D{cell.upper()}" for cell in cells]
    command = ["iverilog", "-g2012", "-gspecify", "-ginterconnect", *defines, "-s", "dalyx_block_bench",
               "-o", str(program), *map(str, sources)]
    print("block-sim: compile with iverilog")
    compiled = subprocess.run(command, capture_output=True, text=True)
    (run_folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    messages = (compiled.stdout + compiled.stderr).splitlines()
    known = [line for line in messages if any(text in line for text in KNOWN_WARNINGS)]
    for line in messages:
        if line not in known:
            print(f"iverilog: {line}")
    print(f"block-sim: {len(known)} known iverilog warnings on timing checks and edge paths, in {run_folder / 'compile.log'}")
    if compiled.returncode != 0:
        fail(f"iverilog stopped with exit status {compiled.returncode}")

    # Run the bench
    print("block-sim: run with vvp")
    ran = subprocess.run(["vvp", "-n", str(program), f"+sdf={sdf}"], capture_output=True, text=True, cwd=run_folder)
    (run_folder / "run.log").write_text(ran.stdout + ran.stderr)
    output = (ran.stdout + ran.stderr).splitlines()
    known = [line for line in output if any(text in line for text in KNOWN_WARNINGS)]
    for line in output:
        if line not in known:
            print(line)
    print(f"block-sim: {len(known)} known SDF warnings on timing checks, in {run_folder / 'run.log'}")
    if ran.returncode != 0:
        fail(f"vvp stopped with exit status {ran.returncode}")
    if "bench: PASS" not in output:
        fail("the bench ended without its pass line")
    print(f"block-sim: PASS, the routed block shifts its pattern on both clock edges with {', '.join(cells)}")


if __name__ == "__main__":
    main()
