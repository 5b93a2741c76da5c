# Routing tracks on the dalyx cells' grid

# Put Metal1 to Metal5 on the pin grid of the cells
# The platform's own tracks swap the pitches of Metal1 and Metal2, so they miss the cells' Via1 landings.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Take the technology LEF's tracks for the top metals
make_tracks TopMetal1
make_tracks TopMetal2
