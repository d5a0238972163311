flash of pixel 7 on the active retina_line, from dark to 20 nA, at the 0.3 and the 0.6 gate biases

* the corner's header, the extracted line, the gate bias vg, the flash time and the isolated bases held
* at their dark level in the powered-down operating point, a level that no run reaches in time
.include flash_setup.inc

* supplies and controls
vvdd33 VDD33 0 {vdd}
vvss VSS 0 0
vpd PD 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vrow ROW_B 0 0
iiref IREF VSS 20n
vvg VG 0 {vg}

* column 7 read at VE_SENSE through ammeters, every other column on VE
eiso iso_drive 0 VE_SENSE 0 1
viso iso_drive ISO 0
esmo smo_drive 0 VE_SENSE 0 1
vsmo smo_drive SMO 0
vsel0 SEL_B0 0 {vdd}
vdsel0 DSEL_B0 0 0
vsel1 SEL_B1 0 {vdd}
vdsel1 DSEL_B1 0 0
vsel2 SEL_B2 0 {vdd}
vdsel2 DSEL_B2 0 0
vsel3 SEL_B3 0 {vdd}
vdsel3 DSEL_B3 0 0
vsel4 SEL_B4 0 {vdd}
vdsel4 DSEL_B4 0 0
vsel5 SEL_B5 0 {vdd}
vdsel5 DSEL_B5 0 0
vsel6 SEL_B6 0 {vdd}
vdsel6 DSEL_B6 0 0
vsel7 SEL_B7 0 0
vdsel7 DSEL_B7 0 {vdd}
vsel8 SEL_B8 0 {vdd}
vdsel8 DSEL_B8 0 0
vsel9 SEL_B9 0 {vdd}
vdsel9 DSEL_B9 0 0
vsel10 SEL_B10 0 {vdd}
vdsel10 DSEL_B10 0 0
vsel11 SEL_B11 0 {vdd}
vdsel11 DSEL_B11 0 0
vsel12 SEL_B12 0 {vdd}
vdsel12 DSEL_B12 0 0
vsel13 SEL_B13 0 {vdd}
vdsel13 DSEL_B13 0 0
vsel14 SEL_B14 0 {vdd}
vdsel14 DSEL_B14 0 0
vsel15 SEL_B15 0 {vdd}
vdsel15 DSEL_B15 0 0

* the line wakes at 5 us, and pixel 7 steps from dark to 20 nA at the flash, every other pixel dark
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
ipi7 PI7 VSS pwl(0 0 {flash} 0 {flash + 10n} 20n)
ips7 PS7 VSS pwl(0 0 {flash} 0 {flash + 10n} 20n)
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

* every node gets the bodybias bench's shunt. With the photo bench's 1e15 Ohm the powered-down
* operating point at tt and -40 C needed the transient fallback
.option rshunt=1e13 itl1=1000 itl2=1000

.control
set num_threads=1
tran 20n 120u
write flash.raw v(xdut.vbi) v(iref) v(pi7) v(ps6) v(ps7) i(viso) i(vsmo)
quit
.endc

.end
