Design review
=============

The plan of the retina line was read against the requirement before design work started, and a second reading added three cases (S1 to S3). The sizing work added T1 and T2, a later reading of the line's mode changes added L1 to L5, the runs of the body-bias generator added G1 to G3, the profile bench added P1, the photo bench added D1 to D3, the review of the decade and wake-up plan added C1 to C4, the review of the compensated body line added B1 to B5, the runs of the body_bias cell added B6 and B7, and the line with the cell added N1, N2, W1 and U1. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose covering test belongs to a part that is not built yet names that part and stays open on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - With PD high but ROW_B and one SEL_B asserted, the selected pixel keeps its emitters at 3.3 V through the switches and the readout buses. Its lit isolated phototransistor alone draws 154 nA (tt, -40 C) to 426 nA (ss, 85 C), and with every select asserted the line draws 5 to 14 uA.
     - high
     - The line gates the row switches with ROW_B or PD in thick-oxide logic from VDD33, so every emitter floats in power-down.
     - The power-down bench (``benches/powerdown.sp``) on the extracted line, with PD high and ROW_B and every select asserted, gives 20.02 to 23.86 nA at the nine corners against the 100 nA row, 20 nA of it the replica's reference current, and ISO and SMO together carry 37 pA at tt, 85 C, so every emitter floats (``doc/line.rst``). The wake-up bench with column 7 selected throughout is still open (``retina_line:spec:settle*``), and the extracted line already misses the settle row at ss and -40 C at either published bias.
   * - R2
     - With the link body on a fixed bias 300 mV below the lit base, a 300/8 link reaches a ratio of only 0.10 (ss, -40 C) to 0.27 (ff, 85 C) at VG = 3.3 V. A bias fixed for 85 C forward-biases the p-well into the bases by up to 0.57 V at -40 C.
     - high
     - The link sits in an isolated p-well whose body line VBI follows a replica base, with an offset that the sizing tool solves. The starting link is 1200/8, and the tool must hold the 0.6 point at or below 3.25 V at ss, -40 C.
     - The window table (``design/window.csv``) puts 0.6 at or below 3.25 V at all nine corners, with VBI 50 mV below a replica base at 20 nA and a link of 423.99/1 um. The line's body-bias generator holds VBI 50.3 mV below its replica base at tt and 40 to 60 mV below it over the corners (``doc/line_generator.csv``, and G3). Closed on the extracted line: the profile bench reaches a ratio of 0.791 (ss, -40 C) to 0.924 (ff, -40 C) at VG = 3.3 V against the ratio_high row of 0.6, and 0.588 to 0.622 at the published 0.6 biases of 3.1256 to 3.2500 V (``doc/benches.rst``, ``doc/profile.csv``).
   * - R3
     - The ratio shift over the photocurrent decade is pulled one way by the beta droop of the phototransistors (beta + 1 falls to 0.62 to 0.75 of its value from 20 nA to 2 nA) and the other way by the link's source coefficient m, which moves from 0.70 to 1.04 between -40 C and 85 C. Bare lines gave -27% to +19%.
     - high
     - The tool models m and beta(I), the dark floor and the emitter switches, and takes the shift at every corner as an objective. A fourth attempt adds a driven line that falls with the rise of the lowest base over the replica base.
     - Closed for the binding row. On the extracted line with the body_bias cell the photo bench gave -11.64% (ss, 27 C) to +11.87% (ff, 85 C) at 0.3 to 0.6 at all nine corners, and signoff passed decade_shift (signoff run of 2026-12-24 on 29dd440, ``doc/benches.rst``). The forced law gave -11.52% and +11.70% at those corners. The stretch row at 0.15 is missed at ss and 27 C (-18.98%) and at ff and 85 C (+15.49%). The compensation cut fails the row (fault compensation_cut, caught in the same run).
   * - R4
     - The body line of fifteen 300/8 links holds 40 to 50 pF and needs about 73 pC at every wake-up. If the emitter rail comes up first, the rising body line pushes 0.5 to 1 pC into each base and turns its emitter junction off, and settling took 0.4 to 0.75 ms.
     - high
     - A body-bias generator inside the line drives VBI from a loaded replica base (L1 replaced the plan to raise VBI ahead of the emitter rail), settling counts from the first enable edge, and the wake-up bench drives VG through its stated source impedance.
     - The bodybias bench on the extracted line: at VG = 3.3 V VBI follows the bases as they charge, and at VG = 0 it reaches them 2 to 3 us after the bases have charged, so a smaller push remains there (G1). VBI settles to 1% in 9.0 to 16.0 us and pixel 7's base in 13.0 to 24.9 us (``doc/line.rst``). Open for the wake-up bench and model_settle (``unbuilt:bench:wakeup``). The extracted line already misses the settle row at ss and -40 C, and model_settle at tt and at ss and -40 C.
   * - R5
     - ngspice's default gmin of 1e-12 S puts about 44 pA on a base of fifteen W3p40L3p40 at 2.9 V, against 0.07 pA of real dark current, and moves the 0.3 ratio at 2 nA by about 9%.
     - medium
     - ``gmin=1e-15`` in the ``[spice]`` options of ``signoff/retina_line.toml``, and the same setting in every project simulation.
     - ``tests/test_simulation.py``: a dark smoothing base of the pixel netlist carries 0.22 pA at 27 C, under the 1 pA bound. The sizing tool characterises the kit's leakage at the same gmin, so gmin is in every base's leakage table (``tests/test_leakage.py`` compares a dark base with ngspice at 85 C). The photo bench runs at gmin 1e-15 at every corner, with node shunts of 1e15 Ohm (D1).
   * - R6
     - At the 0.3 set-point the fixed pattern is 3.2% to 4.4% of the edge response at 3 sigma against a limit of 5%, and the standard error of sigma from 30 samples is about 13%, so a fixed seed can read above 5% about one time in five.
     - medium
     - The tool sizes for a design target of 4% at 3 sigma, and the fpn bench prints the upper confidence bound beside its figure. The limit is unchanged.
     - The tool predicts 3.51% to 3.91% at the 0.3 point (``design/window.csv``), and the prediction agrees with 200 sampled runs of its own model within 1% at tt (``tests/test_sizing.py``). Open for the fpn bench with 30 samples in CI and 300 through ``make mc`` (``unbuilt:bench:fpn``).
   * - R7
     - A profile bench that reads 16 columns at 5 mV steps needs about 10,600 DC solves a corner, and with the fault reruns about two hours.
     - medium
     - Benches read only the columns they need on a coarse grid, and the profile bench takes its set-points from the tool's window table instead of searching for them: 71 DC solves a corner.
     - Closed. The profile bench took 34 to 76 s a corner on one ngspice thread. Two whole signoff runs with the bench and six faults took 7 min 58 s and 9 min 51 s on this machine's 8 cores, with 1756 and 2154 s of CPU time (``doc/benches.rst``). A whole CI run on 2 cores of this machine took 27 min 16 s, its signoff step 20 min 37 s, inside the 60 minutes allowed.
   * - R8
     - At the set-point biases the inverted link channel loads every base. A 250/8 link shows 4.6 pF of common-mode capacitance at VG = 3.2 V, and a base loaded by a 1000/8 link settled to 1% in 141 to 144 us against 3.2 us unloaded.
     - high
     - Gate area is a settling constraint of the sizing solve, with the capacitance taken from the kit model at the set point.
     - The solve keeps the predicted settling of a bare line at or below 75 us, which led to a link of L = 1 um. The prediction is 45 to 64 us, and bare lines in ngspice agree within 2.5% at three corners (``doc/sizing.rst``). Open for the wake-up bench on the extracted line (``retina_line:spec:model_settle*``). The extracted line already settles far later than the tool's bare-line figure at tt and at ss and -40 C, so it misses model_settle there.
   * - R9
     - The read pixel draws from ISO and SMO held at 3.3 V while the rest of the line is fed through the power-down switch. In the fpn bench 0.66 mV of switch drop shifts its difference output by -2.6% (27 C) to -3.0% (85 C) of the edge response.
     - medium
     - The line brings out VE_SENSE after the power-down switch, and the readout holds ISO and SMO at it.
     - Open. The fpn bench (mean and 3 sigma) and the power-down bench.
   * - S1
     - The plan ties the deep n-well of the link to the switched rail VE. After a long power-down VE is at 0 V, and raising VBI to about 2.7 V ahead of the rail forward-biases the p-well into the deep n-well. VBI is then clamped about 0.6 V above VE, and the parasitic p-well, deep n-well and substrate PNP passes the generator's current into the substrate. The kit's nMOS model has no deep n-well junction, so a bench on a schematic netlist would not show it.
     - high
     - Fixed in the pixel. It has a VDD33 port, and the deep n-well ring and the n-well of the six switches are tied to it. Since VBI is generated from VDD33 it can never exceed it, so the junction stays reversed in every order of wake-up. No simulation of the clamp was run. A DC run with the kit's pw2dn diode model did not converge and was stopped.
     - The pixel layout (``layout/retina_pixel.tcl``) places the ring taps on VDD33, and LVS checks the switch bodies on VDD33. The deep n-well leakage in power-down is in the power-down bench, from the kit's pw2dn and ps2dn models at the drawn areas, and the row is met at every corner (``doc/line.rst``).
   * - S2
     - A pixel that was dark in the last burst has its smoothing base about 0.25 V above the lit level. After a 20 us power-down and with the pixel newly lit at 20 nA, only the photocurrent can lower the base, and removing about 3.3 pC takes about 160 us against the 100 us limit. A bench that starts from the fully discharged power-down state passes anyway.
     - high
     - Fixed in the pixel. An nfet_g5v0d10v5 of 0.42/2 um from PS to VSS, gated by PD, discharges the smoothing base in power-down. Its length keeps its off-state leakage low. An ngspice operating point at tt of a bare stack of fifteen W3p40L3p40 with this switch on its base, run for this row and not committed, gave 0.12 pA of dark emitter current at 27 C (0.07 pA without the switch) and 135 pA at 85 C (130 pA without it).
     - The spec row settle_dark_burst in ``signoff/retina_line.toml`` holds the dark-burst case, open under ``retina_line:spec:settle*`` until the wake-up bench exists. The extracted line already misses the settle row at ss and -40 C without a dark burst. The dark-base test of R5 covers the switch's leakage at 27 C.
   * - S3
     - The wake-up bench and the tool's settling prediction name no gate bias. At the 0.3 set-point the 1% band is 1.6 times tighter, while at 0.6 the lit base has less than half the current, so a bench can pick a bias that passes while the other misses 100 us.
     - medium
     - The wake-up bench must run at the published 0.3 and 0.6 gate biases and report the slower settling, and the tool must publish a prediction for each, with the larger error taken for model_settle.
     - Open. The rule is in the pending rows ``retina_line:spec:settle*`` and ``retina_line:spec:model_settle*``. The extracted line already misses settle at ss and -40 C at both published biases, and model_settle at tt and at ss and -40 C.
   * - T1
     - A DC sweep of the bare line at tt fails gmin and source stepping below about 3.22 V of gate bias with ngspice's default Sparse 1.3 solver. The transient operating point that ngspice falls back on reports success, and the sweep goes on with emitter currents of several microamperes and of either sign.
     - high
     - Every project simulation uses KLU, and ``donor_lattice/ngspice.py`` fails any run whose log shows a transient operating point. The bare line also refuses emitter currents that are not positive.
     - ``tests/test_simulation.py`` and ``tests/test_bareline.py``. signoff's ``[spice]`` options carry ``klu`` as well. With Sparse 1.3 the first power-down runs on the extracted line converged at tt and at the three cold corners with 0.5 mA flowing out of VG into the link gates, a current that the kit's nMOS model does not have, and with KLU the same decks gave 18 to 25 pA.
   * - T2
     - A link of 1200/8 um holds 17 to 27 pF of source and drain capacitance at the 0.3 point, and the tool predicts that a bare line of that size settles in 500 to 730 us. The plan's link cannot meet the 100 us row.
     - high
     - The solve takes settling as a constraint, and the link became 423.99/1 um in 21 fingers (``design/pixel.toml``). The decade shift rises to 23.7% at its worst as a result.
     - ``doc/sizing.rst`` (decade study, attempt 1 against attempt 2b).
   * - L1
     - A bare replica base charges about 1000 times faster than a pixel base, which carries its link's inverted channel and takes its emitter current through two switches. A VBI that follows the bare replica stands 0.70 V (ss, -40 C) to 0.90 V (ff, 85 C) above the lowest base at wake-up, above 0.3 V for 1.3 to 5.7 us, and pushes about 220 pC into five bases through the link junctions.
     - high
     - The replica base is loaded exactly like a pixel base, and VBI is clamped so that it can never exceed the replica base.
     - Closed. The bodybias bench on the extracted line gives ``vbi_excess_v`` of 0.034 to 0.109 V at the nine corners against the project's 0.3 V row, every one from the wake-up at VG = 0 (G1). The wake-up at VG = 3.3 V gives at most 0.4 mV, read from the same runs' waveforms. The clamp holds VBI at 2.599 V under a replica base held at 2.6 V with 100 uA forced into VBI, in a test of the generator alone at tt (``tests/test_bodybias.py``).
   * - L2
     - At power-down entry the 0.42/2 discharge switches pull the bases from 2.77 V to 0.3 V in 1.5 us. A VBI that has not fallen yet stands 0.58 V above them at 0.67 us and feeds about 0.9 mA into fifteen links.
     - medium
     - VBI is pulled to VSS first, with at least 0.2 mA, and the discharge switches close only once VBI is below 0.3 V, by a gate on VBI or a delay sized at ss, -40 C.
     - Closed. Two 10/0.5 um nfets sink 2.0 to 3.2 mA at 0.3 V (``doc/line_generator.csv``), and a delay of a 0.42/20 um nfet into 2 x 10/10 um of gate holds DISCHARGE back. In the entry and deselect runs of the bodybias bench VBI falls below 0.3 V within 17 ns of the edge, DISCHARGE passes 0.5 V 184 ns (ff, -40 C) to 417 ns later, 251 ns at ss, -40 C, and VBI never stands more than 2.9 mV above the lowest base during entry.
   * - L3
     - The base discharge holds every link in strong inversion through power-down, so the gate line takes 0.86 to 1.1 nC at every wake-up of the plan's link and still sinks about 70 nA at 100 us. Through a 100 kOhm bias source VG sits about 7 mV high, which moves the 0.3 ratio by about 9%.
     - medium
     - The datasheet states VG's source impedance from that tail current, and the wake-up bench drives VG through exactly that impedance at every corner.
     - Open. The wake-up bench and model_settle (``unbuilt:bench:wakeup``). The extracted line already misses model_settle at tt and at ss and -40 C with a stiff VG.
   * - L4
     - With ROW_B high and PD low every emitter floats while VBI stays driven. At ff, 85 C the lit base falls under its photocurrent, and VBI ends 0.38 V above it, with the whole 20 nA flowing through the link junctions. In a tile this is the normal state of every row but one.
     - medium
     - The row gate of the line is ROW_B or PD, and it drives the base discharge of every pixel as well as its row switches, so a deselected line is exactly a powered-down line. The generator's shutdown must follow the same gate.
     - Closed. The line netlist ties ROW_B of every pixel to ROW_GATE and PD to the generator's DISCHARGE, LVS of the line checks it, and ``tests/test_line_netlist.py`` runs the line at tt with PD high and with both inputs low. The deselect case of the bodybias bench (ROW_B high, PD low, 5 ms) gives at most 3.0 mV of excess at any corner, 1.0 mV at ff and 85 C.
   * - L5
     - The 0.8 um metal4 VE rail has about 2.3 Ohm a pixel, 37 Ohm across the line. With the switch at one end, pixel 7's deselected neighbours sit 0.1 to 0.2 mV below VE_SENSE, a mean shift of 0.4 to 0.65% of the edge response. In power-down VE falls to about 0.43 V.
     - low
     - The switch feeds VE at the middle of the line, and a 3 um metal5 strap over the rail brings the drop to the end pixels down to about 9 uV, under 0.03 mV. VE_SENSE is sensed at the switch, and ``doc/line.rst`` says that it is valid only while PD is low.
     - The drop is a hand figure in ``doc/line.rst``, because the line is extracted without resistance (tool row ``retina_line:pex:retina_line``). The fpn bench (mean) and the wake-up bench are still open.
   * - G1
     - At wake-up with VG = 0 the links are off, the bases charge through their emitter junctions in about 0.6 us, and VBI, slewing at the follower's 16 uA into about 25 pF, reached its level 3 to 5 us later. The rising body then pushed the bases up through the links' junctions, by about 0.3 V for pixel 7, and the lit bases came back only with their photocurrent. VBI followed its replica down and settled in 16.6 to 25.0 us, with an excess of 0.115 to 0.182 V.
     - medium
     - A boost, a 4/0.5 um nfet follower of the replica base switched by ROW_GATE, lifts VBI to about 1.3 V while the bases charge and stops a threshold below them. The follower does the last 1.3 V in 2 to 3 us, VBI settles in 9.0 to 16.0 us, and the excess fell to 0.034 to 0.109 V. A smaller push remains. A follower with three times the tail current cut the excess at ss, -40 C from 0.180 to 0.115 V in one trial without the boost, at 40 uA more supply current, and was not kept. A follower that slews with the bases needs about 150 uA of pull-up while they charge, and a class-AB output stage for it was not designed.
     - The bodybias bench at every corner, and the wake-up bench (open, ``unbuilt:bench:wakeup``), which must show whether the remaining push costs the settle row. The extracted line already misses that row at ss and -40 C, and the push's share of the delay has not been measured.
   * - G2
     - Magic's extraction gives the replica's dummy link, whose source and drain are both IREF, 193.7 um2 of junction on IREF against the 129.1 um2 that its stripes hold and that PS7 gets. The replica is pushed further than the pixels at VG = 0 (G1), so the extracted line overstates the excess. The last link, with both ends on PS15, is treated the same way.
     - low
     - None in the design, because the drawn replica is right. The excess on the extracted line is kept as the figure of record.
     - A rerun of the wake-up at VG = 0 on the extracted line at ss, -40 C with the replica link's junction area edited in the extracted netlist to 129.1 um2 gave an excess of 0.007 V instead of 0.109 V, and 0.026 V instead of 0.182 V before the boost (``doc/line.rst``). The runs were made for this row and are not committed.
   * - G3
     - The generator's offset comes from the ratio of its input pair, in weak to moderate inversion, so it grows with temperature: 40.0 mV (ss, -40 C) to 60.1 mV (ff, 85 C), against the 50 mV at every corner that the sizing tool solved with. By the link's body coefficient this moves the link conductance by roughly 10% at the cold and hot corners, in opposite senses.
     - medium
     - None for the ratio rows. The offset tracks the base of a pixel seven times brighter than the reference, which is the margin it exists for. On the extracted line the ratio at the tool's published 0.3 bias is -4.04% (ff, 85 C) to +8.65% (ss, -40 C) from 0.3, and at the 0.6 bias -2.05% to +3.73% from 0.6, positive at -40 C and negative at 85 C at tt and ff, in the sense of the offset's trend. The largest is a third of the 25% row, so the tool keeps its fixed 50 mV for these rows. Whether the decade and settling predictions need the offset per corner is for the photo and wake-up benches.
     - ``doc/line_generator.csv``, and the model_ratio rows of the profile bench at all nine corners (``doc/benches.rst``, ``doc/profile.csv``).
   * - P1
     - At 85 C the right end of the line carries more dark current than the left: PS15 holds both ends of the last link and the drain of link 14, about three link junctions against one on PS0, and a dark run at tt and 85 C on the extracted line read 0.836 nA at column 15 against 0.405 nA at column 0. The mirror row reads 0.94 to 0.97% at the three 85 C corners against its 2%, and 0.074 to 0.079% at the others.
     - low
     - The last pixel of the line is drawn without its link, so PS15 carries the drain of link 14 alone, as PS0 carries the source of link 0.
     - Built: the last pixel is ``retina_pixel_end``, the pixel without its link, signed off as a cell of its own (drc, lvs and pex). In the photo bench's dark case of the signoff run of 2026-12-24 on 4fcb4b1, at ff and 85 C, column 15 read 0.2616 nA against 0.3820 nA at column 7 and 0.2616 nA at column 0, so both ends now carry the same dark current. At tt and 85 C the dark line found no operating point of the body_bias cell, in that run and again with ``python -m donor_lattice.benches.photo dark`` on 29dd440 (design review N2), so the figure at tt is missing. The mirror row at 85 C is in the profile figures (``doc/benches.rst``).
   * - D1
     - The profile bench's node shunts of 1e13 Ohm put about 0.3 pA on every node at a base's potential, some 15 pA on each base of the extracted line. At 85 C they raised the dark floor from 0.35 to 0.47 nA (tt), and at ss and -40 C the shift at 0.3 from 11.7% to 15.8%. The plan's dark floor of 46 pA at 27 C and 0.45 to 0.51 nA at 85 C came from operating points with the same shunts.
     - medium
     - The photo bench runs with 1e15 Ohm and a Newton limit of 1000 iterations a point, which converges at every corner. The profile bench keeps 1e13 Ohm, because its rows are read at 20 nA, where 15 pA is under 0.1% of a neighbour's current, and ``doc/benches.rst`` states what the shunts add there.
     - The photo bench at nine corners in the signoff run that wrote ``doc/photo.csv``. The runs with 1e13 Ohm (tt and 85 C, ss and -40 C) were made for this row and are not committed.
   * - D2
     - The tool had no emitter switches. The row and column switches of a smoothing emitter carry 6.4 to 8.7 kOhm together, so at 20 nA the lit base sits a few millivolts lower against its neighbours than at 2 nA. Without them the tool's shift at 0.3 was 3.2 points above the bench at ss and 27 C and 3.9 points above it at ss and 85 C, and up to 7.8 points at 0.15.
     - medium
     - The tool takes the switches' on-resistance from the kit at each corner and lowers each base, and the replica's, by its drop. The bare line of the second simulation carries the same two switches.
     - ``doc/decade_compare.csv`` from the signoff run that wrote it: within 3 points at 0.3, 0.45 and 0.6 at every corner, largest 2.66 points at ff and 85 C, 0.3. At 0.15 the largest difference is 3.40 points at ff and 85 C, beyond the 3 points. A bare line at ss and 85 C with and without the switches gave 22.39% and 26.21% at 0.3 (a run made for this row and not committed).
   * - D3
     - The compensated line is found by a fixed-point loop of line solves. On the gate line at alpha 0.55, 0.75 and 0.8 and for one W0p68L0p68 candidate it did not settle within 60 solves at one or two corners.
     - low
     - The loop steps part of the way with its measured gain and stops at 10 uV, at most 300 solves. The isolated-base law is solved directly.
     - The damped loop (``doc/sizing.rst``, rerun of ``python -m donor_lattice.sizing compensation``): no candidate fails for lack of convergence. The isolated-base law of the cell needs no loop.
   * - C1
     - A compensation driver that is off in power-down lets the gate line go. At VSS or floating, the links are off while the bases charge in about 0.6 us, and the line must then climb 3.0 to 3.25 V into 12 to 17 pF, pushing about 0.9 pC into each base through the link overlap capacitance (R4's case).
     - high
     - The gate line is switched to the VG pin while the internal row gate is off, the driver is enabled by that gate, and it sinks the 0.1 mA of the wake-up kick. The body-line variant of attempt 4 leaves the gate line on the VG pin and moves VBI, whose generator is already enabled by the row gate and pulls VBI to VSS in power-down, so the case does not arise there.
     - Open for the driver, which is not built: the wake-up and bodybias benches on the line with the driver, reading the driven line.
   * - C2
     - With a driver in the path the benches would read the VG pin instead of the driven line, so the wake-up kick and the bodybias cases at VG = 0 and 3.3 V no longer show the links' state, and the replica's dummy link would no longer be loaded like the pixels' links (L1).
     - medium
     - The driven line is labelled in the layout as VBI is, the benches read it, and the replica's dummy link takes its gate from it. With the body-line variant the driven line is VBI itself.
     - Open for the driver: LVS of the line with the driver, and the wake-up bench's vg_peak_v on the driven line.
   * - C3
     - A minimum-follower on the bases has no headroom under VDD33. Lit bases sit at 2.59 to about 2.95 V, and a pfet follower needs its common node 0.8 to 1 V higher. If the gate line stops 50 mV short of 3.25 V at ss and -40 C, the highest ratio falls from 0.6 to about 0.41.
     - high
     - Each base is shifted down before the minimum, the input range is 2.2 V to the dark base level, and the output reaches within 10 mV of VDD33.
     - The study's bare line with the gate-line stand-in limited to 3.29 V reaches the 0.6 point at ss and -40 C at VG = 3.2503 V with the gate line at 3.2419 V, and with a 3.0 V supply at VG = 2.9503 V with the gate line at 2.9419 V (``doc/sizing_standin_gate.csv``), so the limit does not act. The driver's own bench at those two points is open with the driver.
   * - C4
     - The tool would publish gate biases for an ideal driver. The ratio at ss and -40 C moves about 1.2% per mV of gate line, and an alpha 10% off moves the shift by about 2 points.
     - medium
     - The tool takes the driver's offset and gain at each corner from the driver's netlist and publishes VG through that transfer.
     - ``python -m donor_lattice.sizing publish`` reads the cell's alpha, offset, knee and input capacitance from ``doc/body_bias.csv`` at every corner and publishes ``design/window.csv`` through them. The model's 0.6 point at ss and -40 C is 3.2526 V with the cell's offset, the photo bench on the line found 3.2516 V, and the tool asks for 6.0 mV less offset, which is printed and not applied because the cell is not resized (``doc/sizing.rst``). The bench's VBI at tt agrees with the tool's to 0.1 mV (2.6563 V).
   * - B1
     - The decade row's margin would be spent twice if the compensation's systematic alpha and offset were budgeted beside the tool's figure. A driver inside every tolerance of the plan read about 17.5% at ff and 85 C.
     - high
     - The row is judged on the extracted line with the real cell, so the systematic figures are inside it. Only mismatch has a budget, 3 sigma of the offset at VBI at most 3 mV and of alpha at most 3%, held by the project rows bias_offset_sigma and bias_alpha_sigma (sigma at most 1 mV and 1%).
     - The body_bias bench's 30 mismatch samples at tt in the signoff runs of 2026-12-24 on 4fcb4b1 and 29dd440, with the cell in its final layout: the offset's sigma is 1.174 mV (3 sigma 3.52 mV, upper 90% bound 4.27 mV) and alpha's 1.192% (3 sigma 3.58%, bound 4.33%), both over the budget, and both rows stand on ``signoff/pending``. On the line at ff and 85 C, at 0.43 points per mV and 0.2 points per % of alpha, that 3 sigma spends about 1.5 + 0.7 = 2.2 points of the 3.1 points between the measured +11.87% and the row, which leaves 0.9 points.
   * - B2
     - An input device of 5 fF cannot meet the offset budget with the kit's threshold mismatch (about 11.6 mV um for nfet_g5v0d10v5, 12 mV um for pfet_g5v0d10v5).
     - high
     - Each amplifier's input pair is two 10/20 um nfet_g5v0d10v5 (200 um2, 0.82 mV sigma each), and the mirrors' devices are doubled. The capacitance that an input puts on its isolated base is measured by the bench.
     - The bench's input_ff, 125 to 131 fF at the nine corners, and the mismatch samples of B1. Carrying that capacitance in the tool's settling, and the wake-up bench, belong to the next issue.
   * - B3
     - The law on the smoothing bases made the smoothing depend on the size of a bright object, because a single lit smoothing base stands above the replica while a uniform field does not.
     - high
     - VL is the lowest of the isolated bases PI[15:0], with a knee Vk of 45 mV at 27 C in place of the sharing offset.
     - The photo bench's vbi_object_mv on the extracted line with the cell: 0.05 to 0.29 mV at the nine corners (signoff run of 2026-12-24 on 29dd440), against the project's row vbi_object of 3 mV, which passed.
   * - B4
     - The line's dark-to-bright settling after a flash cannot meet 100 us, because the neighbours of a flashed pixel drain only through link current.
     - high
     - The cell is held to its own figure, VBI within 4 mV of its final value within 10 us after the lowest input steps from the dark level to the replica base.
     - The flash bench on the extracted line (``doc/benches.rst``): VBI settles to 4 mV in 34 to 42 us after the flash at six corners, and not within the 60 us after the flash at ss and 27 C, ss and -40 C and tt and 27 C, against 10 us (signoff runs of 2026-12-24 on 4fcb4b1 and 29dd440). The flashed isolated base must fall from about 0.13 V above its dark level, where the wake-up left it, to the lit level, on its phototransistors, the cell's input and 220 to 360 fF of wiring (``doc/line.rst``). ``retina_line:spec:line_flash*`` stands on ``signoff/pending``. The difference output does not settle within the run at any corner, and its hand estimate is 16 to 90 us.
   * - B5
     - A bench that swept the replica input above the supply and ran a line case at cell level would test neither the real extreme nor the cell.
     - low
     - VR sits at each corner's lit level from ``doc/line_generator.csv`` (2.58 to 2.86 V) and at 2.2 V, and VL runs from VR - 100 mV to the corner's dark level. The flash case on the line moves to the line's issue.
     - The body_bias bench's schedule (``doc/body_bias.rst``, "Bench"), with alpha_range_pct within 1.2% over both staircases at every corner.
   * - B6
     - At wake-up the minimum and its floor both start from VDD33 and must slew about a volt before they act, so MIN undershoots the floor by up to 200 mV and VBI rises above the replica base through the string, by up to 140.7 mV (ss, -40 C). VBI settles in 18.7 to 29.2 us against the 10 us of the plan.
     - high
     - Partly mended: the floor's tail is four times larger and the amplifiers' outputs carry twice the capacitance, which brought the wake-up time at tt on the extracted cell from 38.8 to 23.5 us. Seven further changes did not help (``doc/body_bias.rst``, "Wake-up"). The next step is to hold the amplifier outputs and the floor's output near their working levels in power-down. The rows bias_wake and bias_excess stand on ``signoff/pending``.
     - The bench's wake_us and excess_mv at the nine corners in the signoff run of 2026-12-24.
   * - B7
     - The offset Voff is 36.1 mV at -40 C and 56.9 to 57.1 mV at 85 C, because both c and Vk come from width ratios in weak to moderate inversion and grow slightly faster than absolute temperature. The 35 to 55 mV of the plan is just wide enough for a purely proportional offset.
     - medium
     - None in this cell. The next issue sets Voff against the 0.6 point at ss and -40 C, and the tool carries the cell's offset at each corner from ``doc/body_bias.csv``, so the decade row on the line sees the real offset. bias_offset stands on ``signoff/pending``.
     - The bench's offset_mv at the nine corners in the signoff run of 2026-12-24.
   * - N1
     - The body_bias cell has false DC solutions. The kit's xhigh_po body resistance falls with the voltage across a unit and turns negative beyond about 500 V, so a unit carries almost no current at very high voltages, and its reference has a state without current. On the extracted line Newton fails to converge from the previous point at many steps of a sweep (a column, the gate or the light), and the dynamic gmin stepping that follows left the divider's inner nodes at up to 1e12 V with VBI 0.6 V below ground or 4.3 V, at single points of the profile and photo sweeps. At tt with the cell replaced by a fixed VBI in a scratch copy of the schematic, the same points solved without gmin stepping in about a second each, with the same currents to 5 digits.
     - high
     - Every DC bench sets every node from a wake-up of its own circuit, checks VBI at every point, and solves a false point again from a wake-up at that point (``doc/benches.rst``, "Operating points of the line"). A re-solve costs 25 to 35 s, and the photo and profile benches still spend most of their time in gmin stepping, which keeps CI over its hour. A static start-up of the reference and a divider whose units cannot open in DC would remove both states; neither is built.
     - The profile and photo benches in the signoff runs of 2026-12-24.
   * - N2
     - With the whole line dark the isolated bases settle in DC at their dark level, 3.21 V at tt and 27 C, so MIN sits within 0.1 V of the 3.3 V supply and the cell's minimum leaves its range. The dark line then had no operating point of the cell at seven corners in the signoff run of 2026-12-24 on 4fcb4b1. In a burst the dark bases stay near 2.86 to 2.98 V at the end of a 60 us wake-up at tt, far below that level.
     - medium
     - The photo bench no longer runs the dark line at every corner. ``python -m donor_lattice.benches.photo dark`` runs it at one corner outside signoff, and the dark floor gates nothing. The dark-burst case of the wake-up bench (settle_dark_burst) is the row that sees dark bases in use.
     - ``python -m donor_lattice.benches.photo dark`` at tt and 85 C (``doc/benches.rst``, "Dark line").
   * - W1
     - The isolated-base tracks run 1 um apart over the whole line and on into the cell, so each carries 220 to 360 fF of wiring and 45 to 72 fF to each neighbouring isolated base.
     - medium
     - None yet. Wider spacing or shields between the tracks, and the cell's input runs kept short, would cut both. The DC rows do not see it.
     - ``doc/line.rst``, "Isolated-base wiring", and the flash bench.
   * - U1
     - A slow VDD33 ramp with PD and ROW_B low can leave the cell's reference off, because its start pulse needs a falling ROW_GATE.
     - medium
     - PD or ROW_B held high while VDD33 rises (``doc/line.rst``).
     - None. No bench ramps the supply.
