# Options whose place rlimit is too small for any answer
max_sites = 10
place_rlimit = 1
route_rlimit = 500000000
compact_rlimit = 50000000
tighten_steps = 4
seed = 1
