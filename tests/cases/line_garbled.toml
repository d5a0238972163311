# sizes of the line's own devices; the pixel's are in design/pixel.toml

[line]
pixels = 16

# 8 x 20/0.5 drops 0.69 mV at 13.6 uA (ss, 85 C), see doc/line.rst
[power_switch]
device = "sky130_fd_pr__pfet_g5v0d10v5"
w_um = 20
l_um = 0.5
fingers = 8

[row_gate
pfet = "sky130_fd_pr__pfet_g5v0d10v5"
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
w_um = 2
l_um = 0.5
