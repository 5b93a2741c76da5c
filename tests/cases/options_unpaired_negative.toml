# Options whose bound on unpaired gates is below zero
max_sites = 12
place_rlimit = 50000000
route_rlimit = 80000000
compact_rlimit = 50000000
unpaired_gates = -1
