# the line at the sizes of design/line.toml, fixed for the netlist fallback tests

[line]
pixels = 16

[power_switch]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w_um = 20
l_um = 0.5
fingers = 8

[row_gate]
pfet = "sky130_fd_pr__pfet_g5v0d10v5"
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 2
l_um = 0.5
