Retina line
===========

The line ``retina_line`` abuts 16 pixels (``doc/pixel.rst``) and joins the link of pixel k to the smoothing base of pixel k + 1. Beside the pixels it holds the power-down switch, which feeds the switched emitter rail VE from VDD33, and the row gate, which opens every row switch and closes every base discharge while the line is powered down or deselected. The body line VBI is still a port. The body-bias generator that will drive it inside the line is not built yet. The sizes of the switch and the gate are in ``design/line.toml``, and both the netlist generator and the Magic script read them from there.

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
   * - VBI
     - input
     - link body line, held at VSS in power-down
   * - PD
     - input
     - power-down, high opens the power-down switch and the row switches and discharges the smoothing bases
   * - ROW_B
     - input
     - row select, active low, high has the same effect on the pixels as PD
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
     - PD and ROW_B of every pixel on ROW_GATE

ROW_GATE is ROW_B or PD. It drives the row switches and the base discharge of every pixel, so a deselected line is exactly a powered-down line (design review L4), and every emitter floats in power-down whatever the column selects do (R1). The gate is made of thick-oxide devices on VDD33, because its inputs swing the full 3.3 V.

The power-down switch must drop less than 1 mV at the largest line current, 13.6 uA at ss and 85 C, so its on-resistance must stay under 73 Ohm. Eight fingers of 20/0.5 um give the figures of ``doc/line_switch.csv``, which ``python -m donor_lattice.powerdown switch`` writes at every corner of the limits file.

The link of the last pixel has both ends on its own base, PS15, so it carries no current and the DC profile of the line stays mirror-symmetric about its centre. PS15 still carries the junctions and the gate capacitance of that link, about one link more than PS0 holds, which makes the line slightly asymmetric in its transients. The mirror row of the profile bench, which is not built yet, will measure what is left.

Layout
------

The line is 632.0 um wide and 127.21 um tall, and signoff reports an area of 80397 um2 (``signoff run signoff/retina_line.toml``). The Magic script ``layout/retina_line.tcl`` reads the pixel's GDS and a frame file that the pixel script writes (rail heights, port places and the open stretch of the smoothing-base rail), places the pixels at the 39.5 um pitch and draws the rest in the top cell:

* a metal4 joint from the link end of pixel k to the base rail of pixel k + 1, and over the link of pixel 15 a metal4 piece that puts both its ends on PS15;
* a metal5 strap, 3 um wide, over the VE rail of every pixel, with a via in each pixel;
* the power-down switch and the row gate in a 36 um strip below the pixels, with the switch under the middle of the line;
* metal5 risers from the switch to the VDD33 rail and to the VE strap, and metal3 risers from the row gate to the PD and ROW_B rails of the pixels and to the VSS rail.

The switch feeds the strap at the middle of the line. Together with the pixel's own 0.8 um metal4 rail the strap has about 0.33 Ohm a pixel, with the sheet resistances of Magic's sky130A technology file (metal5 29 mOhm, metal4 47 mOhm). With 13.6 uA drawn evenly by the 16 pixels, the end pixels sit 9 uV below the feed, under the 0.03 mV that design review L5 allows. This is a hand figure. The extraction is capacitance only (see below), so no simulation has checked it.

Every port is labelled on metal in the top cell: VDD33 and VE_SENSE on the metal5 risers beside the switch, PD on metal2 and ROW_B on metal3 at the bottom edge, VSS, VG, VBI, ISO and SMO on the rails of pixel 0, the selects on the metal3 lines at the top edge of each pixel, PIk on the metal2 base bar and PSk on the base rail of pixel k.

Power-down current
------------------

The power-down bench ``benches/powerdown.sp`` runs on the extracted line at every corner of the limits file. PD is high, every pixel is lit at 20 nA on both bases, ROW_B and every SEL_B and DSEL_B are asserted, VG is at 3.3 V and VBI at VSS, its power-down level. ISO and SMO sit at 3.3 V, the readout's fixed reference in power-down, and VE_SENSE drives 1 pF through an ammeter, as a gate input would. The bench prints ``ipd_na``, the sum of the magnitudes of the currents in every source on VDD33, VE_SENSE, VG, VBI, ISO, SMO, PD, ROW_B and the selects, so that a current that leaves by one pin and returns by another counts on both.

Extraction writes no well diodes, so the deck adds the deep n-well junctions of each pixel from the kit's parasitic diode models, at the drawn sizes that ``donor_lattice/wells.py`` derives from the pixel geometry. The kit's subcircuits take ``area`` in um2 and ``perim`` in um.

.. list-table::
   :header-rows: 1

   * - junction
     - kit model
     - drawn size a pixel
     - area
     - perimeter
   * - p-well (VBI) to deep n-well (VDD33)
     - sky130_fd_pr__model__parasitic__diode_pw2dn
     - 30.89 x 24.61 um
     - 760.2 um2
     - 111.0 um
   * - substrate (VSS) to deep n-well (VDD33)
     - sky130_fd_pr__model__parasitic__diode_ps2dn
     - 33.09 x 26.81 um
     - 887.1 um2
     - 119.8 um

The deck sets ``rshunt`` to 1e14 Ohm, because the floating emitters made the operating point at 27 C and below depend on gmin stepping, and on some solver settings it fell back to a transient operating point with a wrong result. The shunts add about 18 pA, which is most of the figure at the cold and 27 C corners. The n-well junctions of the switch wells are not in the deck. A hand calculation from the kit's ps2nw card puts them at about 50 pA at 85 C.

``ipd_na`` from ``signoff sim signoff/retina_line.toml powerdown`` on the extracted line (limit 100 nA):

.. list-table::
   :header-rows: 1

   * - corner
     - ipd_na
   * - tt_cold
     - 0.018
   * - tt
     - 0.025
   * - tt_hot
     - 2.899
   * - ss_cold
     - 0.018
   * - ss
     - 0.021
   * - ss_hot
     - 2.809
   * - ff_cold
     - 0.018
   * - ff
     - 0.034
   * - ff_hot
     - 3.126

At 85 C the deep n-well junctions carry almost all of it, the substrate junction about 149 pA a pixel and the p-well junction about 12 pA a pixel at tt. The power-down switch carries next to nothing in this bench, because the asserted selects hold VE at the 3.3 V of ISO and SMO. With the readout's reference lower, VE follows it and the switch's off current comes in, at most 78 pA at ff and 85 C (``doc/line_switch.csv``).

Hand check. ``python -m donor_lattice.powerdown check --netlist build/extracted/retina_line.spice --corner tt_hot`` runs the bench on the extracted line and then each term from an operating point of its own: the switch alone at the VE that the full run found, the 32 diodes alone, the row gate alone with PD high and ROW_B low, the 32 row switches into their emitters, and the shunts, taken from a rerun with the shunt resistance doubled. The check fails beyond 20%. On the extracted line at tt_hot it gave:

.. list-table::
   :header-rows: 1

   * - term
     - nA
   * - power-down switch, off
     - 0.0000
   * - deep n-well junctions, 16 pixels (VDD33 2.5634, VBI 0.1877)
     - 2.7510
   * - row gate
     - 0.1047
   * - row switches into the floating emitters
     - 0.0291
   * - node shunts
     - 0.0178
   * - sum
     - 2.9027
   * - ipd_na
     - 2.8986

The sum is 0.1% above the bench's figure. CI runs the same check with ``make handcheck``.

Sign-off
--------

The line passes signoff's drc check and matches its netlist in LVS with 942 devices and 73 ports. Parasitics are extracted as capacitance only, as for the pixel. With ``parasitics = "rc"`` Magic's resistance extraction left the collectors of 15 phototransistors on 8 nodes that no resistor reaches, and the item stands on ``signoff/pending`` as a tool row.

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

The opened link must also fail the mirror row, and the exchanged ports the bar polarity row. Both rows wait for their benches and stand on ``signoff/pending``.
