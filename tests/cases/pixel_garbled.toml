# the pixel with a section header left open

[kit
name = "sky130A"

[phototransistor]
cell = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
count = 15
