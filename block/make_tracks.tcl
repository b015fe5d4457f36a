# Routing tracks at the technology LEF's pitches: 0.48 um across (Metal2 and Metal4 run vertically),
# 0.42 um up (Metal1, Metal3 and Metal5 run horizontally). The platform's own file has the two swapped,
# which puts most of our pins between tracks and makes pin access analyse each master at many offsets.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
