# Options with a bound on unpaired gates
max_sites = 12
place_rlimit = 50000000
route_rlimit = 80000000
compact_rlimit = 50000000
unpaired_gates = 3
