# the sizing tool's pick of a 1 um link in 21 fingers, whose first gate is too close to the source riser

[kit]
name = "sky130A"

[phototransistor]
cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
count = 15

[link]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 424.83
l_um = 1
fingers = 21

[body_bias]
offset_v = 0.05
reference_na = 20

[switch]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w_um = 2
l_um = 0.5

[discharge]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 0.42
l_um = 2
