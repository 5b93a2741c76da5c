#!/bin/sh
# Fake ngspice that stops with 'timestep too small' as FAKE_TIMESTEP says
# always: every run stops. first: a run with a 10 ps maximum step stops, and others write data.

# Read the deck
deck="$2"
data=$(sed -n 's/^wrdata \([^ ]*\) .*/\1/p' "$deck")
vectors=$(sed -n 's/^wrdata [^ ]* \(.*\)/\1/p' "$deck")
stop=$(sed -n 's/^tran [^ ]* \([^ ]*\) .*/\1/p' "$deck")
step=$(sed -n 's/^tran .* \([^ ]*\)$/\1/p' "$deck")
echo "fake ngspice on $deck, maximum step $step"

# Stop where asked
if [ "$FAKE_TIMESTEP" = always ] || { [ "$FAKE_TIMESTEP" = first ] && [ "$step" = 1e-11 ]; }; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 5e-10, timestep = 2.5e-24: trouble with node \"vcell#branch\""
    echo "Error: incomplete or empty netlist"
    exit 1
fi

# Write flat waveforms up to the stop time
echo "time $vectors" > "$data"
count=$(echo "$vectors" | wc -w)
for index in $(seq 0 20); do
    line=$(awk -v s="$stop" -v i="$index" 'BEGIN { printf "%.6g", s * i / 20 }')
    for column in $(seq 1 "$count"); do
        line="$line 0.6"
    done
    echo "$line" >> "$data"
done
