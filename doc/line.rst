Retina line
===========

The line ``retina_line`` abuts 16 pixels (``doc/pixel.rst``) and joins the link of pixel k to the smoothing base of pixel k + 1. Beside the pixels it holds the power-down switch, which feeds the switched emitter rail VE from VDD33, the row gate, which opens every row switch while the line is powered down or deselected, and the body-bias generator, which drives the body line VBI of every link from a replica base and closes the base discharges once VBI has fallen. The sizes of the switch, the gate and the generator are in ``design/line.toml``, and both the netlist generator and the Magic script read them from there.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD33
     - supply
     - unswitched 3.3 V, source of the power-down switch, the row gate, every deep n-well and switch n-well
   * - VSS
     - supply
     - substrate and collectors
   * - VG
     - input
     - link gate line, 0 to 3.3 V
   * - IREF
     - analog
     - replica base of the body-bias generator, where the bias block sinks the reference current (20 nA)
   * - PD
     - input
     - power-down, high opens the power-down switch and the row switches, turns the generator off and discharges the smoothing bases
   * - ROW_B
     - input
     - row select, active low, high has the same effect on the pixels and the generator as PD
   * - VE_SENSE
     - output
     - the switched emitter rail VE, sensed at the switch, the reference at which the readout holds ISO and SMO
   * - ISO, SMO
     - output
     - readout buses of the isolated and smoothing emitter currents
   * - SEL_B0 to SEL_B15
     - input
     - column select to the readout, active low
   * - DSEL_B0 to DSEL_B15
     - input
     - column select to VE, active low
   * - PI0 to PI15
     - analog
     - isolated bases, where a bench injects photocurrent
   * - PS0 to PS15
     - analog
     - smoothing bases

The netlist names the buses bit by bit (``SEL_B7`` for SEL_B[7]), in the order of the table.

VE_SENSE is valid only while PD is low. In power-down VE floats, so the readout needs a fixed reference then, and it must slew back to VE_SENSE at wake-up. While the line is active every emitter sees a node at the potential of VE. The readout holds ISO and SMO at VE_SENSE rather than at VDD33, because otherwise the read pixel would sit above its neighbours by the drop of the power-down switch (design review R9).

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - kit cell
     - instances
     - size
     - terminals
   * - power-down switch
     - sky130_fd_pr__pfet_g5v0d10v5
     - 8
     - W = 20 um, L = 0.5 um
     - VDD33 to VE, gate PD, body VDD33
   * - row gate, NOR
     - sky130_fd_pr__pfet_g5v0d10v5, sky130_fd_pr__nfet_g5v0d10v5
     - 2 and 2
     - W = 2 um, L = 0.5 um
     - ROW_B and PD in, NOR_OUT out
   * - row gate, inverter
     - sky130_fd_pr__pfet_g5v0d10v5, sky130_fd_pr__nfet_g5v0d10v5
     - 1 and 1
     - W = 2 um, L = 0.5 um
     - NOR_OUT in, ROW_GATE out
   * - pixel
     - retina_pixel
     - 16
     - ``design/pixel.toml``
     - ROW_B on ROW_GATE, PD on DISCHARGE, VBI on the generator's output
   * - body-bias generator
     - retina_pixel, sky130_fd_pr__pfet_g5v0d10v5, sky130_fd_pr__nfet_g5v0d10v5
     - 1 and 37
     - see below
     - IREF, ROW_GATE in, VBI and DISCHARGE out

ROW_GATE is ROW_B or PD. It drives the row switches of every pixel and shuts the generator down, and the generator's DISCHARGE follows it to the base discharge of every pixel, so a deselected line is exactly a powered-down line (design review L4), and every emitter floats in power-down whatever the column selects do (R1). The gate is made of thick-oxide devices on VDD33, because its inputs swing the full 3.3 V.

The power-down switch must drop less than 1 mV at the largest line current, 13.6 uA at ss and 85 C, so its on-resistance must stay under 73 Ohm. Eight fingers of 20/0.5 um give the figures of ``doc/line_switch.csv``, which ``python -m donor_lattice.benches.powerdown switch`` writes at every corner of the limits file.

The link of the last pixel has both ends on its own base, PS15, so it carries no current and the DC profile of the line stays mirror-symmetric about its centre. PS15 still carries the junctions and the gate capacitance of that link, about one link more than PS0 holds, which makes the line slightly asymmetric in its transients. In the extracted netlist Magic gives that link half as much junction again on PS15, as it does the replica's (see the body-bias generator below). The mirror row of the profile bench measures what is left: 0.074 to 0.079% at -40 and 27 C, and 0.94 to 0.97% at 85 C, where the extra junctions of PS15 add about 0.43 nA of dark emitter current at the right end (``doc/benches.rst``).

Body-bias generator
-------------------

VBI must sit a fixed offset below the lit smoothing bases at every corner (design review R2), and it must never stand more than 0.3 V above any smoothing base, because a p-well above a base forward-biases the link's source and drain junctions. The generator follows a replica base held at IREF, which is a pixel of its own (``xreplica``) placed beside pixel 15. Its smoothing base is IREF, and its link has both ends on that base, so the replica carries the same fifteen phototransistors, the same link fingers with the gate on VG and the body on VBI, the same row and deselect switches from VE and the same discharge switch as every pixel base (L1). Its column is tied to VE (SEL_B on VDD33, DSEL_B on VSS), and its isolated base sits on VDD33, which holds that half off. A bench sinks 20 nA from IREF, as the photocurrent of a lit pixel.

A follower copies the replica base to VBI, less the offset that the sizing tool publishes (50 mV in ``design/pixel.toml``). It is a five-transistor OTA from VDD33 with an nfet input pair and a pfet mirror, and VBI is both its output and its inverting input. The body-side input is three 10/1 um devices against one of 13.35/1 um on the replica side, and the offset is set by that ratio. The input pair works in weak to moderate inversion, so the offset grows with temperature, from 40 mV at -40 C to 60 mV at 85 C. The tool assumes 50 mV at every corner (design review G3). The body effect at their sources keeps the input devices in saturation at the 2.5 to 2.9 V of the replica base. A clamp keeps VBI from ever passing the replica base: a second OTA of equal inputs compares the two and, through a pfet stage, turns on a 10/0.5 um nfet that pulls VBI down. While VBI stays below the replica base, the clamp's second stage holds that nfet off. With the generator alone at tt, its replica input held at 2.6 V and 100 uA forced into VBI, more than the follower's tail can take, the clamp holds VBI at 2.599 V, and without the forced current its gate stays below 0.1 V (``tests/test_bodybias.py``).

The follower slews at its 16 uA tail, which is slow against the bases at wake-up with VG = 0 (see the bench below). A boost helps it there: a 4/0.5 um nfet with its gate on the replica base and its source on VBI, fed from VDD33 through a pfet that ROW_GATE turns off. It lifts VBI quickly to a threshold below the replica base, about 1.2 V below with the body effect, and then turns itself off, so it cannot bring VBI within a threshold of the replica base, and the follower does the rest.

While ROW_GATE is high the bias is off, the OTA and the clamp carry no current, and two 10/0.5 um nfets hold VBI at VSS. They sink 2.0 to 3.2 mA at 0.3 V (``doc/line_generator.csv``), more than ten times the 0.2 mA that L2 asks for. DISCHARGE is ROW_GATE and not SLOW. SLOW is ROW_GATE inverted, and it falls slowly because a 0.42/20 um nfet discharges two 10/10 um gate capacitors. At power-down entry VBI falls below 0.3 V at most 17 ns after PD starts to rise (10 ns ramp), and DISCHARGE follows 184 to 417 ns later, in the bench runs below. At wake-up DISCHARGE falls with ROW_GATE, so the replica base and the pixel bases are released together and the replica charges as they do.

.. list-table::
   :header-rows: 1

   * - devices
     - kit cell
     - instances
     - W/L (um)
     - terminals
   * - replica
     - retina_pixel
     - 1
     - ``design/pixel.toml``
     - PS and PS_NEXT on IREF, PI and SEL_B on VDD33, DSEL_B on VSS
   * - enable inverter
     - pfet, nfet
     - 1 and 1
     - 2/0.5
     - ROW_GATE in, ENABLE out
   * - delay
     - pfet, nfet, nfet capacitors
     - 1, 1 and 2
     - 2/0.5, 0.42/20, 10/10
     - ROW_GATE in, SLOW out
   * - discharge NOR
     - pfet, nfet
     - 2 and 2
     - 2/0.5
     - ENABLE and SLOW in, DISCHARGE out
   * - bias
     - pfet, nfet, nfet
     - 1, 1 and 1
     - 0.42/8, 4/2 (diode), 2/0.5 (off switch)
     - ROW_GATE in, NB out
   * - follower
     - nfet tail, nfet inputs, pfet mirror
     - 4, 1 + 3 and 2
     - 4/2, 13.35/1 and 10/1, 8/1
     - IREF and VBI in, VBI out
   * - pull-down
     - nfet
     - 2
     - 10/0.5
     - VBI to VSS while ROW_GATE is high
   * - boost
     - nfet follower, pfet switch
     - 1 and 1
     - 4/0.5, 4/0.5
     - IREF in, VBI pulled up while ROW_GATE is low
   * - clamp
     - nfet tail, nfet inputs, pfet mirror, pfet hold, pfet and nfet stage, nfet off switch, nfet clamp
     - 1, 2, 2, 1, 1 and 1, 1, 1
     - 4/2, 10/1, 8/1, 2/0.5, 4/0.5 and 4/2, 2/0.5, 10/0.5
     - IREF and VBI in, VBI pulled down

Every kit device is thick-oxide (``sky130_fd_pr__pfet_g5v0d10v5`` and ``sky130_fd_pr__nfet_g5v0d10v5``), and the generator holds 58 + 37 = 95 devices. It takes 186.7 x 95.6 um beside the replica, 17850 um2, and the replica another 3603 um2.

``python -m donor_lattice.benches.bodybias supply --netlist build/extracted/retina_line.spice`` writes ``doc/line_generator.csv``. For each corner it takes the replica base and VBI from an operating point of the extracted line (active, pixel 7 lit at 20 nA, VG at 3.3 V), then runs the generator's own devices with IREF held at that replica base and takes their supply current, with ROW_GATE low and with it high. Six devices carry the bias current (the diode, the four tails and the clamp's tail), and the command fails if the supply current departs from six bias currents by more than 10%. The clamp's second-stage sink carries nothing while the clamp is idle. It also takes the pull-down's current at 0.3 V and, at tt, checks it against the slope at which the same devices discharge 30 pF, within 10% (0.1% in the run below).

.. list-table::
   :header-rows: 1

   * - corner
     - replica base (V)
     - VBI (V)
     - offset (mV)
     - active (uA)
     - power-down (nA)
     - pull-down at 0.3 V (mA)
   * - tt_cold
     - 2.5888
     - 2.5477
     - 41.1
     - 29.3
     - 0.0002
     - 3.07
   * - tt
     - 2.7269
     - 2.6767
     - 50.3
     - 23.7
     - 0.0117
     - 2.49
   * - tt_hot
     - 2.8495
     - 2.7906
     - 58.9
     - 20.8
     - 0.3018
     - 2.10
   * - ss_cold
     - 2.5848
     - 2.5449
     - 40.0
     - 25.8
     - 0.0002
     - 2.95
   * - ss
     - 2.7214
     - 2.6723
     - 49.1
     - 20.9
     - 0.0046
     - 2.38
   * - ss_hot
     - 2.8425
     - 2.7848
     - 57.7
     - 18.4
     - 0.1363
     - 2.00
   * - ff_cold
     - 2.5922
     - 2.5500
     - 42.2
     - 33.0
     - 0.0003
     - 3.19
   * - ff
     - 2.7317
     - 2.6803
     - 51.4
     - 26.6
     - 0.0317
     - 2.60
   * - ff_hot
     - 2.8555
     - 2.7954
     - 60.1
     - 23.4
     - 0.6956
     - 2.19

The offset moves with temperature as the input pair's slope does, by about 0.16 mV/K. The base of a pixel that is brighter than the reference by a fixed ratio moves the same way, so the margin that the offset keeps for a bright pixel stays about a ratio of seven at every temperature.

Bench. ``benches/bodybias.sp`` runs on the extracted line at every corner, in six transients: wake-up from power-down with pixel 7 lit at 20 nA and every other pixel dark, power-down entry from the active state with every pixel lit, and ROW_B high with PD low held for 5 ms with every pixel lit, each at VG = 0 and 3.3 V. VG is driven through 7 kOhm, the source impedance of L3, and the edge is at 1 us. Extraction writes no well diodes, and the kit's pw2dn model with its near-zero series resistance left the generator's operating point on a false solution, so the deck stands the seventeen p-well junctions in as one 4.4 pF capacitor from VBI to VDD33 (the model's value at tt and 0.6 V of reverse bias, 21% more at ss and 21% less at ff). The post script ``python -m donor_lattice.benches.bodybias post`` reads the waveforms and prints:

* ``vbi_excess_v``, the largest excess of VBI over the lowest of the 16 smoothing bases at any point of any run, held at 0.3 V by the project's bodybias row, and the same for each case;
* ``vbi_settle_us`` and ``base7_settle_us``, the time after the wake-up edge at which VBI and pixel 7's base stay within 1% of their value at 300 us, the slower of the two gate biases;
* ``discharge_lead_ns``, the least time from VBI passing below 0.3 V to DISCHARGE passing 0.5 V, over the entry and deselect runs. A negative figure would mean that the discharge began before VBI had fallen.

``signoff run signoff/retina_line.toml`` on the extracted line gave (limit of ``vbi_excess_v`` 0.3 V):

.. list-table::
   :header-rows: 1

   * - corner
     - vbi_excess_v
     - wake-up
     - entry
     - deselect
     - vbi_settle_us
     - base7_settle_us
     - discharge_lead_ns
   * - tt_cold
     - 0.087
     - 0.087
     - 0.0021
     - 0.0022
     - 12.5
     - 14.8
     - 212
   * - tt
     - 0.073
     - 0.073
     - 0.0005
     - 0.0008
     - 12.6
     - 21.0
     - 286
   * - tt_hot
     - 0.055
     - 0.055
     - 0.0007
     - 0.0009
     - 12.7
     - 24.9
     - 351
   * - ss_cold
     - 0.109
     - 0.109
     - 0.0018
     - 0.0022
     - 16.0
     - 13.0
     - 251
   * - ss
     - 0.091
     - 0.091
     - 0.0006
     - 0.0008
     - 16.0
     - 20.0
     - 338
   * - ss_hot
     - 0.071
     - 0.071
     - 0.0008
     - 0.0009
     - 15.8
     - 24.0
     - 417
   * - ff_cold
     - 0.064
     - 0.064
     - 0.0029
     - 0.0030
     - 9.0
     - 15.4
     - 184
   * - ff
     - 0.049
     - 0.049
     - 0.0009
     - 0.0010
     - 10.2
     - 21.5
     - 256
   * - ff_hot
     - 0.034
     - 0.034
     - 0.0006
     - 0.0010
     - 9.6
     - 23.7
     - 306

Every excess comes from the wake-up at VG = 0. With the links off, the bases charge through their emitter junctions in about 0.6 us. The boost has VBI at about 1.3 V by then, and the follower, slewing at its 16 uA into about 25 pF (the slope of VBI in these runs), takes it the rest of the way in another 2 to 3 us. The rising body pushes the bases up through the links' source and drain junctions, and the lit ones come back down only by their photocurrent. In the extracted line the replica rises further than pixel 7, because Magic's extraction gives the replica's link, whose source and drain are both IREF, 193.7 um2 of junction on IREF against 129.1 um2 on PS7. The replica's stripes are the same as a pixel base's, so the replica is 50% too heavy in the extracted netlist. The same run at ss and -40 C with the replica link's junction area edited in the extracted netlist to the drawn 129.1 um2 gave an excess of 0.007 V instead of 0.109 V. Without the boost the two figures were 0.026 V and 0.182 V. At VG = 3.3 V the inverted channels shield the bodies, VBI follows the replica up from below, and the wake-up excess stays at or below 0.4 mV at every corner (read from the same runs' waveforms).

Hand check. ``python -m donor_lattice.benches.bodybias check --netlist build/extracted/retina_line.spice --corner tt`` compares VBI of the extracted line (active, pixel 7 lit) with the replica alone, a lone ``retina_pixel`` wired as the line wires the replica, from an operating point of its own, less the offset. It fails beyond 10 mV. At tt it gave:

.. list-table::
   :header-rows: 1

   * - quantity
     - V
   * - replica base in the line
     - 2.7269
   * - replica base alone
     - 2.7269
   * - offset from ``design/pixel.toml``
     - 0.0500
   * - expected VBI
     - 2.6769
   * - VBI in the line
     - 2.6767

VBI lies 0.26 mV below the expectation.

CI runs it with ``make handcheck``.

Layout
------

The line is 858.22 um wide and 128.67 um tall, and signoff reports an area of 110427 um2 (``signoff run signoff/retina_line.toml``). The Magic script ``layout/retina_line.tcl`` reads the pixel's GDS and a frame file that the pixel script writes (rail heights, port places and the open stretch of the smoothing-base rail), places the 16 pixels and the replica at the 39.5 um pitch and draws the rest in the top cell:

* a metal4 joint from the link end of pixel k to the base rail of pixel k + 1, and over the links of pixel 15 and of the replica a metal4 piece that puts both ends on their own base;
* a metal5 strap, 3 um wide, over the VE rail of every pixel, with a via in each pixel;
* the power-down switch and the row gate in a 36 um strip below the pixels, with the switch under the middle of the line;
* metal5 risers from the switch to the VDD33 rail and to the VE strap, and metal3 risers from the row gate to the ROW_B rail of the pixels and to the VSS rail;
* the body-bias generator (``layout/body_bias.tcl``) to the right of the replica.

The generator's devices stand in two rows, one above and one below the band of metal4 rails, each in its own guard ring. The rails of VBI, PS (as IREF), VSS, VDD33, PD (as DISCHARGE) and ROW_B (as ROW_GATE) run on from the replica into the generator, and its inner nets take metal4 tracks of their own in the same band. Sources and drains reach the band on metal3, and gates reach metal4 tracks on the far side of each row, which a column of metal3 links joins to the band. A device of the lower row moves right until its risers clear those of the upper row. The replica's SEL_B, DSEL_B and PI are tied on metal4 over its top to two metal3 columns beside it, down to the VDD33 and VSS rails.

The switch feeds the strap at the middle of the line. Together with the pixel's own 0.8 um metal4 rail the strap has about 0.33 Ohm a pixel, with the sheet resistances of Magic's sky130A technology file (metal5 29 mOhm, metal4 47 mOhm). With 13.6 uA drawn evenly by the 16 pixels, the end pixels sit 9 uV below the feed, under the 0.03 mV that design review L5 allows. This is a hand figure. The extraction is capacitance only (see below), so no simulation has checked it. The replica draws its 0.25 uA from the end of the rail, beyond the strap, which adds under 1 uV at pixel 15.

Every port is labelled on metal in the top cell: VDD33 and VE_SENSE on the metal5 risers beside the switch, PD on metal2 and ROW_B on metal3 at the bottom edge, VSS, VG, ISO and SMO on the rails of pixel 0, IREF on the replica's base rail, the selects on the metal3 lines at the top edge of each pixel, PIk on the metal2 base bar and PSk on the base rail of pixel k. VBI and DISCHARGE are labelled on their rails at the replica's right edge, so that a bench can probe them.

Power-down current
------------------

The power-down bench ``benches/powerdown.sp`` runs on the extracted line at every corner of the limits file. PD is high, every pixel is lit at 20 nA on both bases, ROW_B and every SEL_B and DSEL_B are asserted, VG is at 3.3 V, and the bias block still sinks 20 nA from IREF. ISO and SMO sit at 3.3 V, the readout's fixed reference in power-down, and VE_SENSE drives 1 pF through an ammeter, as a gate input would. The bench prints ``ipd_na``, the sum of the magnitudes of the currents in every source on VDD33, VE_SENSE, VG, IREF, ISO, SMO, PD, ROW_B and the selects, so that a current that leaves by one pin and returns by another counts on both. The reference current is counted with the rest. A camera whose bias block turns IREF off in power-down saves those 20 nA.

Extraction writes no well diodes, so the deck adds the deep n-well junctions of each of the 16 pixels and the replica from the kit's parasitic diode models, at the drawn sizes that ``donor_lattice/wells.py`` derives from the pixel geometry. The kit's subcircuits take ``area`` in um2 and ``perim`` in um. Their anodes sit on VSS, because the kit puts about 1e-12 Ohm in series with them and an anode on a node that only transistors hold left the operating point undefined. The generator holds VBI at VSS in power-down, so the p-well junctions see the same bias there.

.. list-table::
   :header-rows: 1

   * - junction
     - kit model
     - drawn size a pixel
     - area
     - perimeter
   * - p-well (VBI) to deep n-well (VDD33)
     - sky130_fd_pr__model__parasitic__diode_pw2dn
     - 30.89 x 24.57 um
     - 759.0 um2
     - 110.9 um
   * - substrate (VSS) to deep n-well (VDD33)
     - sky130_fd_pr__model__parasitic__diode_ps2dn
     - 33.09 x 26.77 um
     - 885.8 um2
     - 119.7 um

The deck sets ``rshunt`` to 1e14 Ohm, because the floating emitters made the operating point at 27 C and below depend on gmin stepping, and on some solver settings it fell back to a transient operating point with a wrong result. The shunts add about 22 pA. The n-well junctions of the switch wells are not in the deck. A hand calculation from the kit's ps2nw card puts them at about 50 pA at 85 C.

``ipd_na`` from ``signoff run signoff/retina_line.toml`` on the extracted line (limit 100 nA):

.. list-table::
   :header-rows: 1

   * - corner
     - ipd_na
   * - tt_cold
     - 20.022
   * - tt
     - 20.040
   * - tt_hot
     - 23.240
   * - ss_cold
     - 20.022
   * - ss
     - 20.030
   * - ss_hot
     - 22.985
   * - ff_cold
     - 20.022
   * - ff
     - 20.069
   * - ff_hot
     - 23.863

The reference current makes up 20 nA at every corner. At 85 C the deep n-well junctions carry almost all of the rest, the substrate junction about 149 pA a well and the p-well junction about 12 pA a well at tt. The generator itself draws at most 0.70 nA (ff, 85 C, ``doc/line_generator.csv``). The power-down switch carries next to nothing in this bench, because the asserted selects hold VE at the 3.3 V of ISO and SMO. With the readout's reference lower, VE follows it and the switch's off current comes in, at most 78 pA at ff and 85 C (``doc/line_switch.csv``).

Hand check. ``python -m donor_lattice.benches.powerdown check --netlist build/extracted/retina_line.spice --corner tt_hot`` runs the bench on the extracted line and then each term from an operating point of its own: the switch alone at the VE that the full run found, the 34 diodes alone, the row gate alone with PD high and ROW_B low, the generator's devices alone with ROW_GATE high, the replica's isolated phototransistors with their base on VDD33, the 34 row switches into their emitters, the reference current, and the shunts, taken from a rerun with the shunt resistance doubled. The check fails beyond 20%. On the extracted line at tt_hot it gave:

.. list-table::
   :header-rows: 1

   * - term
     - nA
   * - power-down switch, off
     - 0.0000
   * - deep n-well junctions, 17 wells
     - 2.7236
   * - row gate
     - 0.1047
   * - body-bias generator, row gate off
     - 0.3018
   * - replica's isolated half, base on VDD33
     - 0.0395
   * - row switches into the floating emitters
     - 0.0301
   * - replica reference
     - 20.0000
   * - node shunts
     - 0.0221
   * - sum
     - 23.2219
   * - ipd_na
     - 23.2403

The sum is 0.1% below the bench's figure. CI runs the same check with ``make handcheck``.

Sign-off
--------

The line passes signoff's drc check and matches its netlist in LVS with 1037 devices and 73 ports. Parasitics are extracted as capacitance only, as for the pixel. With ``parasitics = "rc"`` Magic's resistance extraction left the collectors of 15 phototransistors on 8 nodes that no resistor reaches, and the item stands on ``signoff/pending`` as a tool row.

Three layout faults are planted by signoff from patches in ``tests/faults/``. Each must fail its check on the line.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - the joint between the link of pixel 3 and the base of pixel 4 left out
     - ``link_opened.patch``
     - lvs (PS4 lacks a link terminal)
   * - pixels 4 to 15 drawn 7.57 um to the left, so the base n-wells of pixels 3 and 4 stand 1.0 um apart
     - ``nwell_spacing.patch``
     - drc (nwell.2a, 1.27 um)
   * - ISO and SMO labels exchanged
     - ``ports_swapped.patch``
     - lvs

The opened link must also fail the mirror row, and it does at all nine corners (fault link_opened_mirror, ``doc/benches.rst``). The exchanged ports must also fail the bar polarity row, which waits for the moving-bar bench and stands on ``signoff/pending`` (``unbuilt:fault:ports_swapped_bar``).
