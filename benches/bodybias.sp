body-bias generator of retina_line: wake-up, power-down entry and deselection

.param vdd=3.3

* the case, as flags that alterparam sets before each run: gate bias at VSS or vdd, PD and ROW_B before
* and after the edge at 1 us, and light on every pixel besides pixel 7
.param vg_high=0 pd_before=1 pd_after=0 row_before=0 row_after=0 lit=0

* supplies and controls
vvdd33 VDD33 0 {vdd}
vvss VSS 0 0
vpd PD 0 pwl(0 {pd_before*vdd} 1u {pd_before*vdd} 1.01u {pd_after*vdd})
vrow ROW_B 0 pwl(0 {row_before*vdd} 1u {row_before*vdd} 1.01u {row_after*vdd})

* the gate line through the source impedance that the datasheet states
vvg vg_source 0 {vg_high*vdd}
rvg vg_source VG 7k

* reference current of the replica
iiref IREF VSS 20n

* readout at its fixed reference, pixel 7 read
viso ISO 0 {vdd}
vsmo SMO 0 {vdd}
vsel0 SEL_B0 0 {vdd}
vsel1 SEL_B1 0 {vdd}
vsel2 SEL_B2 0 {vdd}
vsel3 SEL_B3 0 {vdd}
vsel4 SEL_B4 0 {vdd}
vsel5 SEL_B5 0 {vdd}
vsel6 SEL_B6 0 {vdd}
vsel7 SEL_B7 0 0
vsel8 SEL_B8 0 {vdd}
vsel9 SEL_B9 0 {vdd}
vsel10 SEL_B10 0 {vdd}
vsel11 SEL_B11 0 {vdd}
vsel12 SEL_B12 0 {vdd}
vsel13 SEL_B13 0 {vdd}
vsel14 SEL_B14 0 {vdd}
vsel15 SEL_B15 0 {vdd}
vdsel0 DSEL_B0 0 0
vdsel1 DSEL_B1 0 0
vdsel2 DSEL_B2 0 0
vdsel3 DSEL_B3 0 0
vdsel4 DSEL_B4 0 0
vdsel5 DSEL_B5 0 0
vdsel6 DSEL_B6 0 0
vdsel7 DSEL_B7 0 {vdd}
vdsel8 DSEL_B8 0 0
vdsel9 DSEL_B9 0 0
vdsel10 DSEL_B10 0 0
vdsel11 DSEL_B11 0 0
vdsel12 DSEL_B12 0 0
vdsel13 DSEL_B13 0 0
vdsel14 DSEL_B14 0 0
vdsel15 DSEL_B15 0 0

* light, 20 nA on pixel 7
ipi0 PI0 VSS {lit*20n}
ips0 PS0 VSS {lit*20n}
ipi1 PI1 VSS {lit*20n}
ips1 PS1 VSS {lit*20n}
ipi2 PI2 VSS {lit*20n}
ips2 PS2 VSS {lit*20n}
ipi3 PI3 VSS {lit*20n}
ips3 PS3 VSS {lit*20n}
ipi4 PI4 VSS {lit*20n}
ips4 PS4 VSS {lit*20n}
ipi5 PI5 VSS {lit*20n}
ips5 PS5 VSS {lit*20n}
ipi6 PI6 VSS {lit*20n}
ips6 PS6 VSS {lit*20n}
ipi7 PI7 VSS 20n
ips7 PS7 VSS 20n
ipi8 PI8 VSS {lit*20n}
ips8 PS8 VSS {lit*20n}
ipi9 PI9 VSS {lit*20n}
ips9 PS9 VSS {lit*20n}
ipi10 PI10 VSS {lit*20n}
ips10 PS10 VSS {lit*20n}
ipi11 PI11 VSS {lit*20n}
ips11 PS11 VSS {lit*20n}
ipi12 PI12 VSS {lit*20n}
ips12 PS12 VSS {lit*20n}
ipi13 PI13 VSS {lit*20n}
ips13 PS13 VSS {lit*20n}
ipi14 PI14 VSS {lit*20n}
ips14 PS14 VSS {lit*20n}
ipi15 PI15 VSS {lit*20n}
ips15 PS15 VSS {lit*20n}

* the p-well junctions of the 16 pixels and the replica, which extraction does not write. the kit's pw2dn
* model with its near-zero series resistance left the generator's operating point on a false solution, so
* they stand as one capacitor of 17 x 0.26 pF, the model's value at tt and 0.6 V of reverse bias
cwell xdut.VBI VDD33 4.4p

xdut VDD33 VSS VG IREF PD ROW_B VE_SENSE ISO SMO SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7 SEL_B8 SEL_B9 SEL_B10 SEL_B11 SEL_B12 SEL_B13 SEL_B14 SEL_B15 DSEL_B0 DSEL_B1 DSEL_B2 DSEL_B3 DSEL_B4 DSEL_B5 DSEL_B6 DSEL_B7 DSEL_B8 DSEL_B9 DSEL_B10 DSEL_B11 DSEL_B12 DSEL_B13 DSEL_B14 DSEL_B15 PI0 PI1 PI2 PI3 PI4 PI5 PI6 PI7 PI8 PI9 PI10 PI11 PI12 PI13 PI14 PI15 PS0 PS1 PS2 PS3 PS4 PS5 PS6 PS7 PS8 PS9 PS10 PS11 PS12 PS13 PS14 PS15 retina_line

* gear integration, because trapezoidal steps of tens of nanoseconds rang the bases below VSS when the
* discharge switches closed. the power-down operating point with dark pixels failed gmin and source
* stepping and fell back to a transient operating point, also with 1e14 Ohm on every node at tt and ss
* on the extracted line. 1e13 Ohm converges directly, and adds about 0.3 pA to a dark base
.option method=gear rshunt=1e13

.control
set num_threads=1

* wake, VG at 0
alterparam vg_high=0
alterparam pd_before=1
alterparam pd_after=0
alterparam row_before=0
alterparam row_after=0
alterparam lit=0
reset
tran 2n 300u 0 1u
write bodybias_wake_vg0.raw v(xdut.vbi) v(iref) v(xdut.discharge) v(ps0) v(ps1) v(ps2) v(ps3) v(ps4) v(ps5) v(ps6) v(ps7) v(ps8) v(ps9) v(ps10) v(ps11) v(ps12) v(ps13) v(ps14) v(ps15)

* entry, VG at 0
alterparam vg_high=0
alterparam pd_before=0
alterparam pd_after=1
alterparam row_before=0
alterparam row_after=0
alterparam lit=1
reset
tran 1n 20u 0 50n
write bodybias_entry_vg0.raw v(xdut.vbi) v(iref) v(xdut.discharge) v(ps0) v(ps1) v(ps2) v(ps3) v(ps4) v(ps5) v(ps6) v(ps7) v(ps8) v(ps9) v(ps10) v(ps11) v(ps12) v(ps13) v(ps14) v(ps15)

* deselect, VG at 0
alterparam vg_high=0
alterparam pd_before=0
alterparam pd_after=0
alterparam row_before=0
alterparam row_after=1
alterparam lit=1
reset
tran 2n 5.001m 0 20u
write bodybias_deselect_vg0.raw v(xdut.vbi) v(iref) v(xdut.discharge) v(ps0) v(ps1) v(ps2) v(ps3) v(ps4) v(ps5) v(ps6) v(ps7) v(ps8) v(ps9) v(ps10) v(ps11) v(ps12) v(ps13) v(ps14) v(ps15)

* wake, VG at vdd
alterparam vg_high=1
alterparam pd_before=1
alterparam pd_after=0
alterparam row_before=0
alterparam row_after=0
alterparam lit=0
reset
tran 2n 300u 0 1u
write bodybias_wake_vg33.raw v(xdut.vbi) v(iref) v(xdut.discharge) v(ps0) v(ps1) v(ps2) v(ps3) v(ps4) v(ps5) v(ps6) v(ps7) v(ps8) v(ps9) v(ps10) v(ps11) v(ps12) v(ps13) v(ps14) v(ps15)

* entry, VG at vdd
alterparam vg_high=1
alterparam pd_before=0
alterparam pd_after=1
alterparam row_before=0
alterparam row_after=0
alterparam lit=1
reset
tran 1n 20u 0 50n
write bodybias_entry_vg33.raw v(xdut.vbi) v(iref) v(xdut.discharge) v(ps0) v(ps1) v(ps2) v(ps3) v(ps4) v(ps5) v(ps6) v(ps7) v(ps8) v(ps9) v(ps10) v(ps11) v(ps12) v(ps13) v(ps14) v(ps15)

* deselect, VG at vdd
alterparam vg_high=1
alterparam pd_before=0
alterparam pd_after=0
alterparam row_before=0
alterparam row_after=1
alterparam lit=1
reset
tran 2n 5.001m 0 20u
write bodybias_deselect_vg33.raw v(xdut.vbi) v(iref) v(xdut.discharge) v(ps0) v(ps1) v(ps2) v(ps3) v(ps4) v(ps5) v(ps6) v(ps7) v(ps8) v(ps9) v(ps10) v(ps11) v(ps12) v(ps13) v(ps14) v(ps15)
quit
.endc

.end
