# dalyx

dalyx is a library of dual-edge-triggered (DET) flip-flops and clock cells for the 1.2 V core of the IHP SG13G2 kit, with the C++ program that draws them. A DET flip-flop takes data on both clock edges. It moves data at the rate of a single-edge flip-flop while its clock runs at half the frequency, so the supply sees fewer and smaller current spikes. The library is measured against sg13g2_dfrbp_1 clocked twice as fast.

You hand the program a cell's transistor schematic and its options. The z3 solver places the transistors and chooses the Metal1 and Metal2 tracks, and the program writes GDS and LEF for the kit's 3.78 um row on the 0.48 um CoreSite. The cells abut sg13g2_stdcell and sit beside it in OpenROAD blocks.

## Cells

| cell | function | pins | state |
|---|---|---|---|
| dalyx_clkinv_1 | clock inverter with balanced edges | A, Y | built |
| dalyx_detff_1 | the library's DET flip-flop with a full-swing transmission-gate output | D, CLK, Q | built |
| dalyx_detffp_1 | the reference paper's single-clock DET flip-flop with a pass-transistor output, which two stacks take to the rails | D, CLK, Q | built |
| dalyx_detffc_1 | differential DET flip-flop with three-state slaves | D, CLK, Q | built |
| dalyx_detffr_1 | dalyx_detff_1 with an asynchronous active-low reset | D, CLK, RESET_B, Q | not yet |
| dalyx_detffe_1 | dalyx_detff_1 with a data enable that holds Q while DE is low | D, DE, CLK, Q | not yet |
| dalyx_sdetff_1 | dalyx_detff_1 with a scan multiplexer | D, SCD, SCE, CLK, Q | not yet |
| dalyx_detff_2 | dalyx_detff_1 with twice the output drive | D, CLK, Q | not yet |
| dalyx_clkinv_4 | clock inverter with four times the drive | A, Y | not yet |
| dalyx_det2ff_1 | two dalyx_detff_1 cores sharing one clock input | D0, D1, CLK, Q0, Q1 | not yet |

Every cell also has VDD and VSS on the row's rails. A cell marked "not yet" is still listed in the sign-off configuration, and its open items are in signoff/pending.

## Tools you need

| tool | used for |
|---|---|
| signoff | the project's sign-off command |
| ngspice | simulation inside signoff |
| KLayout's Python module (klayout) | DRC inside signoff, the row template and the cell pictures |
| Magic and netgen | extraction and LVS inside signoff |
| z3 (libz3-dev) | placement and routing in the layout program |
| cmake and a C++17 compiler | building the layout program |
| nlohmann-json, toml++ and GoogleTest | the rule file, the cell options and the C++ tests |
| pytest | the Python tests |
| matplotlib | the plots of the noise study (`make noise`) only |
| yosys and iverilog | the tests of the Liberty's dont_use marks and of the Verilog models, and the block's simulation |
| OpenROAD-flow-scripts ($FLOW_HOME) | placing and routing the block |

The kit is read from $PDK_ROOT, which defaults to /opt/pdk. The Python that runs the scripts is $PYTHON_EXE, which defaults to /opt/eda/bin/python3 and must hold the klayout module.

## Building the library

Run this from the repository's root.

    make

It builds the layout program with cmake, measures the row template from the kit's filler cell, draws every cell in the Makefile's CELLS list, stops on any finding of the program's own rule check (scripts/check_findings.py) and writes doc/layout_report.md. It then extracts every cell with `signoff extract`, characterises them at tt and ss and writes their Verilog models (doc/characterisation.md). JOBS sets how many targets make builds side by side and how many jobs compile, test and simulate in parallel, and defaults to the number of cores.

| output | holds |
|---|---|
| build/cmake/dalyx | the layout program |
| build/row_template.json | the row's well, implant and tap edges measured from sg13g2_fill_1 |
| build/gds/CELL.gds | the cell's layout |
| build/lef/CELL.lef | the cell's abstract |
| build/report/CELL.json | the program's report on the cell |
| doc/CELL.png | a picture of the cell |
| build/extracted/CELL.spice | the cell's netlist with wiring capacitance, from `signoff extract` |
| build/lib/dalyx_typ_1p20V_25C.lib, build/lib/dalyx_slow_1p08V_125C.lib | Liberty at tt and ss |
| build/verilog/CELL.v | the cell's Verilog model, from the typical Liberty |
| build/char/CORNER.json | every figure that the characteriser measured at the corner |

lib/ and verilog/ hold committed copies of the Liberty and Verilog. After a change that alters them, run `make views` to copy the built files there, since signoff's rebuilt check compares the two.

`make` also routes the block of doc/block.md, a DET shift register of the drawn cells, with OpenROAD-flow-scripts in build/block/ (`make block`).

To run the sizing's pattern bench of dalyx_detff_1 on its extracted netlist at tt and ss, run `make extracted`. It writes doc/detff_extracted.md.

The sizing studies of dalyx_detffp_1 run on its schematic. `python3 benches/sizing/sweep_detffp.py --jobs 4` sweeps its output stage at 27 crossings of models, supplies and temperatures in about 22 minutes and writes doc/detffp_sweep.md. `python3 benches/sizing/leakage_detffp.py --jobs 3` writes doc/detffp_leakage.md, and exits with 1 while its second simulation disagrees at tt.

To draw one cell alone, call the program directly.

    build/cmake/dalyx --kit ihp-sg13g2 --cell cells/dalyx_detff_1.spice --options cells/dalyx_detff_1.toml \
        --row build/row_template.json --gds build/gds/dalyx_detff_1.gds \
        --lef build/lef/dalyx_detff_1.lef --report build/report/dalyx_detff_1.json

The options file of a cell (cells/NAME.toml) holds these keys. An unknown key, a missing required key or a value out of range stops the program with the key's name.

| key | required | meaning |
|---|---|---|
| max_sites | yes | widest cell that place tries, which bounds its column count |
| place_rlimit | yes | z3 rlimit of each place call, set from a measured count with a margin |
| route_rlimit | yes | z3 rlimit of each route call, set the same way |
| compact_rlimit | yes | z3 rlimit of each compaction call, set the same way |
| tighten_steps | no (4) | decision steps for place's column count and for each later objective, and the rounds of route and compaction after the first |
| seed | no (1) | z3's random seed |
| unpaired_gates | no (no bound) | most gates placed without their partner of the other row, or across a gate of another net |
| strip_crossings | no (0) | most trunks that may pass a strip on its row's side, each crossed on Metal2 |
| relevancy | no (2) | z3's relevancy propagation (smt.relevancy, 0 to 2) in place and compaction |

## How a cell is drawn

The program reads the kit's rule values, layer numbers, technology LEF and CoreSite at run time, and the row template measured from sg13g2_fill_1. A missing file or key stops it with the name.

| stage | what it does |
|---|---|
| fold | splits a device wider than its row into equal fingers |
| group | keeps fingers of both rows together where they share a gate or a net (an inverter, a latch, a pass pair, the output mux), at most eight a group. The fingers of a series stack stay together, and stacks of both rows on one gate join, so that the two three-state slaves of dalyx_detffc_1 form one group |
| place | z3 orders, mirrors and offsets the groups on one column model (gate columns and diffusion columns alternate), keeps gates of two nets out of one column, keeps the trunk ranks and bounds the tracks taken at every column. It sets no x: the columns lie at the route pitch. It prints what each column holds |
| route | the program lists Metal1 trunks, doglegs, horizontal Metal2 trunks, branches on Metal1 and Metal2, Metal2 between the two strips of one net in a column, gate contacts (shifted over a neighbouring column too), poly jogs and pin landings at the route pitch, checks each against the fixed shapes and itself with its rule checker, and z3's finite-domain solver (QF_FD) picks one trunk a net, one branch a terminal and one landing a pin, with a clause for every conflicting pair |
| compact | z3 sets the x of every column and landing, keeping each shape's offsets from the column it hangs on, and brings the width down a site at a time until unsat. Every column is then set to its least x |
| draw | checks the whole cell with the same rule checker, writes its findings to the cell's report and writes GDS and LEF. A make step after drawing fails on any finding |

The route pitch (1.44 um) is the column distance at which no shape of one column comes within a rule's space of a shape of another, worked out from the rule values: the widest reach of any element beside its column (0.485 um, a one-column trunk grown to the least Metal1 area) twice, and the largest space (0.22 um), rounded up to whole sites so that every column lies on the Metal2 grid. Route therefore needs a clause only between elements that share a column, and compaction gives the rest their space.

Compaction keeps every space rule between shapes on different columns whose y ranges come within it, whatever their nets, with corner spaces taken from the fixed y distance. A gap between two shapes of one net that a third shape covers is not spaced, since the kit's deck checks merged polygons. Shapes that touch at the route pitch keep touching. Poly of different nets keeps a grid step apart as well as Gat_b. A short trunk's ends get variables of their own and the length that reaches the least Metal1 area by itself, and a merged polygon still under its least area is lengthened between its columns in a further round. A landing stays within 0.105 um of its column on the 0.48 um grid, and route has checked it at both ends of that window. An unsat answer at the route pitch's width stops the program naming the shapes, since it is a fault of the program. The layout report lists each gap that compaction left wider than the contacted half pitch with the two shapes that hold it.

Route does not see what compaction can pack. So the cell is routed and compacted again a fixed number of times (tighten_steps), each time without every route element that held a wide gap in the rounds before, and the narrowest cell that is clean is kept. Its width is proved least for its placement and route by compaction's first unsat.

Every z3 call is a decision question with a fixed seed and an rlimit from the cell's options file. An unknown answer stops the program with exit code 3. Place's and compaction's questions hold integers and go to z3's default solver. The options key relevancy sets its relevancy propagation. dalyx_detffc_1 turns it off (0) and dalyx_detffp_1 sets level 1, which cut the rlimit count of their first place question 2.3 and 2.6 times. dalyx_detff_1 drew slower with it off and keeps z3's default (2). Each cell's options file gives the counts and why its level was chosen. Route's question is pure Boolean and goes to z3's finite-domain solver, and route then tightens the count of Metal2 trunks first, since each one blocks the block router's Metal2 over the cell, and the Via1 count second. Place finds the first column count that holds and then halves the distance to the least count a fixed number of times, with no final unsat, since compaction proves the width. An unsat route names the full diffusion columns from its unsat core, and place runs again with a lower bound there, starting from the column count it reached and adding columns only where the bounds need them, at most four times. If the groups can't be placed within max_sites, or can't meet the lowered bounds, place splits each group into its rows from then on, and if even that fails it drops the lowered bounds and adds a column. A group of one row has room for a diffusion break between every pair of its fingers, since fingers of one row that pair across rows, such as the pass devices of dalyx_detffp_1, need not share a net.

Place also keeps the net of each strip outermost among the trunks that pass its column, below them for an NMOS strip and above them for a PMOS strip, so that its branch crosses none of them. A column whose two strips carry one net has it below or above them all, and its other strip is joined on Metal2. The options key strip_crossings (0 when absent) lets that many trunks pass a strip on the wrong side, each crossed by a Metal2 branch, and place counts two more tracks at such a column for the Via1 pad on the trunk. It also sets the gate columns beside it 0.37 um away instead of 0.255 um, so that a gate contact on the next track clears that pad. If no placement within max_sites keeps that bound, place prints so and lets Metal2 cross any strip.

Metal1 tracks lie at the least pitch (0.34 um) from the first track that clears a lone NMOS contact. A strip with one contact is covered by Metal1 with its end caps across the column, so that the tracks between two such strips are all free. That gives eight tracks between the rails and six between the strips of narrow devices.

Each signal pin is its net's own Metal1 and holds one Via1 landing centred on a Metal2 track (x a multiple of 0.48 um) and a Metal1 track of the technology LEF (y a multiple of 0.42 um). Route offers a landing at every column of the pin's net and beside its ends, within 0.105 um of the column, on a straight trunk, on either run of a dogleg, on a branch or on the net's strip. The landing's Via1 and a Metal2 piece of the least width and area (0.20 by 0.72 um, as the router's Via1_YY_s) are checked but not drawn, because they belong to the block's router. They are checked against every Via1 and Metal2 shape of the cell as another net's, with the full Mn_b, because the LEF writes all of the cell's Metal2 as obstructions. A pin whose every landing meets its own net's Metal2 trunk is refused with its name.

OpenROAD's pin access takes a landing only where a Metal2 wire three widths long (0.6 um, 0.7 um with its end) can leave the via in some direction without a violation, the wrong direction included. Route offers that escape up, down, left and right from each landing, checked like the landing's own Metal2 at both ends of its window, and drops a landing whose fixed shapes close all four. A chosen landing must keep one escape clear of the Metal2 of the chosen elements and of the other pins' landings. Those clauses are added only for a landing that z3's answer left closed in, and the question is asked again, so a cell whose first answer leaves every landing an escape gets the same question as before. The escape that is kept goes to compaction with the landing. It was added after dalyx_detffc_1's D landing, boxed in by Metal2 trunks on all four sides, stopped the block's pin access.

Horizontal Metal2 trunks lie on seven tracks at Mn_a + Mn_b (0.41 um). All of a cell's Metal2 keeps 0.43 um from its top and bottom edges (half the rail and Mn_b), where the block's power grid puts its own Metal2 on the rails.

Place counts the tracks at every column. A landing counts one more track where two or more nets meet, since its pad blocks the next track (0.155 um from a 0.21 um pad on the 0.34 um pitch, against M1_b of 0.18 um). At a gate column the gate's own net, with a landing counted there, must also fit on the tracks where the gate can be contacted, which keep Cnt_e from both actives. A placement that no width can hold is refused with the columns named.

The cell's outline is drawn on prBoundary.boundary (189/4), read from the kit's layer properties (sg13g2.lyp), as the kit's cells draw theirs. The kit's density deck takes prBoundary.drawing as the chip's area.

## Checking the library

    make check

This builds everything as above, runs the C++ tests with ctest and the Python tests with pytest (`make unit-tests`), compares the keeper bench with a second simulation (`make keeper-second`), runs the capture bench on the extracted DET cells (`make capture`), re-simulates delays, slews and pulse widths of both Liberty files (`make recheck`), checks the DET set-up, hold and pulse widths of both Liberty files against fresh runs (`make constraint-check`), checks the noise bench's start states and one of its delays (`make noise-start-state`, `make noise-second`), simulates the routed block with the cells' Verilog models (`make block-sim`), and then runs the whole sign-off.

The tests, keeper-second, the capture bench, the re-simulation, the constraint check and the noise bench's own checks are prerequisites of check, so make runs them in the job slots that the last characterisations leave free.

    signoff run signoff/dalyx.toml

The last line of the sign-off run is its verdict.

| last line | meaning |
|---|---|
| SIGNOFF PASS | every check passed, and only this is signed off |
| SIGNOFF OPEN | everything that failed is listed in signoff/pending |
| SIGNOFF FAIL | something failed that is not listed, and make check fails |

The sign-off runs two benches of the project at tt and ss on the extracted netlists.

| bench | deck | prints |
|---|---|---|
| keeper | benches/keeper.sp | detffp_1_x_high_frac and detffp_1_x_low_frac, X of dalyx_detffp_1 over VDD 1.9 ns after a rising edge that passes a high through MN3 and after a falling edge that passes a low through MP3, the worse of two edges each, at 250 MHz with Q loaded by five sg13g2_inv_1 of 25 fF |
| noise | python3 benches/noise/bench.py --locked | for each DET cell and sg13g2_dfrbp_1, tdq_ps and, at each activity that a locked row reads, peak_ua, slope_ma_per_ns, rms_ua and energy_fj, and each DET cell's ratios to sg13g2_dfrbp_1 under the locked names, such as detff_1_peak_ratio_a05 and detff_1_tdq_ratio. dalyx_detffp_1 and dalyx_detffc_1 run activity 0.5 only, since only stretch rows read them |

`make keeper-second` extracts dalyx_detffp_1 and runs benches/keeper_second.py. It reads the keeper bench's figures through `signoff sim` at tt and runs its own ngspice deck with an ideal clock at the pin, and it fails when the two high fractions differ by more than 0.02 of VDD.

The noise bench is the reference paper's testbench of its section 4.1. Each input comes from an ideal source with 50 ps edges through an sg13g2_buf_1, and Q drives five sg13g2_inv_1 that each load 25 fF. Data runs at 500 Mb/s, so the DET cells are clocked at 250 MHz on both edges and sg13g2_dfrbp_1 at 500 MHz on the same data, with RESET_B high. D changes 0.75 ns before its capture edge, so it never moves at a clock edge of either cell. A D change half a bit ahead would fall on every falling edge of sg13g2_dfrbp_1's clock and add its spike to the clock's. The cell, the clock driver, the data driver and the load each have a supply of their own. Each ngspice run takes one cell and one pattern on one thread with a 2 ps maximum step, and begins with 8 warm-up bits that take both values through both clock phases.

| figure | definition |
|---|---|
| peak_ua | the largest current drawn from the cell and clock driver supplies together, over the window, which runs from 0.8 ns after one capture edge to 0.8 ns after the last measured bit's edge |
| slope_ma_per_ns | the largest change of that current over 10 ps, rising or falling, on a 1 ps resampling |
| rms_ua | the RMS of that current over the window |
| energy_fj | the energy from the two supplies over the window, per bit |
| tdq_ps | the least D to Q delay over 16 data offsets from 80 to 680 ps, taken for each clock edge and D direction, the largest of those |

Activity 0 runs all zeros and all ones, activity 0.5 the 32 bits of benches/noise/pattern_a05.txt (written by benches/noise/pattern.py from an LFSR), and activity 1 alternating bits starting with 0 and with 1. The window holds 32 bits at activity 0.5 and 2 bits at activities 0 and 1, which repeat every two bits. Where an activity has two runs, each figure is the larger. A run fails the bench when Q misses a bit of its pattern.

The delay run tests each offset in a block of bits with a hold bit after each test, so that a late capture finishes at the next edge and every test starts from a settled Q. The bench fails when the least delay of an edge and direction lies at either end of the offsets.

`make noise-start-state` runs both activity-0 patterns of every cell at tt from the operating point. It then runs each again from the end state of one of those two runs, the one whose Q lies farther from where the operating point put it, and fails unless the two starts put Q at least 0.4 of VDD apart and every figure agrees within 1%. `make noise-second` runs the bench's delay tests of dalyx_detff_1 at tt at one offset, 320 ps, and a deck of its own with PULSE sources and ngspice's measure. The falling-edge delay with D falling must agree within 1% or 2 ps, and the other three edge and direction pairs must lie outside that band, so that a swapped edge or direction shows. tests/test_noise_bench.py checks the peak, slope, RMS and energy of known currents from PWL sources against a hand calculation, and the energy of two capacitors charged through switches against C V squared.

`make noise` runs the noise study, benches/noise/study.py, which needs matplotlib. It runs the bench at tt and ss, then activity 0.5 at the paper's data rates from 167 to 2000 Mb/s, and writes doc/noise_study.md with the plots in doc/noise. The study states how long its run took.

`make capture` runs benches/capture.py on the extracted netlists. Each row of benches/capture.toml names a cell, a model corner of the kit, a supply and a temperature, and the rows cover conditions away from the two Liberty corners. CLK at 250 MHz and D each come through an sg13g2_buf_1 from 50 ps ramps, D changes 1 ns before each edge, and Q carries 6 fF. After four warm-up bits, the ten checked bits give each edge kind every pair of old and new Q. A row passes when Q lies within 10% of VDD of the bit that an edge takes at the next CLK edge, for every checked edge. The bench prints the least margin and the slowest CLK to Q of each edge kind and Q direction. ngspice's own measure of one edge must agree with the bench's reading within 0.01 of VDD and 2 ps. A row that fails must be listed, with its reason, in tests/cases/capture_misses.txt, and a listed row that passes fails the bench until it is taken off the list.

`make recheck` runs python3 -m char.recheck on the extracted netlists against build/lib. Its rows, in char/recheck.toml, are of two kinds.

| row | what runs | passes when |
|---|---|---|
| [[arc]] | a cell at one corner, at a CLK or input slew and a load that are index points of the Liberty. A DET cell takes 15 bits with 4 ns phases, D moving 2 ns before each edge, so that each edge kind moves Q both ways after an edge that moved Q and after one that left it. The inverter's input rises and falls twice | every delay and output slew lies within 5% or 2 ps, whichever is larger, of the re-simulated figure |
| [[pulse]] | the characteriser's pulse pair at each width of a list, with 1 fF on Q | every width at or above the Liberty's min_pulse_width works |

Its runs step at most 1 ps. A row that fails must be listed, with its reason, in tests/cases/recheck_misses.txt, and a listed row that passes fails the bench until it is taken off the list.

The fault mp4_gate (tests/faults/mp4_gate.patch) ties the gate of MP4 to X. signoff applies it to a copy, redraws and extracts dalyx_detffp_1 there, and expects the spec row keeper_low_held to fail. MP4 then conducts while X is low, and once the NMOS stack lets go of X it pulls the low that MP3 holds towards mid-rail. keeper_low_held, in signoff/dalyx.toml, holds X within 0.1 of VDD of ground at every corner. It gates where the locked row keeper_low, a stretch row, does not. keeper_high does not show the fault, because the PMOS stack takes X to VDD before D changes and X then keeps its charge to the end of the phase.

The fault noise_current_sign (tests/faults/noise_current_sign.patch) makes the noise bench take a supply's branch current as the current drawn, so the peak and the energy change sign while the slope and the RMS, which take magnitudes, do not. signoff applies it to a copy and runs the hand calculations of tests/test_noise_bench.py there, which must fail.

The fault poly_spacing (tests/faults/poly_spacing.patch) drops the poly space Gat.b from compaction. signoff applies it to a copy, where the build compiles the patched program in build/fault_cmake (`make PROGRAM_BUILD=build/fault_cmake`) and draws dalyx_detffc_1 without the step that stops on the program's own findings. The kit's DRC of that cell must then fail. The clean cell holds four pairs of poly at exactly Gat.b, each a gate and the contact pad of the next gate, and one of them lies between the gate columns of XSAND and XSANC, the NMOS stack of the upper slave. Those stacked gates sit 0.65 um apart and not at Gat_a + Gat_b, since each stack node faces a contacted strip of the other row.

signoff does not count that failure yet. The fault's run names the item dalyx_detffc_1/Gat.b, which the clean run lacks, and signoff counts such an item only when the clean drc has no error item, while it has one for each cell not drawn yet (signoff/pending). The fault poly_spacing_case stands in. It applies the same patch to a copy, where `make draw-case PROGRAM_BUILD=build/fault_case CASE=layout_buffer` builds the patched program and draws the buffer of two inverters in tests/cases/layout_buffer.spice. scripts/check_findings.py must then stop on Gat.b in the program's own rule check.

The run writes its report and each tool's log under build/signoff/dalyx. To print the open items, run `make pending`. A cell, bench, fault or figure that is not met yet stays in that list with its reason until it passes. `make clean` removes build/.

## Documents

| document | covers |
|---|---|
| [Design review](doc/design_review.rst) | the findings of the plan's reviews and the test that covers each |
| [Sizing of dalyx_detff_1](doc/detff_sizing.md) | how the transistors of the library's flip-flop were sized |
| [dalyx_detff_1 after extraction](doc/detff_extracted.md) | the sizing's pattern bench on the extracted netlist, with CLK to Q beside the schematic's |
| [Sizing sweep of dalyx_detffp_1](doc/detffp_sweep.md) | the go/no-go sweep of MN3, MP3, MP4 and I5 at 27 conditions, the pick, and where the paper's claims do not carry over to 1.2 V |
| [Leakage of dalyx_detffp_1](doc/detffp_leakage.md) | leakage of every state against settle time, the settle time stated for characterisation and its second simulation |
| [Sizing of dalyx_detffc_1](doc/detffc_sizing.md) | the sizing sweep of the Chung-style DET flip-flop's schematic at tt and ss |
| [The block](doc/block.md) | the routed DET shift register, its flow settings, its simulation and its figures |
| [Characterisation](doc/characterisation.md) | how char/ measures every Liberty figure, the CLK max transition, the pulse-width search and the DET constraint check |
| [Noise study](doc/noise_study.md) | the supply current, its spectrum and the D to Q delay of each DET cell beside sg13g2_dfrbp_1 at tt and ss, and the power across data rates |
| [Layout report](doc/layout_report.md) | each cell's width beside the kit's nearest cell, its pin landings, columns, track counts and every z3 answer |
