photocurrent decade of retina_line at searched gate biases, and the dark floor

* the corner's header, the extracted line and the gate table vg0 to vg20: the rail, the
* biases found for 0.6, 0.45, 0.3 and 0.15 in falling order, then 0 V
.include photo_setup.inc

* supplies and controls
vvdd33 VDD33 0 {vdd}
vvss VSS 0 0
vpd PD 0 0
vrow ROW_B 0 0
iiref IREF VSS 20n

* gate bias by point, from the table in the setup include
vpoint point 0 0
bvg VG 0 V = pwl(v(point), 0, vg0, 1, vg1, 2, vg2, 3, vg3, 4, vg4, 5, vg5, 6, vg6, 7, vg7, 8, vg8, 9, vg9, 10, vg10, 11, vg11, 12, vg12, 13, vg13, 14, vg14, 15, vg15, 16, vg16, 17, vg17, 18, vg18, 19, vg19, 20, vg20)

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

* dark bases float on femtoamperes at -40 C, so every node gets a shunt. 1e13 Ohm, as in the
* profile bench, put 0.3 pA on every node at a base's potential, which lifted the dark floor at 85 C
* by a third and the shift at ss and -40 C by 4 points. With 1e15 Ohm single points of a sweep fell
* back to the transient operating point, and a Newton limit of 1000 iterations a point avoids that
.option rshunt=1e15 itl1=1000 itl2=1000

.control
set num_threads=1

* pixel 7 lit at 20 nA, columns 6 to 8 from the rail down through the four biases. Each column
* is a sweep of its own, because the step back to the rail with a column change needs gmin stepping,
* which lands on false operating points of the body_bias cell at 85 C
alter ipi7 dc=20n
alter ips7 dc=20n
alter vcolumn dc=6
dc vpoint 0 4 1
write photo_bright_6.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)
alter vcolumn dc=7
dc vpoint 0 4 1
write photo_bright_7.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)
alter vcolumn dc=8
dc vpoint 0 4 1
write photo_bright_8.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)

* a wide object, pixels 5 to 9 at 20 nA, against pixel 7 alone, at the 0.45 set-point
alter vpoint dc=2
alter vcolumn dc=7
op
write photo_one.raw v(xdut.vbi) v(iref)
alter ipi5 dc=20n
alter ips5 dc=20n
alter ipi6 dc=20n
alter ips6 dc=20n
alter ipi8 dc=20n
alter ips8 dc=20n
alter ipi9 dc=20n
alter ips9 dc=20n
op
write photo_five.raw v(xdut.vbi) v(iref)

* the same biases at 2 nA, pixel 7 alone
alter ipi5 dc=0
alter ips5 dc=0
alter ipi6 dc=0
alter ips6 dc=0
alter ipi8 dc=0
alter ips8 dc=0
alter ipi9 dc=0
alter ips9 dc=0
alter ipi7 dc=2n
alter ips7 dc=2n
alter vcolumn dc=6
dc vpoint 0 4 1
write photo_dim_6.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)
alter vcolumn dc=7
dc vpoint 0 4 1
write photo_dim_7.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)
alter vcolumn dc=8
dc vpoint 0 4 1
write photo_dim_8.raw v(point) v(column) v(vg) i(viso) i(vsmo) v(xdut.vbi) v(iref)
quit
.endc

.end
