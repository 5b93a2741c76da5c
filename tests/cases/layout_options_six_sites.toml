# Options for the layout tests that allow six sites and no more
max_sites = 6
place_rlimit = 50000000
route_rlimit = 500000000
compact_rlimit = 50000000
tighten_steps = 4
seed = 1
