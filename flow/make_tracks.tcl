# Routing tracks of the controller's flow (flow/config.mk, MAKE_TRACKS), in place of the kit's.
# On the tech LEF's pitches: vertical layers at 0.48 um (the site), horizontal at 0.42 um (a ninth
# of the 3.78 um row), where the cells' Metal1 pins lie. The kit's make_tracks.tcl swaps them
# (Metal2/4 at 0.42, Metal1/3/5 at 0.48): each cell then sat at one of 56 offsets to the tracks, 743
# pin-access patterns to compute (2.6 minutes, in global and again in detailed routing) and pins off
# the tracks. Rows start on both grids (the core snaps to 20.16, 22.68): 62 patterns.
# TopMetal1/2 as the kit's (the power grid). doc/failures/flow_route_time.md.
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
