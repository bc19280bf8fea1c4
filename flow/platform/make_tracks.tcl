# Metal2 tracks on the sites, Metal1 tracks on the row grid, both from the template
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch $::env(TRACK_X_PITCH) \
    -y_offset 0.0 -y_pitch $::env(TRACK_Y_PITCH)
}
