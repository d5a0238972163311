.param vdd=3.3
vvdd33 VDD33 0 {vdd}
.op
.control
run
print ipd_na
.endc
.end
