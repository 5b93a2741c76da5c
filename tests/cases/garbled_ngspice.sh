#!/bin/sh
# Fake ngspice with a garbled data file

# Find the data file
deck="$2"
data=$(sed -n 's/^wrdata \([^ ]*\) .*/\1/p' "$deck")
echo "fake ngspice on $deck, writing $data"

# Write a line that is no number
printf 'time v(clk) v(d) v(q)\n0 0 0 0\n1e-12 0.1 garbage 0\n' > "$data"
