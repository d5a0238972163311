Retina line
===========

The line ``retina_line`` abuts 16 pixels (``doc/pixel.rst``) and joins the link of pixel k to the smoothing base of pixel k + 1. The last pixel, ``retina_pixel_end``, is the pixel without its link. Beside the pixels the line holds the power-down switch, which feeds the switched emitter rail VE from VDD33, the row gate, which opens every row switch while the line is powered down or deselected, a replica pixel, and the body_bias cell (``doc/body_bias.rst``), which drives the body line VBI of every link from the replica base and the lowest of the sixteen isolated bases and closes the base discharges once VBI has fallen. The sizes of the switch and the gate are in ``design/line.toml``, those of the cell in ``design/body_bias.toml``, and both the netlist generator and the Magic scripts read them from there.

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
     - replica base of the body_bias cell, where the bias block sinks the reference current (20 nA)
   * - PD
     - input
     - power-down, high opens the power-down switch and the row switches, turns the body_bias cell off and discharges the smoothing bases
   * - ROW_B
     - input
     - row select, active low, high has the same effect on the pixels and the body_bias cell as PD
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

PD or ROW_B must be high while VDD33 rises and fall only once the supply has settled, because the reference of the body_bias cell starts only on a falling edge of ROW_GATE. A supply that rises slowly with PD and ROW_B both low leaves the reference without current, and the body line and the ratio stay wrong until ROW_GATE next falls (design review U1).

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
     - 15
     - ``design/pixel.toml``
     - ROW_B on ROW_GATE, PD on DISCHARGE, VBI on the cell's output
   * - last pixel
     - retina_pixel_end
     - 1
     - the pixel without its link
     - as the pixel, with no VG, VBI or next base
   * - replica
     - retina_pixel
     - 1
     - ``design/pixel.toml``
     - smoothing base and both link ends on IREF, column on VE, isolated base on VDD33
   * - body_bias cell
     - body_bias
     - 1
     - ``design/body_bias.toml``
     - IREF, PI0 to PI15 and ROW_GATE in, VBI and DISCHARGE out

ROW_GATE is ROW_B or PD. It drives the row switches of every pixel and shuts the body_bias cell down, and the cell's DISCHARGE follows it to the base discharge of every pixel, so a deselected line is exactly a powered-down line (design review L4), and every emitter floats in power-down whatever the column selects do (R1). The gate is made of thick-oxide devices on VDD33, because its inputs swing the full 3.3 V.

The power-down switch must drop less than 1 mV at the largest line current, 13.6 uA at ss and 85 C, so its on-resistance must stay under 73 Ohm. Eight fingers of 20/0.5 um give the figures of ``doc/line_switch.csv``, which ``python -m donor_lattice.benches.powerdown switch`` writes at every corner of the limits file.

The last pixel has no link (design review P1). With the link of pixel 15 drawn and both its ends on PS15, as in the line before, PS15 carried that link's junctions and gate besides the drain of link 14, and at tt and 85 C column 15 read 1.202 nA of dark emitter current against 0.351 nA at column 7. Without the link PS15 holds the drain of link 14 only, as PS0 holds the source of link 0, and the DC profile stays mirror-symmetric about the centre of the line. With the last pixel drawn without its link, the dark line at ff and 85 C read 0.2616 nA at column 15, 0.3820 nA at column 7 and 0.2616 nA at column 0 (photo bench of the signoff run of 2026-12-24 on 4fcb4b1), so column 15 carries 0.68 of the middle's dark current, as column 0 does. At tt and 85 C the dark line has no operating point of the body_bias cell (design review N2), in that run and with ``python -m donor_lattice.benches.photo dark`` on 29dd440. With pixel 3 and pixel 12 lit in turn, the mirror row at 85 C reads 0.00020% at tt, 0.00017% at ss and 0.00026% at ff, against 0.93 to 0.96% with the link drawn on the last pixel (profile bench in the CI run on 5a3c8f7).

Body-bias cell
--------------

The body_bias cell replaces the line's former follower generator. It keeps the replica follower, the clamp, the boost, the pull-down and the discharge delay of that generator, and it lowers VBI as the brightest pixel of the line dims:

   VBI = VR - Voff - alpha max(0, VL - VR + Vk)

VR is the replica base IREF, VL the lowest of the isolated bases PI0 to PI15. Its circuit, its figures at every corner and its mismatch are in ``doc/body_bias.rst``. The replica (``xreplica``) is a pixel of its own beside pixel 15. Its smoothing base is IREF, and its link has both ends on that base, so the replica carries the same phototransistors, link, switches and discharge as every pixel base (L1). Its column is tied to VE (SEL_B on VDD33, DSEL_B on VSS), and its isolated base sits on VDD33, which holds that half off. A bench sinks 20 nA from IREF.

On the extracted line, with pixel 7 lit at 20 nA and VG at 3.3 V, VBI lies 55.3 (ff, -40 C) to 86.8 mV (ss, 85 C) below the replica base (``doc/line_replica.csv``, written by ``python -m donor_lattice.benches.bodybias replica``). The hand check of ``make handcheck`` compares VBI with the cell's transfer from its own bench at the line's replica and isolated bases. It gave 0.00 mV at tt, -0.07 mV at ss and -40 C and +0.94 mV at ff and 85 C, against its limit of 3 mV. The replica levels of that table are the ones the body_bias bench drives its replica input with.

The cell's divider string has false DC solutions, hundreds of volts up, where the voltage coefficients of the kit's xhigh_po model turn its resistance negative, and its reference has a state without current that only its start-up pulse leaves. ngspice's gmin stepping lands on both on the extracted line. Every DC bench of the line therefore first wakes its own circuit from power-down in a 60 us transient and sets the body line, the bases and every named net of the cell to where that run ends (``.nodeset``). Each sweep also checks that VBI lies between 0 and 0.5 V below the replica base at every point, and fails where it does not.

Isolated-base wiring
~~~~~~~~~~~~~~~~~~~~

Each isolated base rises on metal3 from its base bar to a metal4 track of its own above the pixels, 1 um apart, and the sixteen tracks run right past the replica and down on metal3 to the cell's pins on its top edge. Inside the cell each input runs on metal4 to its amplifier. From the extracted line (``signoff extract``, capacitance only, typical corner):

.. list-table::
   :header-rows: 1

   * - net
     - wiring capacitance
     - to the other isolated bases
     - to the smoothing bases
     - largest other coupling
   * - PI0
     - 324 fF
     - 74 fF
     - 0.03 fF
     - 153 fF to VSS, 65 fF to the cell's MIN
   * - PI7
     - 267 fF
     - 162 fF
     - 0.03 fF
     - 62 fF to PI6, 59 fF to PI8
   * - PI15
     - 220 fF
     - 47 fF
     - 0.03 fF
     - 38 fF to the cell's ENABLE
   * - PI0 to PI15
     - 220 to 360 fF
     - 47 to 208 fF
     - 0.03 fF each
     - neighbouring tracks 45 to 72 fF

The smoothing bases see none of it, but a neighbouring isolated base couples up to 72 fF, against about 0.4 pF of phototransistors on an isolated base, so a fast step on one base moves its neighbours by about a seventh of the step until their own photocurrent restores them. Every second input also couples about 65 fF to MIN or 38 fF to ENABLE inside the cell, and a dark isolated base, which floats in power-down, rises 0.41 V at wake-up at tt in the flash bench, through its emitter junction as VE comes up and through these couplings. The DC rows do not see these capacitances. The flash bench (``doc/benches.rst``) does.

Layout
------

The line is 835.2 um wide and 565.7 um tall (``make layout``). The Magic script ``layout/retina_line.tcl`` reads the GDS of the pixel, the last pixel and the body_bias cell, and the frame files that the pixel and cell scripts write (rail heights, port places, the open stretch of the smoothing-base rail, the cell's pins), places the 15 pixels, the last pixel and the replica at the 39.5 um pitch, each by its origin, and draws the rest in the top cell:

* a metal4 joint from the link end of pixel k to the base rail of pixel k + 1, and over the replica's link a metal4 piece that puts both ends on its own base;
* the VG and VBI rails across the last pixel, which draws neither;
* a metal5 strap, 3 um wide, over the VE rail of every pixel, with a via in each pixel;
* the power-down switch and the row gate in a 36 um strip below the pixels, with the switch under the middle of the line;
* metal5 risers from the switch to the VDD33 rail and to the VE strap, and metal3 risers from the row gate to the ROW_B rail of the pixels and to the VSS rail;
* the body_bias cell below that strip, its pins on its top edge at x = 795.8 to 818.3 um (``layout/line_bias.tcl``).

The rails of VBI, VSS, VDD33, PD (as DISCHARGE), ROW_B (as ROW_GATE) and the replica's base rail (as IREF) run on from the replica to the cell's pin columns and drop to them on metal3, the supply and VBI columns 1 um wide. The isolated bases take the tracks described above. The replica's SEL_B, DSEL_B and PI are tied on metal4 over its top to two metal3 columns beside it, down to the VDD33 and VSS rails.

The switch feeds the strap at the middle of the line. Together with the pixel's own 0.8 um metal4 rail the strap has about 0.33 Ohm a pixel, with the sheet resistances of Magic's sky130A technology file (metal5 29 mOhm, metal4 47 mOhm). With 13.6 uA drawn evenly by the 16 pixels, the end pixels sit 9 uV below the feed, under the 0.03 mV that design review L5 allows. This is a hand figure. The extraction is capacitance only (see below), so no simulation has checked it. The replica draws its 0.25 uA from the end of the rail, beyond the strap, which adds under 1 uV at pixel 15.

Every port is labelled on metal in the top cell: VDD33 and VE_SENSE on the metal5 risers beside the switch, PD on metal2 and ROW_B on metal3 at the bottom edge, VSS, VG, ISO and SMO on the rails of pixel 0, IREF on the replica's base rail, the selects on the metal3 lines at the top edge of each pixel, PIk on the metal2 base bar and PSk on the base rail of pixel k. VBI and DISCHARGE are labelled on their rails at the replica's right edge, so that a bench can probe them.

Power-down current
------------------

The power-down bench ``benches/powerdown.sp`` runs on the extracted line at every corner of the limits file. PD is high, every pixel is lit at 20 nA on both bases, ROW_B and every SEL_B and DSEL_B are asserted, VG is at 3.3 V, and the bias block still sinks 20 nA from IREF. ISO and SMO sit at 3.3 V, the readout's fixed reference in power-down, and VE_SENSE drives 1 pF through an ammeter, as a gate input would. The bench prints ``ipd_na``, the sum of the magnitudes of the currents in every source on VDD33, VE_SENSE, VG, IREF, ISO, SMO, PD, ROW_B and the selects, so that a current that leaves by one pin and returns by another counts on both. The reference current is counted with the rest. A camera whose bias block turns IREF off in power-down saves those 20 nA.

Extraction writes no well diodes, so the deck adds the deep n-well junctions of each of the 15 pixels with a link and of the replica from the kit's parasitic diode models, at the drawn sizes that ``donor_lattice/wells.py`` derives from the pixel geometry. The kit's subcircuits take ``area`` in um2 and ``perim`` in um. Their anodes sit on VSS, because the kit puts about 1e-12 Ohm in series with them and an anode on a node that only transistors hold left the operating point undefined. The body_bias cell holds VBI at VSS in power-down, so the p-well junctions see the same bias there.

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

In the signoff run of 2026-12-24 on commit 4fcb4b1, with the body_bias cell in the line and the last pixel without its link (16 deep n-wells), the bench gave 20.07 to 23.82 nA. The per-corner figures above are from the line with its former generator. The hand check below was run again on the new extracted line at tt and 85 C on 2026-12-24: switch 0.0000 nA, 16 wells 2.5610, row gate 0.1047, body_bias cell off 0.2292, replica's isolated half 0.0395, row switches 0.0301, reference 20.0000, shunts 0.0682, sum 23.0329 nA against ipd_na 23.2433 nA (-0.9%). The table below is the former line's.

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

The line with the body_bias cell and the last pixel passes signoff's drc check and matches its netlist in LVS (``signoff run`` of 2026-12-24 on commit 4fcb4b1), and so does the last pixel as a cell of its own. Parasitics are extracted as capacitance only, as for the pixel. With ``parasitics = "rc"`` Magic's resistance extraction left the collectors of 15 phototransistors on 8 nodes that no resistor reaches, and the item stands on ``signoff/pending`` as a tool row.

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

The compensation cut (``compensation_cut.patch``) joins the low end of the cell's divider to the replica base in place of the minimum, in the netlist and the layout alike, and must fail the decade row. In the signoff run of 2026-12-24 on 29dd440 it did: the shift reached 27.5% at tt and 85 C, 22.4% at ss and 85 C and 15.5% at tt and -40 C, against 6.4%, 3.5% and 3.3% on the line as drawn.
