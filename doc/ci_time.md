# CI time

CI must end within 60 minutes on a machine with two cores, and the plan asks for cuts once a measured run passes 50 minutes. This page sets the plan's estimate for ten cells beside what you get today with four.

## The measured run

The figures below come from one run of `.ci/run` on a clean clone of commit 87033bb, with an empty HOME and a bare environment, pinned to two cores of an 8-core machine by taskset while other work used the other six. Each line of its output was stamped with the seconds since the start. The run ended with exit 0 and SIGNOFF OPEN after 3555 s (59.3 min).

`make` runs two jobs at a time, so draws, extractions, characterisation and the block overlap. The table gives each step's span in seconds from the start.

| step | plan's estimate, ten cells | from | to | measured, four cells |
|---|---|---|---|---|
| install and build dalyx | 3 min | 0 | 53 | 0.9 min. The packages were already on the machine, so apt only checked them |
| draw | 3 min | 53 | 964 | dalyx_detffp_1 took 661 s, dalyx_detff_1 544 s and dalyx_detffc_1 368 s, each on one core, and dalyx_clkinv_1 0.3 s |
| extract | 1 min | 716 | 1466 | a few seconds a cell, each as soon as a job slot was free |
| characterise at two corners | 20 min | 721 | 2247 | 25.4 min. The eight cell and corner runs took 2493 s of one core together, from 3 s (dalyx_clkinv_1) to 465 s (dalyx_detffc_1 at tt) |
| route the block | 5 min | 1468 | 1587 | 2.0 min, on one thread beside the characterisation |
| C++ and Python tests | 2 min | 2247 | 2312 | 1.1 min |
| keeper-second and the DET constraint check | | 2312 | 2439 | 2.1 min |
| block-sim | | 2439 | 2440 | 1 s |
| signoff run | 25 min | 2440 | 3555 | 18.6 min. arcs takes 290 s, and the three faults 824 s side by side. mp4_gate redraws dalyx_detffp_1, poly_spacing redraws dalyx_detffc_1, and poly_spacing_test then builds the program's tests twice, once without the fault |
| total | 59 min | 0 | 3555 | 59.3 min |

From 2053 s to 2247 s only the ss run of dalyx_detffc_1 was left, so one core stood idle for 194 s. The faults end 104 s after mp4_gate's redraw, because poly_spacing_test starts only when poly_spacing has ended.

The run stays under 60 minutes by 45 s, and it is 9.3 minutes over the plan's 50 minute mark. The draws of the flip-flops take 26 minutes of one core, and the faults' two redraws another 17, against the plan's 3 minutes for all ten cells. Those are the items to cut before more cells or the noise bench join CI, and plan:ci:time in signoff/pending holds this.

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
