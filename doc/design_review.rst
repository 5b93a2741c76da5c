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
     - not yet, with dalyx_detffp_1, the characteriser and the benches
   * - 2
     - The poly_spacing fault would pass DRC. With the spacing rule removed, stacked gates merge into one legal gate that only LVS sees.
     - high
     - A separate non-overlap rule between poly of different nets stays outside the patch and never binds in a correct cell. The fault arrives with dalyx_detffc_1, whose three-state slaves hold the first stacked gates.
     - the fault poly_spacing, which must fail drc
     - not yet, with dalyx_detffc_1
   * - 3
     - The noise bench began from whatever state the operating point chose, so one activity-0 run flipped Q at its first edge and raised peak_a0 and slope_a0.
     - medium
     - An 8-bit warm-up drives both data values through both clock phases before the measurement window opens.
     - the noise bench, and a test that the all-zeros and all-ones figures do not depend on the start state
     - not yet, with the noise bench
   * - 4
     - An undecided solver answer could be hidden. A route that stopped at its rlimit made place widen the cell, and the wider problem then passed.
     - medium
     - Any unknown answer ends the program at once with a non-zero exit. Only unsat widens the cell, at most four times. No call asks for a proved optimum.
     - the solver unit tests, one with a tiny rlimit that must exit non-zero and one where unsat widens and then fails after four tries
     - covered by Solver.TinyPlaceRlimitIsUndecided, Solver.ProgramReportsUndecided and Solver.WideningStopsAfterFour in make check
   * - 5
     - The planned DET constraint check breaks at zero and negative table values, and nothing checked recovery, removal or pulse width.
     - medium
     - The data edge is moved towards the clock edge by the larger of 30% of the value's magnitude and 10 ps, with a bisection resolution of a third of that. The check also covers recovery, removal and the least pulse width, at one grid point per table at every corner.
     - the project's constraint check, with tests at a negative, a zero and a positive value
     - not yet, with the characteriser
   * - 6
     - Flat placement of dalyx_detff_1 did not decide within its count limit, and an unknown answer fails the build.
     - high
     - Place works on groups of at most eight fingers. Width falls one site at a time by decision queries until the first unsat. Each cell's rlimit comes from a measured count with a margin.
     - the per-cell rlimit counts and the draw time in the layout report
     - partly. Place of dalyx_detff_1 decides (21 slots, three of them for the pin bars, proved by an unsat at 20 with 4.5 million rlimit), but its joint route does not decide within its rlimit, so its draw time is not known (signoff/pending). dalyx_clkinv_1 is drawn in about 1 s (doc/layout_report.md)
   * - 7
     - Place packed gates at the contacted pitch where route could not reach them, and input pins had too little Metal1 for two Via1 access points.
     - high
     - Place and route share one column model. Gate columns that take Metal1 or a Via1 keep M1_b to their neighbours, and pin columns keep room for two access points. Route may jog in poly in the channel or branch on Metal2.
     - signoff drc, lvs and lef on dalyx_clkinv_1 and dalyx_detff_1, and later on every cell and the routed block
     - covered for dalyx_clkinv_1 by signoff drc, lvs and lef in make check. dalyx_detff_1 is not drawn yet (signoff/pending). Pin bars are kept in one empty slot per pin, at least two, at the cell's right end, and poly jogs are not offered to route yet
   * - 8
     - Characterisation was estimated at 10 minutes but needs about an hour on 2 cores as first planned.
     - medium to high
     - Each ngspice run holds one grid point. Constraint tables are 2 by 2, the own check runs at one grid point per table, and extraction is C only. The CI budget is fixed from a timed run of dalyx_detff_1.
     - a timed characterisation of dalyx_detff_1 at both corners, and CI's total time
     - not yet, with the characteriser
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
     - not yet, with dalyx_detffp_1 and the characteriser

Second review
-------------

A second review of the plan raised five cases. None of them is built yet. Each stands in signoff/pending under its own key until the part it belongs to lands, and the rule below is what that part must follow.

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
     - not built yet
   * - 3
     - The set-up bisection and its second simulation count a capture as correct only if Q takes the right value and CLK to Q stays within 10% of the delay with early data.
     - the characteriser's constraint check
     - not built yet
   * - 4
     - tdq is the least delay over the data offsets, taken for each clock edge and each data direction. The largest of these four is reported, and sg13g2_dfrbp_1 is measured the same way.
     - the noise bench
     - not built yet
   * - 5
     - The activity-1 pattern runs twice, once starting with 0 and once starting with 1, and the larger figure is reported.
     - the noise bench
     - not built yet
