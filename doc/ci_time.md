# CI time

CI must end within 60 minutes on a machine with two cores, and the plan asks for cuts once a measured run passes 50 minutes. This page sets the plan's estimate for ten cells beside what you get today with four.

## The measured run

The figures below come from one run of `.ci/run` on a clean clone of commit c47b9a4, with an empty HOME and a bare environment, pinned to two cores of an 8-core machine by taskset while the other six were almost idle. Each line of its output was stamped with the seconds since the start. The run ended with exit 0 and SIGNOFF OPEN after 3445 s (57.4 min).

`make` runs two jobs at a time, so draws, extractions, characterisation, the block and the tests overlap. The table gives each step's span in seconds from the start.

| step | plan's estimate, ten cells | from | to | measured, four cells |
|---|---|---|---|---|
| install and build dalyx | 3 min | 0 | 43 | 0.7 min. The packages were already on the machine, so apt only checked them |
| draw | 3 min | 43 | 1033 | dalyx_detffp_1 took 691 s, dalyx_detff_1 500 s and dalyx_detffc_1 490 s, each on one core, and dalyx_clkinv_1 0.4 s |
| extract | 1 min | 735 | 1743 | a few seconds a cell, each when a job slot was free |
| characterise at two corners | 20 min | 742 | 2365 | 27.1 min. The eight cell and corner runs took 2678 s of one core together, from 3 s (dalyx_clkinv_1) to 492 s (dalyx_detffp_1 at tt) |
| route the block | 5 min | 1745 | 1883 | 2.3 min, on one thread beside the characterisation |
| C++ and Python tests, keeper-second | 2 min | 1220 | 1301 | 1.4 min, in a job slot between two characterisations |
| DET constraint check | | 2365 | 2464 | 1.7 min, both corners after the last Liberty |
| block-sim | | 2464 | 2464 | under 1 s |
| signoff run | 25 min | 2464 | 3445 | 16.4 min. arcs takes 270 s, and the three faults 710 s side by side. mp4_gate redraws dalyx_detffp_1, and poly_spacing redraws dalyx_detffc_1 and is followed by its stand-in, which built the program's tests twice, once without the fault |
| total | 59 min | 0 | 3445 | 57.4 min |

The run before it, on commit 87033bb with the tests after the characterisation, took 3555 s (59.3 min) on the same setup while other work used the other six cores. Its draws took 661 s, 544 s and 368 s. Draw and simulation times move by a tenth or more between such runs.

Two changes followed this run. The constraint check of each corner now starts as soon as its Liberty is written, and the stand-in of poly_spacing draws one small test case with a build of the program alone instead of building the program's tests.

The run stays under 60 minutes by 2.6 min, and it is 7.4 min over the plan's 50 minute mark. The draws of the flip-flops take 28 minutes of one core, and the faults' two redraws another 20, against the plan's 3 minutes for all ten cells. Those are the items to cut before more cells or the noise bench join CI, and plan:ci:time in signoff/pending holds this.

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
