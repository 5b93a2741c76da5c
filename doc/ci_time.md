# CI time

CI must end within 60 minutes on a machine with two cores, and the plan asks for cuts once a measured run passes 50 minutes. This page sets the plan's estimate for ten cells beside what you get today with four.

## The measured run

The figures below come from one run of `.ci/run` on a clean clone of commit c012c72, with an empty HOME and a bare environment, pinned to two cores of an 8-core machine by taskset. Each line of its output was stamped with the seconds since the start. The run ended with exit 0 and SIGNOFF OPEN after 4312 s (71.9 min), over the 60 minute limit.

The run did not have the machine to itself at every step. Another signoff run used six other cores during its first 8 minutes, and from 2600 s to its end noise bench runs on all eight cores shared its two. Its characterisation ran alone, and each DET cell and corner still took 432 to 551 s, against at most 446 s in the run of commit 7bdad8d on the same setup, which took 2376 s (39.6 min) in all. The machine itself ran about a fifth slower than then.

`make` runs two jobs at a time, so draws, extractions, characterisation, the block and the tests overlap. The table gives each step's span in seconds from the start.

| step | plan's estimate, ten cells | from | to | measured, four cells |
|---|---|---|---|---|
| install and build dalyx | 3 min | 0 | 52 | 0.9 min. The packages were already on the machine, so apt only checked them |
| extract the kit cells of the noise bench | | 5 | 11 | 6 s |
| draw | 3 min | 52 | 567 | dalyx_detff_1 took 515 s, with another signoff run beside it |
| characterise at two corners | 20 min | 572 | 2463 | 31.5 min, each DET cell and corner 432 to 551 s of one core |
| route the block | 5 min | 1757 | 1912 | 2.6 min, on one thread beside the characterisation |
| C++ and Python tests, keeper-second | 2 min | 1129 | 1224 | 1.6 min, in a job slot between two characterisations |
| capture bench | | 1764 | 1796 | 0.5 min |
| noise bench start states | | 1796 | 1906 | 1.8 min, 16 runs of four cells at tt |
| noise bench second simulation | | 1906 | 1926 | 0.3 min |
| DET constraint check | | 2412 | 2536 | 2.1 min, each corner after its Liberty |
| Liberty re-simulation | | 2463 | 2608 | 2.4 min |
| signoff run | 25 min | 2608 | 4312 | 28.4 min with other runs on its cores. routed took 724 s, spec 780 s with the noise bench, logic 789 s and arcs 928 s side by side, and the faults 775 s after them |
| total | 59 min | 0 | 4312 | 71.9 min |

In that run the noise bench ran every pattern of every cell at both corners, 24 ngspice runs a corner, with windows of 4 bits at activities 0 and 1. The head runs 16 a corner under signoff, since the stretch rows of dalyx_detffp_1 and dalyx_detffc_1 read only activity 0.5 and the delays, and takes 2 bits at activities 0 and 1. In the study run of commit 640a197 (doc/noise_study.md), with six runs at a time on six cores, the runs that signoff makes took 695 s at tt and 773 s at ss, added over the runs, of which the delay runs took 463 s and 518 s. On two cores that is about 12 minutes more than the run of 7bdad8d had.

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
