# Characterisation

char/ is the characteriser of the library. It runs ngspice on the netlist that `signoff extract` writes for each cell (build/extracted/CELL.spice, with wiring capacitance and no resistance) and writes Liberty at two corners. It never characterises a schematic. char.verilog then writes each cell's Verilog model from the typical Liberty, and char.check tests the DET set-up, hold and pulse-width figures again, since signoff does not simulate the constraints of a cell with clocked_on_also.

| corner | models | supply | temperature | Liberty |
|---|---|---|---|---|
| tt | mos_tt | 1.20 V | 25 C | build/lib/dalyx_typ_1p20V_25C.lib |
| ss | mos_ss | 1.08 V | 125 C | build/lib/dalyx_slow_1p08V_125C.lib |

The corners match the kit's typical and slow Liberty. Units and thresholds are the kit's too: ns, pF, pJ for internal energy and pW for leakage, delays at 50%, slews from 20% to 80%. Every input edge is a straight ramp whose 20% to 80% time is the table's index.

## Running it

`make` extracts every cell and characterises each cell at each corner in a run of its own, which starts as soon as that cell is extracted. So a core that has finished its draws does not wait for the slowest one. The runs write build/char/CORNER/CELL.json, and char.merge joins them in the order of CELLS into the corner's Liberty and build/char/CORNER.json. `make` then writes the Verilog models. You can also run one cell, or several cells together.

    python3 -m char --corner tt --jobs 1 --work build/char/cells/dalyx_detff_1 \
        --results build/char/tt/dalyx_detff_1.json dalyx_detff_1
    python3 -m char.merge --corner tt --results build/char/tt.json \
        --liberty build/lib/dalyx_typ_1p20V_25C.lib build/char/tt/dalyx_clkinv_1.json build/char/tt/dalyx_detff_1.json

Give the characteriser --results, --liberty or both. char.merge stops with exit 1 on a missing or garbled file, a cell given twice, or a file of another corner.

Each ngspice run holds one grid point of one arc and runs on one thread. A pool of --jobs workers runs them, and every worker has its own run folder (WORK/CORNER/workerN), where each run's deck, log and waveforms stay. Every run is printed as it ends, with its count against the total. A failed run, an ngspice error, an unparsed line of output, a missing netlist or a cell that does not capture where it must stops the characteriser with exit 1, after every other task has ended, and each failed task is named.

Delay and slew tables are 4 by 4 and the set-up window 1.7 ns wide, the plan's first cuts of the CI time (doc/ci_time.md). With them, the runs of `python3 -m char` on 2026-12-25 made these ngspice runs, each cell and corner on one worker of an 8-core machine with up to eight side by side. Those runs wrote lib/ and doc/characterisation_summary.md.

| cell | runs at tt | time at tt | runs at ss | time at ss |
|---|---|---|---|---|
| dalyx_clkinv_1 | 18 | 6 s | 18 | 6 s |
| dalyx_detff_1 | 535 | 450 s | 520 | 437 s |
| dalyx_detffp_1 | 610 | 402 s | 596 | 378 s |
| dalyx_detffc_1 | 558 | 461 s | 535 | 459 s |

Before the cuts, with 5 by 5 tables and the three cells of that time, 1292 and 1233 runs took 471 s and 398 s on two cores (taskset, --jobs 2).

| command | does |
|---|---|
| `make` | builds build/lib/*.lib, build/verilog/*.v and build/char/CORNER.json |
| `make views` | copies the built Liberty and Verilog to lib/ and verilog/, which signoff's rebuilt check compares with the built ones |
| `make constraint-check` | runs char.check at tt and ss (part of `make check`) |
| `make summary` | writes doc/characterisation_summary.md from build/char/*.json |
| `python3 -m char.hold_study --jobs 8` | writes char/clock_limits.toml and doc/clock_hold_study.md |
| `make recheck` | runs char.recheck, which re-simulates delays, slews and pulse widths of both Liberty files with 4 ns phases, 1 ps steps and both histories of Q (part of `make check`, README) |
| `python3 -m char.pulse_scan --jobs 8` | scans every CLK pulse width from 25 ps to 1.5 ns in 25 ps steps, and in 2 ps steps over the 500 ps above the Liberty's value, and writes doc/pulse_scan.md. It exits 1 when a scanned width above the Liberty's value fails |

## What each run measures

| figure | run |
|---|---|
| delay and slew, combinational | A rises and then falls at the grid's slew with the grid's load on Y |
| delay and slew, DET | four CLK edges at the grid's slew, the second and fourth of the arc's direction. D rises 1.5 ns before the CLK ramp of the second edge starts and falls 1.5 ns before that of the fourth, so Q rises at one and falls at the other. The third edge goes the other way with D equal to Q and must leave Q alone. Each phase lasts two CLK ramps, the settle time of the load and 1.5 ns |
| slowest side state | each arc runs once for every side state that the cell lists, and each output edge takes the figures of the state with the largest delay. None of the four cells has a side input yet |
| internal energy of an arc | energy from the cell's own supply over the edge's phase, less the leakage read at the end of the phase and, on a rising output, less C V squared of the load. The DET cells have one table for both clock edges, the mean of the two |
| internal energy of a clock edge that leaves Q alone | four CLK edges with D held high, and four with D held low, with 1 fF on Q. The first two capture D, and the third and fourth leave every node where it was |
| internal energy of D | D rises and falls with CLK held high and held low |
| pin capacitance | charge from the pin's source over the edge, divided by VDD, at the second slew. CLK is taken from edges that leave Q alone |
| set-up and hold | bisection of the data edge's distance from the clock edge, with 1 fF on Q (below) |
| least CLK pulse width | a scan down the width of two CLK pulses, each of which must write the latch that opens during it, with a bisection of the first step that fails, with 1 fF on Q (below) |
| leakage | the state is reached by a capture that changes Q, and the supply current is read after the cell's settle time |

dalyx_detffp_1 fails its hold at a falling edge with D rising, at tt and ss, and its high CLK pulse width at ss, when Q carries 6 fF instead, in a probe run of char.check on 2026-12-25 whose script is not in the repository.

A capture counts only when Q ends at the captured value, crosses mid-rail once after the clock edge and reaches it within 10% of the CLK to Q delay that the same run gives with the data edge far away (1.5 ns before the clock edge for set-up, 1 ns after it for hold). Set-up is searched between 1.5 ns and -0.2 ns and hold between 1 ns and -2 ns. The bisection takes a fixed count of steps, which brings each window down to a third of 10 ps or less (9 steps for set-up, 10 for hold), and the Liberty holds the last passing value.

Pulse width is not bisected from its ends, because a cell whose output follows the second edge of the pulse can fail in a band of widths and work again below it, where that edge meets Q's own edge and turns Q back across mid-rail. A bisection can land in the band that works below and write a width that fails. The scan of doc/pulse_scan.md finds no such band in the cells drawn now. The search therefore steps down from 1.5 ns in 25 ps and bisects only the first step that fails, in 3 steps. Every scanned width above the Liberty's value works. A pulse search makes at most 64 runs, so the total that the characteriser prints is an upper bound. Set-up and hold tables are 2 by 2, with D slews of 0.05 and 0.5 ns against CLK slews of 0.05 ns and the cell's CLK max_transition.

Runs use Gear integration, because the trapezoidal rule made the supply current ring by about 1.7 uA over the long steps of a leakage run.

| runs | longest time step |
|---|---|
| arcs (delay, slew and energy), and the inverter's pin capacitance | 2 ps. Against 0.2 ps steps it moves an output slew by 0.1 ps, where 10 ps moved the Y fall slew of dalyx_clkinv_1 at 0.1 ns and 1 fF by 2.3 ps. These figures come from a probe run on 2026-12-25 of that arc and of dalyx_detff_1's CLK fall arc at tt, 1 ns and 1 fF, whose script is not in the repository |
| set-up, hold, pulse width, and the DET cells' runs of CLK and D alone | 10 ps |
| leakage | a thousandth of the settle time |

ngspice 45 sometimes stops with 'timestep too small' at a breakpoint of a source, with a step near 1e-24 s. In a second probe run that day, whose script is not in the repository either, 30 of 192 DET arc runs with 2 ps steps stopped so, and all 30 ran through at 1.8 ps. Such a run is made once more with 0.9 of its longest step, as RUN_again beside the first run's files, and a second stop fails the characteriser.

### Table indices

| cell | input slews (ns) | loads (pF) |
|---|---|---|
| dalyx_clkinv_1 | 0.02, 0.1, 0.35, 1.0 | 0.001, 0.01, 0.04, 0.15 |
| dalyx_detff_1 | 0.02, 0.0737, 0.271, 1.0 | 0.001, 0.01, 0.04, 0.15 |
| dalyx_detffp_1 | 0.02, 0.0431, 0.0928, 0.2 | 0.001, 0.006, 0.02, 0.06 |

The last CLK slew of a DET cell is its CLK max_transition. D takes slews up to 1 ns. The loads of dalyx_detffp_1 stop at 0.06 pF.

## CLK max transition

In both DET cells CLK alone opens one latch and closes the other, so on a slow clock edge both sampling paths conduct for a while. The hold of dalyx_detffp_1 grows with the CLK slew, while that of dalyx_detff_1, counted from the clock's 50% point, falls further below zero. char.hold_study finds the hold of both edges and both data directions at CLK slews from 0.05 to 1 ns at tt and ss, and takes as the CLK max_transition the largest slew at which every hold stays below the cell's own CLK to Q delay, so that one flip-flop can drive the next directly. Its results are in doc/clock_hold_study.md and its limits in char/clock_limits.toml, which the characteriser reads.

| cell | CLK max_transition (ns) |
|---|---|
| dalyx_detff_1 | 1.0 |
| dalyx_detffp_1 | 0.2 |
| dalyx_detffc_1 | 1.0 |

dalyx_detffp_1 is limited at tt, where its hold at a 0.5 ns clock slew (396 ps) already exceeds its CLK to Q delay (353 ps). dalyx_detff_1 meets the rule at every slew of the study, whose largest is 1 ns, because the set-up and pulse-width searches start 1.5 ns from the clock edge and a 2 ns CLK slew needs more than that at tt.

## Leakage of the DET cells with slow nodes

With CLK low and Q high, X of dalyx_detffp_1 keeps no steady level (design review, finding 10). Its leakage is read at the settle time that doc/detffp_leakage.md states, 10 us after the last input change, for every state of the cell.

dalyx_detffc_1 is read at 10 us too. The slave that is off leaves its stack nodes floating, and they drift for microseconds. In a probe run on 2026-12-24 that called char.measure.det_leakage on build/extracted/dalyx_detffc_1.spice at tt with settle times of 100 ns, 1 us, 10 us and 100 us (the probe script is not in the repository), three states read 212 to 990 pW at 100 ns, where signoff's operating point gives 295 to 321 pW. At 10 us every state lies within 4% of its value at 100 us.

| state (CLK, D, Q) | 100 ns | 1 us | 10 us | 100 us |
|---|---|---|---|---|
| 0 0 0 | 748 pW | 319 pW | 283 pW | 294 pW |
| 0 0 1 | 819 pW | 302 pW | 256 pW | 255 pW |
| 0 1 0 | 990 pW | 352 pW | 303 pW | 302 pW |
| 0 1 1 | 418 pW | 249 pW | 235 pW | 235 pW |
| 1 0 0 | 398 pW | 328 pW | 308 pW | 307 pW |
| 1 0 1 | 212 pW | 261 pW | 286 pW | 286 pW |
| 1 1 0 | 335 pW | 337 pW | 337 pW | 337 pW |
| 1 1 1 | 493 pW | 274 pW | 250 pW | 249 pW |

The other cells settle by 100 ns.

The same drift slows CLK rise to Q fall of dalyx_detffc_1 the longer CLK stays still before the edge. A probe run on 2026-12-25 took char.recheck's bits at 0.02 ns and 1 fF with 1 ps steps and longer or shorter phases (the probe script is not in the repository).

| phase | 1.35 ns | 2 ns | 4 ns | 10 ns | 40 ns |
|---|---|---|---|---|---|
| tt (ps) | 41.3 | 41.7 | 42.0 | 42.5 | 42.9 |
| ss (ps) | 63.6 | 65.6 | 66.8 | 67.8 | 68.8 |

The Liberty's 41.8 ps at tt and 66.3 ps at ss lie within 5% or 2 ps of every column. With 10 ps steps the same probe read 2.4 ps more at 1 us phases than at 40 ns at tt, and 3.9 ps more at ss. So a CLK held for a microsecond before a rising edge makes this delay about 8% (tt) and 10% (ss) longer than the Liberty, which signoff/pending lists.

## The DET constraint check

signoff does not simulate the constraints of a cell with clocked_on_also, so char.check does. For every set-up and hold table of each DET cell in a Liberty file, it takes the entry at the largest D and CLK slews and runs three captures: one with the data edge far away for the reference delay, one with the data edge at the Liberty value, which must capture, and one with the edge moved by the larger of 30% of the value's magnitude and 10 ps to the side that breaks the constraint, which must fail. A larger set-up, hold or pulse width is always the safer one, so the move subtracts (a hold of -339 ps is tried again at -441 ps). The two least CLK pulse widths are checked the same way. It prints a line for every table and exits 1 if any fails.

A check that is known to fail stands in tests/cases/constraint_misses.txt with its reason, and is printed as a listed miss that does not fail the run. Only a check whose Liberty value works and whose moved value still works can be listed, since a value that fails is never excused. A listed check that passes, or one that did not run, fails the run, so the list only shrinks.

No check is listed now.

## Synthesis

Every DET cell is marked dont_use in both Liberty files. Yosys reads clocked_on but not clocked_on_also, so without the mark it maps ordinary rising-edge registers onto a DET cell. tests/test_dont_use.py synthesises single-edge registers with the kit's Liberty and each of the library's, and fails if a dalyx cell appears. It also shows the hazard on a copy of the typical Liberty without the mark.

## Verilog models

verilog/NAME.v is written by `python3 -m char.verilog` from the typical Liberty. The DET model takes D on both CLK edges and turns its state to x when a timing check fails. Its `specify` block holds the centre entry of each delay table and the largest entry of each set-up, hold and pulse-width table.
