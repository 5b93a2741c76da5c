# CI time

CI must end within 60 minutes on a machine with two cores, and the plan asks for cuts once a measured run passes 50 minutes. This page sets the plan's estimate for ten cells beside what you get today with four.

## The measured run

The figures below come from one run of `.ci/run` on a clean clone of commit 7bdad8d, with an empty HOME and a bare environment, pinned to two cores of an 8-core machine by taskset while other work used the other six. Each line of its output was stamped with the seconds since the start. The run ended with exit 0 and SIGNOFF OPEN after 2376 s (39.6 min).

`make` runs two jobs at a time, so draws, extractions, characterisation, the block and the tests overlap. The table gives each step's span in seconds from the start.

| step | plan's estimate, ten cells | from | to | measured, four cells |
|---|---|---|---|---|
| install and build dalyx | 3 min | 0 | 31 | 0.5 min. The packages were already on the machine, so apt only checked them |
| draw | 3 min | 31 | 478 | dalyx_detff_1 took 333 s, dalyx_detffc_1 251 s and dalyx_detffp_1 195 s, each on one core, and dalyx_clkinv_1 0.2 s |
| extract | 1 min | 365 | 1189 | a few seconds a cell, each when a job slot was free. dalyx_detffc_1 waited from 478 s to 1188 s behind the characterisations of the other cells |
| characterise at two corners | 20 min | 368 | 1727 | 22.6 min. The eight cell and corner runs took 2404 s of one core together, from 4 s (dalyx_clkinv_1) to 446 s (dalyx_detffc_1 at tt). Arc runs step at most 2 ps (doc/characterisation.md) |
| route the block | 5 min | 1189 | 1289 | 1.7 min, on one thread beside the characterisation |
| C++ and Python tests, keeper-second | 2 min | 760 | 817 | 1.0 min, in a job slot between two characterisations |
| capture bench | | 1257 | 1281 | 0.4 min, seven rows |
| DET constraint check | | 1707 | 1801 | 1.6 min, each corner after its Liberty |
| Liberty re-simulation | | 1727 | 1840 | 1.9 min, nine rows |
| block-sim | | 1840 | 1840 | under 1 s |
| signoff run | 25 min | 1840 | 2376 | 8.9 min. arcs takes 138 s, and the three faults 397 s side by side. mp4_gate redraws dalyx_detffp_1, and poly_spacing redraws dalyx_detffc_1 |
| total | 59 min | 0 | 2376 | 39.6 min |

The run stays under the plan's 50 minute mark by 10.4 min. In the run of commit a3c8c9b on the same setup (1759 s), the characterisation spanned 15.9 min and its eight runs 1599 s of one core. Its arc runs now step at most 2 ps instead of 10 ps, and its DET arc phases are 1.5 ns longer, which adds about 800 s of one core. The later run of commit 90b7ee1 took 1525 s (25.4 min). The earlier runs of commits 87033bb (3555 s) and c47b9a4 (3445 s) took longer still, mostly in the draw of dalyx_detffp_1 (691 s in the run of c47b9a4).

## The run before dalyx_detffc_1

An earlier run of `.ci/run` on commit 86cebdd, with three cells and no block, took 3011 s (50.2 min) on the same setup.

| step | measured, three cells |
|---|---|
| install and build dalyx | 1.0 min |
| draw, picture and extract | 15.7 min. dalyx_detffp_1 and dalyx_detff_1 are drawn side by side, and dalyx_detffp_1 alone takes 15.6 min |
| characterise at two corners | 14.9 min. tt took 413 s and ss 481 s, one after the other, with two workers |
| C++ and Python tests | 0.4 min |
| keeper-second and the DET constraint check | 1.1 min |
| signoff run | 17.0 min. The fault mp4_gate redraws dalyx_detffp_1 and takes 875 s of it, and arcs takes 147 s |
| total | 50.2 min |

## Characterisation alone

One full characterisation of dalyx_clkinv_1, dalyx_detff_1 and dalyx_detffp_1 with 5 by 5 delay tables made 1292 ngspice runs at tt and 1233 at ss.

| run | tt | ss |
|---|---|---|
| two cores (taskset -c 6,7, --jobs 2) | 471 s | 398 s |
| eight cores (--jobs 8) | 128 s | 133 s |
| inside the CI run of commit 86cebdd | 413 s | 481 s |

## Cuts

The run of commit 86cebdd passed 50 minutes, so the plan's first cuts were taken. Delay and slew tables are now 4 by 4, and the set-up search runs over 1.7 ns instead of 2 ns, which takes 9 bisection steps instead of 10 at the same resolution of a third of 10 ps. The hold search can't be cut the same way, because the holds of the Liberty span -1.23 ns to 0.31 ns and a 9-step window is 1.7 ns wide. After the cuts, `signoff run signoff/dalyx.toml --only logic,liberty,arcs,rebuilt` still passed every item of the three cells but the leakage state of dalyx_detffp_1 that signoff/pending already holds, so both cuts are kept.

The cuts save about a tenth of the ngspice runs, so about 1.5 minutes on two cores. The largest items are still the draws of the flip-flops and the faults' redraws, and neither is a cut that the plan names.
