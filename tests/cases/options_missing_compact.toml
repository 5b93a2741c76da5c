# compact_rlimit is left out
max_sites = 12
place_rlimit = 50000000
route_rlimit = 80000000
