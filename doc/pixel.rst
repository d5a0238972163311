Retina pixel
============

The pixel ``retina_pixel`` holds an isolated and a smoothing phototransistor, the link that joins its smoothing base to the next pixel, six pMOS switches that carry both emitters to the readout, and a discharge switch on the smoothing base. Every size comes from ``design/pixel.toml``, which the sizing tool writes (``doc/sizing.rst``) and both the netlist generator and the Magic script read. The circuit follows "An Improved BJT-Based Silicon Retina with Tunable Image Smoothing Capability" (Sections II and III), with the departures listed below.

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - kit cell
     - instances
     - size
     - terminals
   * - isolated phototransistor
     - sky130_fd_pr__pnp_05v5_W3p40L3p40
     - 15
     - fixed cell
     - c = VSS, b = PI, e = EI
   * - smoothing phototransistor
     - sky130_fd_pr__pnp_05v5_W3p40L3p40
     - 15
     - fixed cell
     - c = VSS, b = PS, e = ES
   * - link finger
     - sky130_fd_pr__nfet_g5v0d10v5
     - 21
     - W = 20.19 um, L = 1 um
     - d = PS_NEXT, g = VG, s = PS, b = VBI
   * - row switch
     - sky130_fd_pr__pfet_g5v0d10v5
     - 2
     - W = 2 um, L = 0.5 um
     - EI to CI and ES to CS, gate ROW_B
   * - column select
     - sky130_fd_pr__pfet_g5v0d10v5
     - 2
     - W = 2 um, L = 0.5 um
     - CI to ISO and CS to SMO, gate SEL_B
   * - column deselect
     - sky130_fd_pr__pfet_g5v0d10v5
     - 2
     - W = 2 um, L = 0.5 um
     - CI and CS to VE, gate DSEL_B
   * - base discharge
     - sky130_fd_pr__nfet_g5v0d10v5
     - 1
     - W = 0.42 um, L = 2 um
     - PS to VSS, gate PD

The switch bodies are on VDD33. The kit's PNP has a single emitter, so the paper's second row emitter cannot be drawn and the row switches take its place.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - VDD33
     - metal4 rail
     - unswitched 3.3 V supply, the deep n-well of the link and the n-well of the switches
   * - VE
     - metal4 rail
     - switched emitter rail, the level of a deselected column line
   * - VSS
     - metal4 rail
     - substrate and collectors
   * - VG
     - metal4 rail
     - link gate line
   * - VBI
     - metal4 rail
     - link body line
   * - PD
     - metal4 rail
     - power-down, high discharges the smoothing base
   * - ROW_B
     - metal4 rail
     - row select, active low
   * - SEL_B, DSEL_B
     - metal3, top edge
     - column select to the readout and to VE, active low
   * - ISO, SMO
     - metal4 rail
     - readout buses for the isolated and smoothing emitter currents
   * - PI
     - metal2
     - isolated base, where a bench injects photocurrent
   * - PS
     - metal4, left edge
     - smoothing base
   * - PS_NEXT
     - metal4, right edge
     - smoothing base of the next pixel, at the height of PS and 0.4 um short of the right edge, so that the line draws the joint

Layout
------

The cell is 39.5 um wide and 91.17 um tall. The area of 3601.2 um2 comes from ``signoff run signoff/retina_line.toml`` on the sizes in ``design/pixel.toml``, and the height from ``donor_lattice/sizing/geometry.py``, which ``tests/test_geometry.py`` holds equal to the drawn cell. The phototransistors sit at the top as a five by six array at the kit's 6.44 um step, the isolated group above the smoothing group. Each column has a metal1 emitter strap over the emitter plates and a metal1 base strap on the left side of the base rings, and metal2 bars join the columns. The collector rings of neighbouring columns merge into a band of local interconnect, and a metal1 strap in each of the four bands takes a contact at every row and runs down to a bus under the array, which rises to the VSS rail. A line at full light returns about 8 uA of collector current, which therefore reaches VSS in metal rather than through the substrate. The switch row and the discharge switch sit below the array, then ten metal4 rails that run across the whole pitch, then the link.

The link is folded into fingers that run across the line, as many as keep the deep n-well 6.3 um from the next pixel's at the 39.5 um pitch (21 at L = 1 um). It sits in a closed deep n-well with an n-well ring, tapped on all four sides and tied to VDD33. Its guard ring is the p-well tap and goes to VBI. Source and drain stripes are joined in metal and wired to the smoothing base, because LVS treats a source that is reached only through a well as open. The gate riser is placed on the first gate that stands at least 0.8 um from the source and drain risers, to keep metal3 spacing at short lengths. The Magic script draws every length from 1 to 8 um at its largest finger count and refuses fingers shorter than 2.5 um and fewer than 10 phototransistors a side.

Departures from the plan
------------------------

The link is 423.99/1 um in 21 fingers instead of the plan's 1200/8 um. The plan's link holds 17 to 27 pF of channel capacitance at the set-point and cannot settle within the 100 us row (design review T2).

The deep n-well and the switch n-well are tied to VDD33, not to VE. VBI is generated from VDD33, so the p-well to deep n-well junction can never be forward-biased, whatever the order of wake-up (design review S1).

The discharge switch on PS clears the charge that a dark burst leaves on the smoothing base, so a short power-down does not lengthen the next wake-up (design review S2). Its 2 um length keeps its leakage below the junction leakage of the base at every temperature.

Sign-off
--------

The pixel passes signoff's drc check, which runs the kit's KLayout deck and Magic's full rules, and matches its netlist in LVS with 58 devices and 14 ports. Parasitics are extracted as capacitance only. With ``parasitics = "rc"`` Magic's resistance extraction leaves the collector of one phototransistor on a node that no resistor reaches, so the extracted netlist no longer matches. The collector straps did not change that (a rerun on the strapped pixel still left one collector of 30 apart), and the item stands on ``signoff/pending`` as a tool row.
