# The block

block/ holds dalyx_block, a small routed design that puts the library's cells beside sg13g2_stdcell in an OpenROAD block. It is a DET shift register. A four-bit LFSR of kit flip-flops makes the pattern on the rising clock edge, and the register moves it one stage on every clock edge, rising and falling. The DET stages are clocked from the primary clock through dalyx_clkinv_1.

The netlist block/dalyx_block.v is written directly as structural Verilog. Yosys cannot infer a DET flip-flop, so every dalyx cell is an instance in it, and synthesis maps only the LFSR.

| port | direction | use |
|---|---|---|
| clk | input | primary clock, 100 MHz in block/dalyx_block.sdc |
| reset_n | input | resets the LFSR to 0000 when low. The DET stages have no reset |
| q | output | output of the last stage |

| stage | cell | takes its D from |
|---|---|---|
| stage_detff_0 | dalyx_detff_1 | the LFSR's last bit |
| stage_detff_1 | dalyx_detff_1 | stage_detff_0 |
| stage_detffp_0 | dalyx_detffp_1 | stage_detff_1 |
| stage_detffp_1 | dalyx_detffp_1 | stage_detffp_0 |
| stage_detffc_0 | dalyx_detffc_1 | stage_detffp_1 |
| stage_detffc_1 | dalyx_detffc_1 | stage_detffc_0 |

The LFSR changes once a clock period, so the even stages change after a falling edge and the odd ones after a rising edge. Each cell has a stage of each kind, so both clock edges of each cell are used.

## Routing it

    make block

OpenROAD-flow-scripts in $FLOW_HOME routes the block on the ihp-sg13g2 platform with the settings of block/config.mk. The flow works in build/block/ and prints each step, and the target ends with the flow's time. It runs one step at a time on one thread (BLOCK_THREADS in the Makefile). The target first draws any of the block's cells whose layout is missing or older than its sources, as `make` does. It then checks that the committed Liberty and Verilog models are there and stops with the name of a missing one. `make` routes the block after drawing the cells, and `make check` runs block-sim.

| setting | value | why |
|---|---|---|
| dalyx views | ADDITIONAL_LEFS and ADDITIONAL_GDS from build/lef and build/gds, ADDITIONAL_LIBS from lib/dalyx_typ_1p20V_25C.lib | the platform does not add ADDITIONAL_LIBS to LIB_FILES, so config.mk does |
| tracks | Metal1 to Metal5 at 0.48 um in x and 0.42 um in y from the die's origin (block/make_tracks.tcl) | the cells' pins land on this grid, and the platform's own tracks miss it |
| CORE_MARGIN | the platform's 17.5 um | the platform's power ring needs 16.5 um on every side |
| CORE_UTILIZATION | 12% | the platform's pair of TopMetal1 stripes needs a core about 54 um wide |
| NUM_CORES | 1 | one thread for each step |

The floorplan snaps the core's corner to (17.76, 18.90) um, a whole number of sites and rows from the die's origin, so every cell's pins stay on the tracks.

| output | in build/block/ |
|---|---|
| routed database, DEF, GDS and netlist | results/ihp-sg13g2/dalyx_block/base/6_final.{odb,def,gds,v} |
| delays for the simulation | results/ihp-sg13g2/dalyx_block/base/6_final.sdf |
| timing, routing and DRC reports | reports/ihp-sg13g2/dalyx_block/base/ |
| the flow's pictures | final_all.png, final_routing.png, final_placement.png, final_clocks.png and others |

The flow rebuilds a step only when its inputs are newer, and it does not follow block/config.mk or block/make_tracks.tcl. Remove build/block/ after you change either of them.

## Checking it

    signoff run signoff/dalyx.toml --only routed
    make block-sim

signoff's routed check reads the [routed] table of signoff/dalyx.toml. It checks that the block holds each drawn dalyx cell as build/gds has it, runs the kit's KLayout deck on the whole block and compares the block's devices with the cells' schematics.

block-sim simulates the routed netlist with iverilog, against the cells' Verilog models in verilog/ and the kit's models of sg13g2_stdcell. The bench block/bench.v reads the output of every stage inside the netlist 4 ns after every clock edge and compares it with its own model of the LFSR and the shift register. It stops at the first difference with the stage, the edge and both values, and it fails when a stage toggles fewer than four times. block/simulate.py compiles and runs it, names any missing input, and ends with a line that starts with `block-sim: PASS`.

The kit's Verilog models carry no delays. Without delays the LFSR would change before the DET stages behind the clock inverter sample it, so the bench needs the flow's SDF. block/write_sdf.tcl writes it from the routed block with its extracted parasitics at the end of the flow. iverilog models neither timing checks nor the kit's conditional edge paths, and block/simulate.py counts its warnings on those and keeps them in build/block/sim/.

## Results

These figures come from one run of `make block` and `make block-sim` on 2026-12-25 with the four drawn cells and the Liberty of that day, on an 8-core machine where the pulse scan and the constraint checks ran beside it.

| figure | value |
|---|---|
| die | 100.415 um x 100.415 um |
| core | 64.80 um x 60.48 um (3919 um2), 16 rows of 135 sites |
| dalyx instances | 12, which are six dalyx_clkinv_1, two dalyx_detff_1, two dalyx_detffp_1 and two dalyx_detffc_1 |
| kit instances | 11, which are four sg13g2_dfrbpq_1, one sg13g2_xnor2_1, three sg13g2_buf_2 in the clock tree and three sg13g2_buf_1 |
| fill and decap instances | 290 |
| flow time | 107 s for the flow |
| timing at tt | no setup or hold violation. Worst setup slack 2.58 ns, least hold slack 0.04 ns (stage_detffp_0 to stage_detffp_1) |
| detailed route | no DRC violation |
| signoff routed | in `signoff run signoff/dalyx.toml` on 2026-12-25, lvs passes with 854 devices matched, drc/KLayout finds no violation and each of the four cells is used as drawn |
| block-sim | PASS, 471 comparisons after 234 rising and 237 falling edges, every stage toggled 17 to 19 times |

The netlist has one dalyx_clkinv_1, and the block has six. The flow's clock tree step clones each clock inverter next to its flip-flops (repair_clock_inverters), so every DET stage has its own copy behind a balanced tree of kit buffers.

signoff's routed check also lists every other cell of the library, and the six cells that are not drawn yet fail it with no layout in build/gds.

The first run with dalyx_detffc_1 stopped in global routing with "No access point for stage_detffc_0/D". OpenROAD's pin access wants a Metal2 wire 0.6 um long to leave a pin's Via1 in some direction, and the D landing had the cell's Metal2 trunks on all four sides within reach. dalyx now keeps such an escape clear at every landing (see the README), and the cells were drawn again. dalyx_detffc_1 grew from 27 to 30 sites and dalyx_detffp_1 from 36 to 37, and dalyx_detff_1 and dalyx_clkinv_1 stayed as they were.

## Adding a cell

Add the cell's name to BLOCK_CELLS in the Makefile once its LEF, GDS, Liberty and Verilog model are built. The flow then reads its views, and the Makefile defines a macro of its name in capitals for Yosys and iverilog. A cell needs its stages in block/dalyx_block.v and block/bench.v too, behind `ifdef` of its macro, as the two stages of dalyx_detffc_1 are. Remove build/block/ and run `make block` and `make block-sim` again.
