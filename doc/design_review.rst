Design review
=============

The plan of dalyx was reviewed before any cell was designed. This page lists what each review found, how the plan was changed, and which test or run shows that the change holds. Use it to see which findings this repository already covers and where the others will land.

A finding is covered once the test or run named beside it passes in this repository. Until then, every item it depends on stays in signoff/pending with its reason.

First review
------------

The first review worked concrete cases on the kit's models and rule values and found ten faults. Each one changed the plan, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 12

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - covered here
   * - 1
     - The paper's output stage has almost no sizing window at 1.2 V. At the slow corner MN3 and MP3 pass only about half the supply, and MP4 fights MP3 on a falling-edge capture.
     - high
     - The paper's cell is kept as dalyx_detffp_1 with a go/no-go sizing sweep at tt and ss. The library's cell dalyx_detff_1 uses a full-swing transmission-gate output with a local CLKB, and the variants build on it. The binding noise and tdq rows judge dalyx_detff_1. keeper_high is read at the end of the clock phase against 0.9 of VDD, and tdq is taken per clock edge.
     - the sweep report, signoff logic at tt and ss on both cells, and the spec rows keeper_high, tdq and the noise rows
     - partly. The sweep (doc/detffp_sweep.md, its run of 2026-12-25) tried 36 sizings of the output stage with the stacks of B1 at 27 crossings of models, supplies and temperatures, and all capture on both edges. The pick (MN3 0.50, MP3 0.50, MP4 0.30/0.52 and I5 0.74/1.12 um) meets keeper_high and keeper_low on the schematic. After extraction the keeper bench reads keeper_high 1.0008 at tt and 1.0046 at ss in signoff's run of 2026-12-25, and benches/keeper_second.py reads 1.0010 at tt in its own deck. The fault mp4_gate (MP4's gate on X) is caught by keeper_low_held, which reads 0.436 with the fault in that run. signoff logic passes both cells at tt and ss in signoff's run of 2026-12-25 on commit c012c72. In that run the noise bench read dalyx_detff_1's tdq ratio as 1.266 at tt and 1.257 at ss against 1.25, and its slope ratios up to 1.021 against 1.0, and these rows stand in signoff/pending. Its peak, energy and RMS rows are met (doc/noise_study.md)
   * - 2
     - The poly_spacing fault would pass DRC. With the spacing rule removed, stacked gates merge into one legal gate that only LVS sees.
     - high
     - A separate non-overlap rule between poly of different nets stays outside the patch and never binds in a correct cell. The fault arrives with dalyx_detffc_1, whose three-state slaves hold the first stacked gates.
     - the fault poly_spacing, which must fail drc
     - partly. tests/faults/poly_spacing.patch drops Gat_b from compaction, and in signoff's run of 2026-12-24 the copy's dalyx_detffc_1 fails the kit's drc on Gat.b with six violations. signoff does not count that item while its clean drc holds error items for the cells not drawn yet, so the fault stays in signoff/pending with a tool: reason. The fault poly_spacing_case, the same patch caught by the program's own rule check on the drawn buffer of tests/cases/layout_buffer.spice, stands in. The stacked gates of dalyx_detffc_1 sit 0.65 um apart, and the pairs at exactly Gat.b are gates beside the contact pad of the next gate (README)
   * - 3
     - The noise bench began from whatever state the operating point chose, so one activity-0 run flipped Q at its first edge and raised peak_a0 and slope_a0.
     - medium
     - An 8-bit warm-up drives both data values through both clock phases before the measurement window opens.
     - the noise bench, and a test that the all-zeros and all-ones figures do not depend on the start state
     - yes. benches/noise/bench.py opens each window after 8 warm-up bits that take both values through both clock phases. ``make noise-start-state`` runs both activity-0 patterns of every cell at tt from the operating point, then again from whichever end state of those runs puts Q farther from where the operating point put it, so that Q starts at the other rail. In its run of 2026-12-25 every figure of each pair agreed within 0.001%
   * - 4
     - An undecided solver answer could be hidden. A route that stopped at its rlimit made place widen the cell, and the wider problem then passed.
     - medium
     - Any unknown answer ends the program at once with a non-zero exit. Only unsat widens the cell, at most four times. No call asks for a proved optimum.
     - the solver unit tests, one with a tiny rlimit that must exit non-zero and one where unsat widens and then fails after four tries
     - covered by Solver.TinyPlaceRlimitIsUndecided and Solver.ProgramReportsUndecided (an unknown exits at once) and Route.TooFewTracksFailsAfterFourRetries (unsat places again at most four times, then fails) in make check
   * - 5
     - The planned DET constraint check breaks at zero and negative table values, and nothing checked recovery, removal or pulse width.
     - medium
     - The data edge is moved towards the clock edge by the larger of 30% of the value's magnitude and 10 ps, with a bisection resolution of a third of that. The check also covers recovery, removal and the least pulse width, at one grid point per table at every corner.
     - the project's constraint check, with tests at a negative, a zero and a positive value
     - covered for set-up, hold and pulse width. char.check (make constraint-check, in make check) takes the entry at the largest slews of every set-up and hold table and both pulse widths of dalyx_detff_1 and dalyx_detffp_1 at tt and ss, and each must capture at its Liberty value and fail when moved by the larger of 30% and 10 ps to the breaking side. tests/test_char_check.py tries the move at -339 ps, 0, 1.6 ps and 500 ps. The set-up and hold bisection resolution is at most 3.3 ps (9 steps over the 1.7 ns set-up window, 10 over the 3 ns hold window). The pulse-width search steps down in 25 ps and bisects the first step that fails to 3.1 ps, since a cell can fail in a band of widths and work again below it. The scan of doc/pulse_scan.md, run on 2026-12-25, finds no such band in the cells drawn now, and every pulse check passes with no listed miss. Recovery and removal wait for dalyx_detffr_1, the first cell with a reset
   * - 6
     - Flat placement of dalyx_detff_1 did not decide within its count limit, and an unknown answer fails the build.
     - high
     - Place works on groups of at most eight fingers. Width falls one site at a time by decision queries until the first unsat. Each cell's rlimit comes from a measured count with a margin.
     - the per-cell rlimit counts and the draw time in the layout report
     - partly. Every drawn cell has its z3 counts and rlimits in doc/layout_report.md and its options file. The draw time is not met: the place questions of the flip-flops take up to minutes each on one core (plan:time:draw_both in signoff/pending)
   * - 7
     - Place packed gates at the contacted pitch where route could not reach them, and input pins had too little Metal1 for two Via1 access points.
     - high
     - Place and route share one column model. Route offers gate contacts on every track where they are legal, shifted over a neighbouring column too, poly jogs and Metal2 branches. The later route change (third table) replaced the two access points with one landing on the block's tracks.
     - signoff drc, lvs and lef on dalyx_clkinv_1 and dalyx_detff_1, and later on every cell and the routed block
     - covered for dalyx_clkinv_1, dalyx_detff_1 and dalyx_detffp_1 by signoff drc, lvs and lef in make check. The routed block is not built yet (signoff/pending)
   * - 8
     - Characterisation was estimated at 10 minutes but needs about an hour on 2 cores as first planned.
     - medium to high
     - Each ngspice run holds one grid point. Constraint tables are 2 by 2, the own check runs at one grid point per table, and extraction is C only. The CI budget is fixed from a timed run of dalyx_detff_1.
     - a timed characterisation of dalyx_detff_1 at both corners, and CI's total time
     - partly. One full characterisation of dalyx_clkinv_1, dalyx_detff_1 and dalyx_detffp_1 with 5 by 5 tables (1292 ngspice runs at tt and 1233 at ss) took 471 s at tt and 398 s at ss on two cores (taskset, --jobs 2). A whole CI run on two cores took 50.2 min, of which 14.9 min characterised, 15.7 min drew and 17 min signed off, with the fault mp4_gate's redraw at 14.6 min (doc/ci_time.md, run of commit 86cebdd). That passes 50 minutes, so the plan's cuts were taken, 4 by 4 delay tables and a 1.7 ns set-up window, which save about 1.5 min. The draws and the fault's redraw are the larger items and stay in signoff/pending (plan:ci:time)
   * - 9
     - A die only 20 um larger than the core cannot hold the platform's power ring, and pdngen stops.
     - medium
     - The block keeps the platform's CORE_MARGIN of 17.5 um.
     - the block flow and signoff routed
     - not yet, with the block
   * - 10
     - The leakage of dalyx_detffp_1 with CLK low and Q high drifts for microseconds, so one state reads values that differ by orders of magnitude.
     - medium
     - That leakage is taken at a stated settle time and compared with a second simulation. If signoff's comparison still fails, the item stays pending with this reason, and no check is switched off.
     - the characteriser's leakage test and signoff arcs on dalyx_detffp_1
     - partly. The leakage study (doc/detffp_leakage.md, its run of 2026-12-25, on the schematic) states a settle time of 10 us, since neither 100 ns nor 1 us holds every state within 10%. With CLK low, D low and Q high both stacks are off and X, left at ground by the NMOS stack, drifts up for microseconds. The characteriser reads every state of dalyx_detffp_1 10 us after a capture that changes Q. signoff arcs passes every state it draws in its run of 2026-12-25, which at ss includes that state (21.7 nA in the Liberty and in ngspice) and at tt does not. The study's own second simulation, an operating point, still differs from its transient at 10 us by 7.9 times in that state at tt, so the script exits with 1

Second review
-------------

A second review of the plan raised five cases. Each stands in signoff/pending under its own key until the part it belongs to lands, and the rule below is what that part must follow. Cases 2 to 5 are built, and case 1 waits for dalyx_detffr_1.

.. list-table::
   :header-rows: 1
   :widths: 10 50 25 15

   * - case
     - rule to follow
     - lands with
     - state
   * - 1
     - While RESET_B is low, dalyx_detffr_1 also gates the data, with DB taken as the NAND of D and RESET_B, so the latch that is open is written with 0. Reset is tested with D high and the clock running.
     - dalyx_detffr_1
     - not built yet
   * - 2
     - Every DET cell carries ``dont_use : true`` in both Liberty files. A test synthesises single-edge registers with the kit's library and with dalyx, and fails if a dalyx flip-flop appears in the netlist.
     - the characteriser
     - built. char/liberty.py marks both DET cells, and tests/test_dont_use.py maps rising-edge, falling-edge and reset registers with yosys and the kit's Liberty at tt and ss. No dalyx flip-flop appears, and on a copy of the typical Liberty without the mark yosys does take dalyx_detff_1
   * - 3
     - The set-up bisection and its second simulation count a capture as correct only if Q takes the right value and CLK to Q stays within 10% of the delay with early data.
     - the characteriser's constraint check
     - built. char.measure.judge_capture counts a capture only when Q ends at the value, crosses mid-rail once and stays within 1.1 times the delay of the run with the data edge far away, for set-up and hold alike, in the bisection and in char.check
   * - 4
     - tdq is the least delay over the data offsets, taken for each clock edge and each data direction. The largest of these four is reported, and sg13g2_dfrbp_1 is measured the same way.
     - the noise bench
     - built. benches/noise/bench.py tests each clock edge and D direction at 16 offsets from 80 to 680 ps and reports the largest of the least delays, and sg13g2_dfrbp_1's two kinds on its rising edge the same way. ``make noise-second`` compares one of them with a deck of its own
   * - 5
     - The activity-1 pattern runs twice, once starting with 0 and once starting with 1, and the larger figure is reported.
     - the noise bench
     - built. benches/noise/bench.py runs the patterns a1_from_0 and a1_from_1 and takes the larger of each figure, as it does for the all-zeros and all-ones runs of activity 0

Review of the route change
--------------------------

The first route drew dalyx_clkinv_1 in 7 sites and did not finish dalyx_detff_1. Route became track assignment, and pins became single Via1 landings as in the kit's cells. R1 to R3 and R8 come from measurements of the first route and of the kit's cells, and R4 to R7 from a reading of the new plan against the rule values.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 12

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - covered here
   * - R1
     - The grid route drew dalyx_clkinv_1 in 7 sites against 3 for sg13g2_inv_1, and its joint problem for dalyx_detff_1 was unsat or undecided.
     - high
     - Route is track assignment. Each net picks one trunk and each terminal one branch from elements that the program has drawn and checked, and z3 sees only Booleans, exactly-one constraints and conflict clauses.
     - dalyx_clkinv_1 in 3 sites and dalyx_detff_1 in at most 29, clean in signoff drc, lvs, abutment, lef, original and pex
     - covered for dalyx_clkinv_1 (3 sites) and dalyx_detff_1 (26 sites), Route.Inverter and signoff in make check
   * - R2
     - Two Via1 access points a pin cannot fit an inverter in 3 sites.
     - high
     - A pin holds one Via1 landing on the technology LEF's Metal2 and Metal1 tracks, and no column is kept for it.
     - each pin's landings in the layout report, and signoff routed on the block
     - covered by the landing check of every Route case and the landings in doc/layout_report.md. The routed block is not built yet
   * - R3
     - Listing whole routes explodes with the branch choices of a net such as CLK.
     - high
     - Elements are listed, never whole routes: a Boolean a trunk or dogleg, and one a branch of a terminal, tied by implications.
     - the element and conflict counts in the layout report
     - covered for dalyx_clkinv_1 in doc/layout_report.md. dalyx_detff_1 had 2,550 to 2,930 elements and 0.77 to 1.08 million conflict clauses in the later runs of 2026-12-23, which are not committed as a report because the cell did not route
   * - R4
     - A gate contact in its own column cannot sit beside a drain strip that crosses the gap, and a lone pad is under the least Metal1 area.
     - high
     - Gate contacts may be shifted over a neighbouring column. Every element is drawn with its enclosures, end caps and least area and checked against the fixed shapes by the rule checker. Place keeps a gate beside such a strip far enough away to hold its pad.
     - the inverter route case, the rule checker's tests, and signoff drc on dalyx_clkinv_1
     - covered by Route.Inverter, the Rules tests and signoff drc in make check
   * - R5
     - Crossed pairings in the output mux ask two trunks to cross in one column.
     - high
     - Each signal net has a rank, and in every column whose PMOS and NMOS strips carry different signal nets the PMOS-side net ranks higher. A placement whose ranks can't hold is refused with the columns named.
     - a route case of the output mux, and dalyx_detff_1 clean in signoff
     - covered by Place.CrossingRanksAreRefusedWithTheColumns and Route.OutputMux in make check. Place keeps gates of two nets out of one column, so the mux is staggered with TLN and TUP on one CLK column, which the ranks allow. The pairing with the poly cut that the plan names, in the placement that Route.OutputMuxWithPolyCut sets, is unsat at the route pitch and is listed as a miss, and it stays open in signoff/pending
   * - R6
     - A landing beside another net's Metal2 passes a Metal1 test but leaves the block router too little Metal2 space.
     - medium
     - Each landing is drawn with the router's Via1 and a Metal2 piece of the least width, and checked against the cell's own Via1 and Metal2.
     - a route case with a landing beside a Metal2 branch, and signoff routed on the block
     - partly. The landing pieces take part in every conflict check. Route.LandingBesideMetal2 and Route.CrossingOnMetal2 are listed misses in tests/cases/route_misses.txt
   * - R7
     - Place ignored where a landing must sit, so a left-packed inverter could not route.
     - medium
     - Each pin's landing is a place variable on the Metal2 grid, within a set distance of one of the pin's own columns. Route offers the landings on every Metal2 track near the net as well.
     - the inverter and lone-gate route cases, and each pin's landings in the layout report
     - covered by Route.Inverter and Route.PinOnLoneGate in make check
   * - R8
     - Widening adds no lane where a column is full.
     - high
     - Place bounds the nets and the strip tracks at every diffusion column. Route asks under one assumption a diffusion column, the unsat core names the full ones, and place lowers the bound there and widens by a site, at most four times.
     - a route case that is unsat for capacity and names the column, and the crossing counts of dalyx_detff_1 in the layout report
     - covered by Route.TooFewTracksFailsAfterFourRetries. Place now bounds every gate column too, since a net at a lone gate, such as D, was counted at no diffusion column. The nets crossing every column boundary of both cells are in doc/layout_report.md beside the Metal1 and Metal2 lanes there

Findings while drawing dalyx_detff_1
------------------------------------

Routes of dalyx_detff_1 that answered unsat were taken apart in a copy of the program outside the repository. It asked z3 for the least set of nets that can't be routed together, and for the fewest conflicts that a route of those nets must break. Each finding below came from one such answer. D1 to D4 changed the program, and D5 is still open. None of them eases a rule. D1 departs from the plan's nine tracks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20 16

   * - #
     - failing case
     - fix
     - covered by
     - covered here
   * - D1
     - Tracks laid from the rail at 0.34 um leave five tracks between the strips of two one-contact devices, since a strip's end caps reach the second track from each rail. At the first placement of 25 sites the latch and data chain need five.
     - A strip with one contact is covered by Metal1 with its end caps across the column, and the tracks are laid from the first track that clears a lone NMOS contact. The row then holds eight tracks, and six lie between one-contact strips.
     - signoff drc on a cell with one-contact strips
     - covered. dalyx_detff_1, whose narrow fingers have one-contact strips, is clean in signoff drc in make check
   * - D2
     - A column whose NMOS and PMOS strips carry one net, such as an inverter's output, joins both strips to its trunk on Metal1 and closes the column to every other trunk.
     - Route offers Metal2 between the two strips, so that the net's trunk needs only one of them on Metal1.
     - a route case that uses it
     - covered by Route.WallCrossedOnMetal2, a placement that the test sets, where the wall's rows join through Metal2 so that two nets pass on Metal1
   * - D3
     - A Via1 pad centred on a one-contact strip took the first track of the gap, and a short trunk whose strips were joined only on Metal2 was under M1.d. The program's final check found the second on the DR net.
     - The pad on a short strip lies along it, flush with its side toward the gap, and grows toward the rail until it meets M1.d. A short trunk of a net without a strip of the least area grows to it, and no trunk comes closer than half of M1_b to a cell side. Route also checks each element's pieces against each other.
     - the route cases, and signoff drc and abutment on dalyx_clkinv_1
     - covered by every Route case and by signoff in make check
   * - D4
     - Place ignored the order that strips impose on trunks. The least unsat net sets at 25 sites were N1, N3 and N4, then N1, N2 and N3, then CLK, N3, CLKB, UP and X in the output mux. In each, one net must lie below a trunk at one column and above it at another.
     - Place keeps the net of an NMOS strip below every trunk that passes its column and that of a PMOS strip above, or one of them at a column whose strips carry one net. The options key strip_crossings lets that many trunks pass on the wrong side, and each such column counts two more tracks for the Via1 pad of the Metal2 branch. Compaction now gives that pad its room from a gate contact pad on the next track, where place used to keep the gate columns 0.37 um away. If no placement keeps the bound, place says so and leaves Metal2 to cross any strip.
     - a placement that keeps the bound and one that must leave it
     - covered by Place.StripsStayOutermostWhereTheyCan. The output mux needs one crossing
   * - D5
     - At the least gaps between columns the route of dalyx_detff_1 stays unsat at 25 to 29 sites. A copy of the program that set one placement 34 sites wide, with 85 nm more in every gap and the rest of the slack where z3's model left it, found a route in 13 s. A fixed 85 to 175 nm more in every gap, at the least width that holds it, stayed unsat. The routed model had 430 nm in every gap beside a contacted strip and 545 to 550 nm beside the two crossed columns, where the fixed margins had left 430 nm.
     - Route on columns at the route pitch, where the gaps do not bind, and set every gap afterwards by compaction from the shapes that route chose (the review of the compaction change below)
     - dalyx_detff_1 clean in signoff
     - covered. dalyx_detff_1 routes at the route pitch and compacts to 26 sites, clean in signoff's drc, lvs, abutment, lef, original and pex in make check

Review of the compaction change
-------------------------------

Routes of dalyx_detff_1 stayed unsat at the least gaps between columns over three rounds of place changes. The plan now routes on columns without x, in z3's finite-domain solver, and sets x afterwards by compaction. One reviewer who had no part in the change read it against the rule values and the kit's sg13g2_inv_1, and a diagnosis run and a prototype of compaction in copies of the program gave the rest. No rule was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 20 16

   * - #
     - failing case
     - fix
     - covered by
     - covered here
   * - C1
     - With Gat_b dropped from compaction, the program's own whole-cell check would still stop the fault's build before the GDS, which counts as no catch, and slack left by z3's model could keep the stacked gates legal. Gates of different nets allowed to touch merge into one legal gate that only LVS sees.
     - Draw writes its findings to the cell's report and a make step after drawing fails on them, so a build that draws only still reaches the kit's deck. At the proved width every column is set to its least x by a longest-path pass, and poly of different nets keeps a grid step apart apart from Gat_b.
     - the poly_spacing fault with dalyx_detffc_1, and a compaction case where the least x does not depend on z3's model
     - partly. scripts/check_findings.py is the make step (tests/test_check_findings.py), and Compact.LeastXDoesNotDependOnTheModel covers the least x. The fault poly_spacing reaches the kit's deck with dalyx_detffc_1 and fails it on Gat.b, and row 2 of the first review says why signoff does not count it yet
   * - C2
     - A landing fixed to its column leaves the Via1 no room where the columns lie off the 0.48 um grid, and dalyx_clkinv_1 would grow to 4 sites.
     - A landing's pad, Via1 and Metal2 piece hang on its own x, a multiple of 0.48 um within 0.105 um of its column, and route checks them at both ends of that window.
     - a landing that must leave its column, and dalyx_clkinv_1 in 3 sites
     - covered by Compact.LandingLeavesItsColumnForTheGrid and Route.Inverter, and dalyx_clkinv_1 is 3 sites in doc/layout_report.md
   * - C3
     - Place came down to its first unsat in 11 whole-cell questions of 3 to 70 s for dalyx_detff_1, and a retry started again from the top.
     - Place finds the first column count that holds and halves the distance to the least count a fixed number of times, with no final unsat. A retry starts from the count the last placement reached.
     - draw times in build/report and the layout report
     - covered by the z3 calls in doc/layout_report.md. Drawing both cells within the budget stays in signoff/pending
   * - C4
     - A trunk that ends over a neighbouring column, where a shifted contact sits, could miss a clause with another net's strip bar on that column, and compaction must then part two rectangles on one column.
     - Route checks elements at the route pitch by their shapes, so a trunk ending over a column meets every element there. Compaction leaves facing edges on one column at the offsets that route checked.
     - a trunk ending over a shifted contact beside another net's strip, routed and compacted
     - covered by Route.TrunkEndsOverShiftedContact
   * - C5
     - With 0.8 um between all columns the route of dalyx_detff_1 was still unsat. No column held more nets than free tracks, but D's lone gate can be contacted on four tracks only, and its landing's pad blocks the next track, which place counted nowhere.
     - Place counts a landing as one more track where two or more nets meet, at a column of the pin's net or beside its ends. At a gate column the gate's own net, with a landing counted there, must fit on the tracks where the gate can be contacted. Route offers a landing at every column of a pin's net, on a straight trunk, on either run of a dogleg, on a branch or on the net's strip.
     - a case just at the bound that routes and one just past it that place refuses naming the columns, a gate whose contactable tracks are fewer than its free ones, and a pin whose only landing lies on a dogleg's second run
     - covered by Place.LandingJustAtTheTrackBound, Place.LandingJustPastTheTrackBound, Place.GateCountsItsContactableTracks and Route.LandingOnlyOnDoglegSecondRun. The blocked track counts only where another net meets it, because dalyx_clkinv_1's gate can be contacted on one track and its pin is alone there
   * - C6
     - z3's default solver left route questions of dalyx_detff_1 undecided for 10 to 27 minutes that its finite-domain solver decided in 8 to 200 s.
     - Route asks z3's finite-domain solver (QF_FD). Each cell's route_rlimit is set again from counts measured on it.
     - the route questions of both cells with their counts in the layout report and the options files
     - covered for dalyx_clkinv_1 (its options file and doc/layout_report.md). The answers for dalyx_detff_1 are in signoff/pending
   * - C7
     - A prototype compacted one route of dalyx_detff_1 from 62 to 27 sites with no error in the kit's deck, and dropping M1_b, Cnt_f, Gat_b, Gat_d or Act_b made the deck report each.
     - none needed
     - dalyx_detff_1 drawn and clean in signoff, with its width in the layout report
     - see signoff/pending and doc/layout_report.md for the width this program reaches
   * - C8
     - Least area held per rectangle widened two gaps, and counted on a lone rectangle it let a trunk and its pad break M1.d. Spacing edges that another shape of the same layer covers cost two sites. Gat_d between a gate and an Activ it does not cross was missing. Corner spaces applied in full along x cost 0.27 um.
     - Least area is checked on merged polygons and made up in further rounds. A gap that a third shape of the net covers is not spaced. Gat_d is in the list. Corner spaces use the rest of the rule along x, from the fixed y distance.
     - a short trunk and its pad reaching M1_d after a round, and an edge covered by a shape of the same layer
     - covered by Compact.TouchingPiecesReachTheLeastArea, Compact.CoveredEdgeIsNotSpaced and Compact.DifferentNetsKeepExactlyTheirSpace
   * - C9
     - A placement of dalyx_detff_1 that meets every bound stays unsat on Metal1, because CLK's gate contacts can't all reach one Metal1 trunk.
     - Route offers horizontal Metal2 trunks on tracks at Mn_a + Mn_b, joined to each terminal by one Via1, and tightens their count before the Via1 count.
     - a route case that passes a full column only on a Metal2 trunk, whose trunk is a Metal2 obstruction in the LEF
     - covered by Route.Metal2TrunkPassesFullColumn, and by Route.WallCrossedOnMetal2 for the order of tightening. The Metal2 trunk count of each cell is in the layout report
   * - C10
     - A landing checked with a Metal2 piece of 0.20 by 0.29 um passed beside a Metal2 trunk 0.04 um from the router's real piece of 0.20 by 0.72 um.
     - Each landing is checked with the router's Via1 and a centred Metal2 piece of the least width and area, 0.20 by 0.72 um.
     - a landing between two Metal2 bars of another net 0.67 um away, which routes, and 0.665 um away, which is refused
     - covered by Route.LandingBetweenMetal2Bars
   * - C11
     - A landing could merge with its own net's Metal2 trunk, but the LEF writes every cell Metal2 as an obstruction, so the router's Via1 there can't reach the pin.
     - The landing's pieces are checked against every Via1 and Metal2 of the cell as another net's, with the full Mn_b and no merging. A pin whose every landing meets its own net's Metal2 trunk is refused with its name.
     - a pin whose Metal2 trunk takes another landing, and one refused with its name
     - covered by Route.Metal2TrunkPassesFullColumn (the landing keeps Mn_b from the pin's own trunk) and Route.OwnMetal2TrunkRefusesItsLanding
   * - C12
     - The block's power grid puts Metal2 on the rails up to 0.22 um from their centre wherever a stripe crosses them. A cell Metal2 0.30 um from a rail would break Mn.b or short to the supply.
     - All of a cell's Metal2 keeps 0.43 um, half the rail plus Mn_b, from the cell's top and bottom edges, which leaves seven Metal2 tracks.
     - signoff routed and drc on the block
     - partly. Route drops every element whose Metal2 leaves that band, and Route.Metal2TrunkPassesFullColumn checks its trunk against it. The block is not built yet

The outline of every cell moved from prBoundary.drawing to prBoundary.boundary (189/4), where the kit's cells draw theirs, since the kit's density deck takes any prBoundary.drawing shape as the chip's area. Kit.ReadsInstalledKit and Gds.RoundTripThroughKlayout cover it.

Two choices were made while building compaction that the plan does not name. A trunk of one column that a net needs for its least Metal1 area is drawn short, and compaction gives its two ends variables of their own and the length that reaches the least area by itself, so that it grows on whichever side has room. And since route does not see what compaction can pack, the cell is routed and compacted again a fixed number of times (tighten_steps), each time without every route element that held a wide gap before, and the narrowest clean cell is kept. dalyx_clkinv_1 needs both to stay at 3 sites: its first route left it at 4.

Faults found in built cells
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 12

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - covered here
   * - B1
     - dalyx_detffp_1 missed a falling-edge 1 at ss below 125 C, as MP3 left X near mid-rail against MP4.
     - high
     - Stacks on N2 and N4 drive X to the rail that both latches hold.
     - make capture
     - covered, every row passes
   * - B2
     - The Liberty missed its cells by 5 to 9% where the characteriser's 10 ps step and 1.3 ns phases showed.
     - medium
     - Arc runs step 2 ps, and D moves 1.5 ns before the clock ramp.
     - make recheck
     - covered, every row passes
