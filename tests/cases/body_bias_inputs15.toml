# the body_bias cell at the sizes of design/body_bias.toml, fixed for the netlist tests
# and the fallback tests. count is the number of repeated instances of a role

[cell]
inputs = 15

# one unit of the divider and the reference resistor, about 62 kOhm.
# alpha is the ratio of the divider's two strings of units, trimmed against the
# follower's finite transconductance; see doc/body_bias.rst
[resistor]
device = "sky130_fd_pr__res_xhigh_po_0p35"
l_um = 8.4
divider_low = 14
divider_high = 25
reference = 12

# feed-forward across the low string of the divider, about 2 pF in two plates
# because the kit draws none longer than 30 um, and the
# compensation of the floor, about 1 pF
[capacitor]
device = "sky130_fd_pr__cap_mim_m3_1"
feedforward = {w_um = 30, l_um = 17, count = 2}
floor = {w_um = 22, l_um = 22, count = 1}

[mos]
nfet = "sky130_fd_pr__nfet_g5v0d10v5"
pfet = "sky130_fd_pr__pfet_g5v0d10v5"

[device]
# sequencing
switch = {w_um = 2, l_um = 0.5, count = 1}
delay = {w_um = 0.42, l_um = 20, count = 1}
delay_cap = {w_um = 10, l_um = 10, count = 2}
# constant-gm reference and its start-up
unit = {w_um = 1, l_um = 4, count = 1}
reference_wide = {w_um = 1, l_um = 4, count = 4}
reference_mirror = {w_um = 2, l_um = 4, count = 1}
start_sense = {w_um = 10, l_um = 1, count = 1}
start_small = {w_um = 2, l_um = 0.5, count = 1}
pbias = {w_um = 5, l_um = 1, count = 1}
# minimum of the isolated bases, per input where marked
pull_up = {w_um = 5, l_um = 1, count = 20}
limit = {w_um = 10, l_um = 4, count = 4}
cell_tail = {w_um = 1, l_um = 4, count = 2}
cell_input = {w_um = 10, l_um = 20, count = 1}
cell_mirror = {w_um = 5, l_um = 20, count = 2}
cell_follower = {w_um = 10, l_um = 1, count = 4}
cell_cap = {w_um = 10, l_um = 10, count = 2}
# floor of the minimum at the knee
floor_tail = {w_um = 1, l_um = 4, count = 8}
floor_replica = {w_um = 10, l_um = 5, count = 2}
floor_input = {w_um = 10, l_um = 5, count = 5}
floor_mirror = {w_um = 4, l_um = 20, count = 1}
floor_pull = {w_um = 4, l_um = 1, count = 1}
floor_cap = {w_um = 10, l_um = 10, count = 1}
divider_switch = {w_um = 4, l_um = 0.5, count = 1}
# follower of the replica base that drives the body line
follower_tail = {w_um = 8, l_um = 4, count = 7}
follower_replica = {w_um = 20, l_um = 5, count = 8}
follower_input = {w_um = 20, l_um = 5, count = 20}
follower_mirror = {w_um = 20, l_um = 20, count = 1}
pull_down = {w_um = 10, l_um = 0.5, count = 2}
boost = {w_um = 4, l_um = 0.5, count = 1}
# clamp below the replica base
clamp_tail = {w_um = 1, l_um = 4, count = 8}
clamp_replica = {w_um = 20, l_um = 5, count = 4}
clamp_input = {w_um = 20, l_um = 5, count = 8}
clamp_mirror = {w_um = 4, l_um = 20, count = 1}
clamp = {w_um = 10, l_um = 1, count = 4}
