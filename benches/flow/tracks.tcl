# Routing tracks on the cell grid

# Put Metal1 to Metal5 on the pitches of the standard cells, because the
# platform's own tracks miss the pins and slow the detailed router.
foreach {layer x_pitch y_pitch} {
    Metal1 0.48 0.42
    Metal2 0.48 0.42
    Metal3 0.48 0.42
    Metal4 0.48 0.42
    Metal5 0.48 0.42
} {
    make_tracks $layer -x_offset 0.0 -x_pitch $x_pitch -y_offset 0.0 -y_pitch $y_pitch
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
