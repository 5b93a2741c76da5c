# Options that allow two gate columns and no more
max_sites = 4
place_rlimit = 50000000
route_rlimit = 500000000
compact_rlimit = 50000000
tighten_steps = 4
seed = 1
