# Routing tracks of atslice_block, at the pitches of the kit's technology LEF.
# The platform's own file has Metal2 and Metal4 at 0.42 um and Metal1, Metal3 and
# Metal5 at 0.48 um; the technology LEF has the vertical layers (Metal2, Metal4) at
# 0.48 um, one track per CoreSite, and the horizontal ones at 0.42 um, nine tracks
# per 3.78 um row. Our slice template counts its bit pitch in 0.48 um Metal2 tracks,
# and the kit cells' Metal1 pins are drawn for vertical tracks at 0.48 um from the
# cell's origin, so the block uses the technology LEF's pitches. The core origin is
# a multiple of both pitches (config.mk), so every track lands at the same place
# in every cell.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
