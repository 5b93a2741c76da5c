# Options that let two trunks cross strips
max_sites = 12
place_rlimit = 50000000
route_rlimit = 80000000
compact_rlimit = 50000000
strip_crossings = 2
