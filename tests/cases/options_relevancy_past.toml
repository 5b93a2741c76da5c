# Options whose relevancy is one past z3's largest level
max_sites = 12
place_rlimit = 50000000
route_rlimit = 80000000
compact_rlimit = 50000000
relevancy = 3
