# Options that turn relevancy propagation off
max_sites = 12
place_rlimit = 50000000
route_rlimit = 80000000
compact_rlimit = 50000000
relevancy = 0
