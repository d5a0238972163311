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

[generator]
enable_p = {w_um = 2, l_um = 0.5, count = 1}
enable_n = {w_um = 2, l_um = 0.5, count = 1}
delay_p = {w_um = 2, l_um = 0.5, count = 1}
delay_n = {w_um = 0.42, l_um = 20, count = 1}
delay_cap = {w_um = 10, l_um = 10, count = 2}
discharge_p = {w_um = 2, l_um = 0.5, count = 1}
discharge_n = {w_um = 2, l_um = 0.5, count = 1}
bias_p = {w_um = 0.42, l_um = 8, count = 1}
bias_n = {w_um = 4, l_um = 2, count = 1}
bias_off = {w_um = 2, l_um = 0.5, count = 1}
tail = {w_um = 4, l_um = 2, count = 4}
input_replica = {w_um = 13.35, l_um = 1, count = 1}
input_body = {w_um = 10, l_um = 1, count = 3}
mirror = {w_um = 8, l_um = 1, count = 1}
pull_down = {w_um = 10, l_um = 0.5, count = 2}
boost = {w_um = 4, l_um = 0.5, count = 1}
boost_switch = {w_um = 4, l_um = 0.5, count = 1}
clamp_tail = {w_um = 4, l_um = 2, count = 1}
clamp_input = {w_um = 10, l_um = 1, count = 1}
clamp_mirror = {w_um = 8, l_um = 1, count = 1}
clamp_hold = {w_um = 2, l_um = 0.5, count = 1}
clamp_stage_p = {w_um = 4, l_um = 0.5, count = 1}
clamp_stage_n = {w_um = 4, l_um = 2, count = 1}
clamp_off = {w_um = 2, l_um = 0.5, count = 1}
clamp = {w_um = 10, l_um = 0.5, count = 1}
