#------------------------------------------------------------------------------
# make_tracks.tcl  -  routing tracks on the standard cells' grid
#------------------------------------------------------------------------------
# MAKE_TRACKS of flow/config.mk.  The cells sit on a 0.48 um site and 3.78 um
# rows (nine 0.42 um steps), so every routing layer gets tracks 0.48 um apart
# across and 0.42 um apart upward, on the cells' pin grid.

# ---- Metal1 to Metal5: the cells' grid (width 0.20, space 0.21: 0.41 um fits 0.42) ----
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# ---- Top metals: the power grid only, at the kit's own pitches ----
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
