# CI time

CI must end within 60 minutes on a machine with two cores, and the plan asks for cuts once a measured run passes 50 minutes. This page sets the plan's estimate for ten cells beside what you get today with three.

## The measured run

The figures below come from one run of `.ci/run` on a clean clone of commit 86cebdd, with an empty HOME and a bare environment, pinned to two cores of an 8-core machine by taskset while other work used the other six. Each line of its output was stamped with the seconds since the start. The run ended with exit 0 and SIGNOFF OPEN after 3011 s.

| step | plan's estimate, ten cells | measured, three cells |
|---|---|---|
| install and build dalyx | 3 min | 1.0 min. The packages were already on the machine, so apt only checked them |
| draw, picture and extract | 4 min | 15.7 min. dalyx_detffp_1 and dalyx_detff_1 are drawn side by side, and dalyx_detffp_1 alone takes 15.6 min |
| characterise at two corners | 20 min | 14.9 min. tt took 413 s and ss 481 s, one after the other, with two workers |
| C++ and Python tests | 2 min | 0.4 min |
| keeper-second and the DET constraint check | | 1.1 min |
| route the block | 5 min | not in this run |
| signoff run | 25 min | 17.0 min. The fault mp4_gate redraws dalyx_detffp_1 and takes 875 s of it, and arcs takes 147 s |
| total | 59 min | 50.2 min |

## Characterisation alone

One full characterisation of dalyx_clkinv_1, dalyx_detff_1 and dalyx_detffp_1 with 5 by 5 delay tables made 1292 ngspice runs at tt and 1233 at ss.

| run | tt | ss |
|---|---|---|
| two cores (taskset -c 6,7, --jobs 2) | 471 s | 398 s |
| eight cores (--jobs 8) | 128 s | 133 s |
| inside the CI run above | 413 s | 481 s |

## Cuts

The run above passed 50 minutes, so the plan's first cuts were taken. Delay and slew tables are now 4 by 4, and the set-up search runs over 1.7 ns instead of 2 ns, which takes 9 bisection steps instead of 10 at the same resolution of a third of 10 ps. The hold search can't be cut the same way, because the holds of the Liberty span -1.23 ns to 0.31 ns and a 9-step window is 1.7 ns wide. After the cuts, `signoff run signoff/dalyx.toml --only logic,liberty,arcs,rebuilt` still passed every item of the three cells but the leakage state of dalyx_detffp_1 that signoff/pending already holds, so both cuts are kept.

The cuts save about a tenth of the ngspice runs, so about 1.5 minutes on two cores. The block, which `make` routes since then, adds its flow (215 s on one thread in the run that doc/block.md names) and a short simulation. The largest items are the draws of the flip-flops and the fault's redraw of dalyx_detffp_1, about 30 minutes together, and neither is a cut that the plan names. plan:ci:time in signoff/pending holds this.
