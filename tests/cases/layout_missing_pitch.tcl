set sd_stripe 0.29
set guard_side 1.0
set guard_ends 2.58
set hole_margin 0.9
set dnw_margin 1.1
set nwell_margin 0.5
set finger_grid 0.01
set rail_gap 2.0
set rail_step 1.5
set switch_gap 4.0
set array_gap 5.0
set pnp_pitch 6.44
set pnp_size 6.7
set columns 5
set least_finger_w 2.5
set rail_names {VBI VG PS VSS VDD33 PD ROW_B VE SMO ISO}
