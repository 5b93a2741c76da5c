# Options for the layout tests that let two trunks cross strips on Metal2
max_sites = 10
place_rlimit = 50000000
route_rlimit = 500000000
compact_rlimit = 50000000
tighten_steps = 4
seed = 1
strip_crossings = 2
