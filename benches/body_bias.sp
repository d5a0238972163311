body_bias cell alone: transfer, minimum, knee, wake-up, flash and power-down entry into the body line

* the corner's header, the extracted cell, the body line's load (cload), the staircase
* sources vrow, vref and vpi0 to vpi15, and the .tran card of the schedule
.include body_bias_setup.inc

* the powered-down cell leaves nodes between stacked off devices on femtoamperes, and its
* operating point hits a singular matrix without a path to ground from every node. the
* shunts add about 3 pA to leakage_na at 3.3 V
.option rshunt=1e15

* supplies
vvdd VDD33 0 {vdd}
vvss VSS 0 0

* body line: the links and wiring of the extracted line, and the p-well junctions
vload VBI load 0
cload load 0 {cload}

xdut VDD33 VSS ROW_GATE IREF PI0 PI1 PI2 PI3 PI4 PI5 PI6 PI7 PI8 PI9 PI10 PI11 PI12 PI13 PI14 PI15 VBI DISCHARGE body_bias

.control
set num_threads=1
run
write body_bias.raw v(vbi) v(xdut.min) v(iref) v(pi0) v(pi7) v(row_gate) v(discharge) i(vvdd) i(vload) i(vpi7)
quit
.endc

.end
