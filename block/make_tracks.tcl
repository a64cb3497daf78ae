# ==========================================================================
# make_tracks.tcl  routing tracks on the cells' grid
# ==========================================================================

# the platform's 0.42 um vertical pitch misses the 0.48 um site; with tracks half a pitch in from
# the site and row edges the detailed router reaches su_xnx2_1's pins in 5 iterations, against 12
# on tracks that start at the edges
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
