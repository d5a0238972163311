# the pixel at its first sizes, for the bare-line and comparison tests

[kit]
name = "sky130A"

[phototransistor]
cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
count = 15

[link]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 1200.0
l_um = 8.0
fingers = 3

[switch]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w_um = 2.0
l_um = 0.5

[discharge]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 0.42
l_um = 2.0
