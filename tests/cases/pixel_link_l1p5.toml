# a 1.5 um link with as many fingers as the pitch takes

[kit]
name = "sky130A"

[phototransistor]
cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
count = 15

[link]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 600.0
l_um = 1.5
fingers = 15

[switch]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w_um = 2.0
l_um = 0.5

[discharge]
device = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 0.42
l_um = 2.0
