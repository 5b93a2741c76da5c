# Routed block delays for block-sim
# The flow sources this file after its final report, with the routed block, its parasitics and
# propagated clocks loaded.

# Write the delays
set sdf_file $::env(RESULTS_DIR)/6_final.sdf
puts "write_sdf $sdf_file"
write_sdf -include_typ -no_timestamp -no_version $sdf_file

# Drop the corner lines of the header
# write_sdf leaves out their typical value, which iverilog reports as an SDF error.
set stream [open $sdf_file r]
set lines [split [read $stream] "\n"]
close $stream
set stream [open $sdf_file w]
foreach line $lines {
  if { ![regexp {^\s*\((VOLTAGE|TEMPERATURE) } $line] } {
    puts $stream $line
  }
}
close $stream
