power-down current of retina_line, every pixel lit and selected

.param vdd=3.3

* supplies and controls
vvdd33 VDD33 0 {vdd}
vvss VSS 0 0
vpd PD 0 {vdd}
vrow ROW_B 0 0
vvg VG 0 {vdd}

* the replica's reference current stays at its active level, read by an ammeter
viref IREF iref_sink 0
iiref iref_sink VSS 20n

* readout
* ISO and SMO sit at the readout's fixed reference, because VE_SENSE is valid only while PD is low
viso ISO 0 {vdd}
vsmo SMO 0 {vdd}
* the readout senses VE_SENSE with a gate, so it takes no DC current there; a source in its place
* would feed VE and hide an open switch, so an ammeter into 1 pF stands for the input
vsense VE_SENSE sense 0
csense sense 0 1p

* column selects
vsel0 SEL_B0 0 0
vsel1 SEL_B1 0 0
vsel2 SEL_B2 0 0
vsel3 SEL_B3 0 0
vsel4 SEL_B4 0 0
vsel5 SEL_B5 0 0
vsel6 SEL_B6 0 0
vsel7 SEL_B7 0 0
vsel8 SEL_B8 0 0
vsel9 SEL_B9 0 0
vsel10 SEL_B10 0 0
vsel11 SEL_B11 0 0
vsel12 SEL_B12 0 0
vsel13 SEL_B13 0 0
vsel14 SEL_B14 0 0
vsel15 SEL_B15 0 0
vdsel0 DSEL_B0 0 0
vdsel1 DSEL_B1 0 0
vdsel2 DSEL_B2 0 0
vdsel3 DSEL_B3 0 0
vdsel4 DSEL_B4 0 0
vdsel5 DSEL_B5 0 0
vdsel6 DSEL_B6 0 0
vdsel7 DSEL_B7 0 0
vdsel8 DSEL_B8 0 0
vdsel9 DSEL_B9 0 0
vdsel10 DSEL_B10 0 0
vdsel11 DSEL_B11 0 0
vdsel12 DSEL_B12 0 0
vdsel13 DSEL_B13 0 0
vdsel14 DSEL_B14 0 0
vdsel15 DSEL_B15 0 0

* light
ipi0 PI0 VSS 20n
ips0 PS0 VSS 20n
ipi1 PI1 VSS 20n
ips1 PS1 VSS 20n
ipi2 PI2 VSS 20n
ips2 PS2 VSS 20n
ipi3 PI3 VSS 20n
ips3 PS3 VSS 20n
ipi4 PI4 VSS 20n
ips4 PS4 VSS 20n
ipi5 PI5 VSS 20n
ips5 PS5 VSS 20n
ipi6 PI6 VSS 20n
ips6 PS6 VSS 20n
ipi7 PI7 VSS 20n
ips7 PS7 VSS 20n
ipi8 PI8 VSS 20n
ips8 PS8 VSS 20n
ipi9 PI9 VSS 20n
ips9 PS9 VSS 20n
ipi10 PI10 VSS 20n
ips10 PS10 VSS 20n
ipi11 PI11 VSS 20n
ips11 PS11 VSS 20n
ipi12 PI12 VSS 20n
ips12 PS12 VSS 20n
ipi13 PI13 VSS 20n
ips13 PS13 VSS 20n
ipi14 PI14 VSS 20n
ips14 PS14 VSS 20n
ipi15 PI15 VSS 20n
ips15 PS15 VSS 20n

* deep n-well junctions
* extraction writes no well diodes, so those of the 15 pixels with a link and the replica are added at their drawn size,
* area in um2 and perim in um: the p-well hole, 30.89 x 24.57 um, to the deep n-well, and the deep n-well,
* 33.09 x 26.77 um, to the substrate. the kit puts about 1e-12 Ohm in series with their anodes, which leaves a
* node that only transistors hold without a well-defined operating point, so every anode sits on VSS. the
* body-bias cell pulls VBI to VSS in power-down, so the p-well junctions see the same bias
xpw0 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw1 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw2 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw3 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw4 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw5 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw6 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw7 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw8 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw9 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw10 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw11 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw12 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw13 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw14 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xpw15 VSS VDD33 sky130_fd_pr__model__parasitic__diode_pw2dn area=758.9673 perim=110.9200
xps0 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps1 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps2 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps3 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps4 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps5 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps6 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps7 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps8 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps9 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps10 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps11 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps12 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps13 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps14 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200
xps15 VSS VDD33 sky130_fd_pr__model__parasitic__diode_ps2dn area=885.8193 perim=119.7200

xdut VDD33 VSS VG IREF PD ROW_B VE_SENSE ISO SMO SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7 SEL_B8 SEL_B9 SEL_B10 SEL_B11 SEL_B12 SEL_B13 SEL_B14 SEL_B15 DSEL_B0 DSEL_B1 DSEL_B2 DSEL_B3 DSEL_B4 DSEL_B5 DSEL_B6 DSEL_B7 DSEL_B8 DSEL_B9 DSEL_B10 DSEL_B11 DSEL_B12 DSEL_B13 DSEL_B14 DSEL_B15 PI0 PI1 PI2 PI3 PI4 PI5 PI6 PI7 PI8 PI9 PI10 PI11 PI12 PI13 PI14 PI15 PS0 PS1 PS2 PS3 PS4 PS5 PS6 PS7 PS8 PS9 PS10 PS11 PS12 PS13 PS14 PS15 retina_line

* the emitters float in power-down. without a shunt, runs at 27 C and below needed gmin stepping, or fell
* back to a transient operating point that gave a wrong 0.46 mA, depending on the solver and tolerances.
* a 1e14 Ohm shunt on every node converges directly at every corner and adds about 18 pA to ipd_na
.option rshunt=1e14
.op

.control
run
* magnitudes, so that a current that leaves through one pin and returns through another counts on both
let ipd = abs(i(vvdd33)) + abs(i(vsense)) + abs(i(vvg)) + abs(i(viref))
let ipd = ipd + abs(i(viso)) + abs(i(vsmo)) + abs(i(vpd)) + abs(i(vrow))
let ipd = ipd + abs(i(vsel0)) + abs(i(vsel1)) + abs(i(vsel2)) + abs(i(vsel3)) + abs(i(vsel4)) + abs(i(vsel5)) + abs(i(vsel6)) + abs(i(vsel7))
let ipd = ipd + abs(i(vsel8)) + abs(i(vsel9)) + abs(i(vsel10)) + abs(i(vsel11)) + abs(i(vsel12)) + abs(i(vsel13)) + abs(i(vsel14)) + abs(i(vsel15))
let ipd = ipd + abs(i(vdsel0)) + abs(i(vdsel1)) + abs(i(vdsel2)) + abs(i(vdsel3)) + abs(i(vdsel4)) + abs(i(vdsel5)) + abs(i(vdsel6)) + abs(i(vdsel7))
let ipd = ipd + abs(i(vdsel8)) + abs(i(vdsel9)) + abs(i(vdsel10)) + abs(i(vdsel11)) + abs(i(vdsel12)) + abs(i(vdsel13)) + abs(i(vdsel14)) + abs(i(vdsel15))
let ipd_na = 1e9 * ipd
print ipd_na
quit
.endc

.end
