single-pixel profile of retina_line over gate bias

* the corner's header, the extracted line and the published gate biases vg_r30, vg_r45 and vg_r60
.include profile_setup.inc

* supplies and controls
vvdd33 VDD33 0 {vdd}
vvss VSS 0 0
vpd PD 0 0
vrow ROW_B 0 0
iiref IREF VSS 20n

* gate bias by point: a coarse grid from 0 to 3.3 V, then the published biases for 0.3, 0.6 and 0.45
vpoint point 0 0
bvg VG 0 V = pwl(v(point), 0, 0, 1, 0.5, 2, 1.0, 3, 1.5, 4, 2.0, 5, 2.5, 6, 2.8, 7, 3.0, 8, 3.1, 9, 3.2, 10, 3.3, 11, vg_r30, 12, vg_r60, 13, vg_r45)

* readout at VE_SENSE through ammeters, one column at a time
eiso iso_drive 0 VE_SENSE 0 1
viso iso_drive ISO 0
esmo smo_drive 0 VE_SENSE 0 1
vsmo smo_drive SMO 0

* column selects by the column number on node column
vcolumn column 0 0
bsel0 SEL_B0 0 V = abs(v(column) - 0) < 0.5 ? 0 : vdd
bsel1 SEL_B1 0 V = abs(v(column) - 1) < 0.5 ? 0 : vdd
bsel2 SEL_B2 0 V = abs(v(column) - 2) < 0.5 ? 0 : vdd
bsel3 SEL_B3 0 V = abs(v(column) - 3) < 0.5 ? 0 : vdd
bsel4 SEL_B4 0 V = abs(v(column) - 4) < 0.5 ? 0 : vdd
bsel5 SEL_B5 0 V = abs(v(column) - 5) < 0.5 ? 0 : vdd
bsel6 SEL_B6 0 V = abs(v(column) - 6) < 0.5 ? 0 : vdd
bsel7 SEL_B7 0 V = abs(v(column) - 7) < 0.5 ? 0 : vdd
bsel8 SEL_B8 0 V = abs(v(column) - 8) < 0.5 ? 0 : vdd
bsel9 SEL_B9 0 V = abs(v(column) - 9) < 0.5 ? 0 : vdd
bsel10 SEL_B10 0 V = abs(v(column) - 10) < 0.5 ? 0 : vdd
bsel11 SEL_B11 0 V = abs(v(column) - 11) < 0.5 ? 0 : vdd
bsel12 SEL_B12 0 V = abs(v(column) - 12) < 0.5 ? 0 : vdd
bsel13 SEL_B13 0 V = abs(v(column) - 13) < 0.5 ? 0 : vdd
bsel14 SEL_B14 0 V = abs(v(column) - 14) < 0.5 ? 0 : vdd
bsel15 SEL_B15 0 V = abs(v(column) - 15) < 0.5 ? 0 : vdd
bdsel0 DSEL_B0 0 V = abs(v(column) - 0) < 0.5 ? vdd : 0
bdsel1 DSEL_B1 0 V = abs(v(column) - 1) < 0.5 ? vdd : 0
bdsel2 DSEL_B2 0 V = abs(v(column) - 2) < 0.5 ? vdd : 0
bdsel3 DSEL_B3 0 V = abs(v(column) - 3) < 0.5 ? vdd : 0
bdsel4 DSEL_B4 0 V = abs(v(column) - 4) < 0.5 ? vdd : 0
bdsel5 DSEL_B5 0 V = abs(v(column) - 5) < 0.5 ? vdd : 0
bdsel6 DSEL_B6 0 V = abs(v(column) - 6) < 0.5 ? vdd : 0
bdsel7 DSEL_B7 0 V = abs(v(column) - 7) < 0.5 ? vdd : 0
bdsel8 DSEL_B8 0 V = abs(v(column) - 8) < 0.5 ? vdd : 0
bdsel9 DSEL_B9 0 V = abs(v(column) - 9) < 0.5 ? vdd : 0
bdsel10 DSEL_B10 0 V = abs(v(column) - 10) < 0.5 ? vdd : 0
bdsel11 DSEL_B11 0 V = abs(v(column) - 11) < 0.5 ? vdd : 0
bdsel12 DSEL_B12 0 V = abs(v(column) - 12) < 0.5 ? vdd : 0
bdsel13 DSEL_B13 0 V = abs(v(column) - 13) < 0.5 ? vdd : 0
bdsel14 DSEL_B14 0 V = abs(v(column) - 14) < 0.5 ? vdd : 0
bdsel15 DSEL_B15 0 V = abs(v(column) - 15) < 0.5 ? vdd : 0

* light, set by the control script
ipi0 PI0 VSS 0
ips0 PS0 VSS 0
ipi1 PI1 VSS 0
ips1 PS1 VSS 0
ipi2 PI2 VSS 0
ips2 PS2 VSS 0
ipi3 PI3 VSS 0
ips3 PS3 VSS 0
ipi4 PI4 VSS 0
ips4 PS4 VSS 0
ipi5 PI5 VSS 0
ips5 PS5 VSS 0
ipi6 PI6 VSS 0
ips6 PS6 VSS 0
ipi7 PI7 VSS 0
ips7 PS7 VSS 0
ipi8 PI8 VSS 0
ips8 PS8 VSS 0
ipi9 PI9 VSS 0
ips9 PS9 VSS 0
ipi10 PI10 VSS 0
ips10 PS10 VSS 0
ipi11 PI11 VSS 0
ips11 PS11 VSS 0
ipi12 PI12 VSS 0
ips12 PS12 VSS 0
ipi13 PI13 VSS 0
ips13 PS13 VSS 0
ipi14 PI14 VSS 0
ips14 PS14 VSS 0
ipi15 PI15 VSS 0
ips15 PS15 VSS 0

xdut VDD33 VSS VG IREF PD ROW_B VE_SENSE ISO SMO SEL_B0 SEL_B1 SEL_B2 SEL_B3 SEL_B4 SEL_B5 SEL_B6 SEL_B7 SEL_B8 SEL_B9 SEL_B10 SEL_B11 SEL_B12 SEL_B13 SEL_B14 SEL_B15 DSEL_B0 DSEL_B1 DSEL_B2 DSEL_B3 DSEL_B4 DSEL_B5 DSEL_B6 DSEL_B7 DSEL_B8 DSEL_B9 DSEL_B10 DSEL_B11 DSEL_B12 DSEL_B13 DSEL_B14 DSEL_B15 PI0 PI1 PI2 PI3 PI4 PI5 PI6 PI7 PI8 PI9 PI10 PI11 PI12 PI13 PI14 PI15 PS0 PS1 PS2 PS3 PS4 PS5 PS6 PS7 PS8 PS9 PS10 PS11 PS12 PS13 PS14 PS15 retina_line

* dark bases far from the lit pixel float on picoamperes, so every node gets 1e13 Ohm
.option rshunt=1e13

.control
set num_threads=1

* pixel 7 lit, columns 6 to 8 at every gate bias
alter ipi7 dc=20n
alter ips7 dc=20n
dc vcolumn 6 8 1 vpoint 0 12 1
write profile_lit7.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)

* pixel 3 lit, then pixel 12, every column at the 0.45 bias
alter ipi7 dc=0
alter ips7 dc=0
alter vpoint dc=13
alter ipi3 dc=20n
alter ips3 dc=20n
dc vcolumn 0 15 1
write profile_lit3.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)
print v(column) i(vsmo)
alter ipi3 dc=0
alter ips3 dc=0
alter ipi12 dc=20n
alter ips12 dc=20n
dc vcolumn 0 15 1
write profile_lit12.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)
print v(column) i(vsmo)
quit
.endc

.end
