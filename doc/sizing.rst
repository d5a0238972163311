Sizing
======

The sizing tool (``donor_lattice.sizing``) picks the phototransistor count, the link width and length and the body-bias offset of the pixel, and publishes the gate biases that set the neighbour-to-centre ratio at every corner. It implements the smoothing-network model of "An Improved BJT-Based Silicon Retina with Tunable Image Smoothing Capability" (Section II-A for the static network, Section II-B for the delay), with every parameter taken from the kit's own models at the nine corners of the limits file.

.. list-table::
   :header-rows: 1

   * - command
     - writes
   * - ``python -m donor_lattice.sizing characterise``
     - ``design/kit_characterisation.json``
   * - ``python -m donor_lattice.sizing solve``
     - ``design/pixel.toml``, ``design/window.csv``, ``doc/sizing_candidates.csv``
   * - ``python -m donor_lattice.sizing study``
     - ``doc/sizing_study.csv``
   * - ``python -m donor_lattice.sizing.compare``
     - the second-simulation table below
   * - ``python -m donor_lattice.sizing.bareline``
     - bare-line runs for single corners

Every generated file names its generator in its first line. The solve takes about 3.5 minutes on 7 worker processes.

Model
-----

The paper's equations are kept in sympy (``donor_lattice/sizing/model.py``):

* the body-referenced subthreshold link current, its equation (1), with a source coefficient m in place of the paper's exact exponent;
* the emitter currents of the two bases, its equations (2) and (3), which with m = 1 cancel the link's exponentials into the conductance of its equation (4), G = I0 (W/L) exp((kappa Vg + (1 - kappa) Vb - VE)/Vt) / Is;
* the normalised link conductance for any m, which scales as Ie^(m-1), so a link with m below 1 smooths more as the light falls;
* the linear-region channel resistance of its equation (7), with the threshold raised by the body bias of the isolated p-well;
* the decay of an infinite line under a single-pixel stimulus, lambda + 1/lambda = 2 + 1/(g (beta + 1)), and the finite 16-pixel linear line with free ends, which replaces its equations (5) and (6).

The kit does not cancel exactly, so the figures are not taken from the closed forms. The tool solves the finite line as a nonlinear network instead, with the phototransistor's measured base and emitter currents (so beta follows the current) and the link's measured channel current. A link between bases at channel voltages Vs and Vd against the body carries G0(Vmid) Vds sinh(a Vds)/(a Vds), where G0 is the conductance at zero drain-source voltage, taken at the mean channel voltage, and a is fitted to the current at 60 mV. For a purely exponential link this form is exact. The kit's current at the few tens of millivolts across a link is not the difference of two forward currents taken in saturation (they differed by 10 to 20% at L = 8 um), so that form was not used. m and kappa in the window table are -Vt d(ln G0)/dVmid and Vt d(ln G0)/dVgb at the lit pixel's neighbours.

ngspice's gmin of 1e-15 S across the two junctions of every phototransistor is added to the base current, because it decides where a dark base rests (about 0.1 V below its emitter at 27 C). Benches run with the same gmin, so tool and benches see the same dark bases.

Characterisation
----------------

``characterise`` runs single kit devices through spicelib at each corner, one ngspice thread a run, each in its own folder:

* one phototransistor of each kind, emitter at the corner's supply, base swept from 0.1 to 1.0 V below it, for the emitter and base currents, and an AC run at 1 kHz for the base capacitance;
* one 100 um link finger at each length (1, 1.5, 2, 3, 4 and 8 um), gate 0 to 1.2 V and mean channel voltage -0.3 to 0.9 V against the body in 50 mV steps, drain-source at 5 mV and at 60 mV;
* AC runs of the same finger for the capacitance of source and drain together, of the body and of the gate, on a 0.1 V grid.

The link current is taken as half the difference of the drain and source terminal currents, which cancels the junction terms. Below about 10 fA the current stands near the simulator's residue, and the conductance is continued along the channel voltage at the slope of the last good points. All runs use KLU, because Sparse 1.3 failed on the bare line below about 3.22 V of gate bias at tt and its transient operating point reported success with emitter currents of the wrong sign. The characterisation of nine corners takes about 76 s on 4 workers.

Solve
-----

The solve searches 10, 15 and 20 phototransistors (W3p40L3p40, the cell that the layout draws) a side, every characterised link length, and body-bias offsets of 50, 75, 100, 150 and 200 mV below a replica base held at 20 nA. For each it finds the least link width that puts the 0.6 point at or below 3.25 V at every corner, rounded up so that every finger lands on the layout grid, with as many fingers as the pitch holds. It then evaluates every corner and chooses as follows.

#. The 0.6 point lies at or below 3.25 V at every corner, and every target ratio from 0.15 to 0.6 is reached within 3.3 V.
#. The predicted fixed pattern is at most 4% of the edge response at 3 sigma.
#. The predicted wake-up settling of a bare line is at most 75 us at the 0.3 and the 0.6 point. The bare line has no switches, wiring or body-line driver, so a quarter of the 100 us row is kept for them.
#. Among those, the least largest decade shift at the 0.3, 0.45 and 0.6 points wins.

The offset is never below 50 mV, because a pixel seven times brighter than the reference sits about that far below the replica base, and the body line must not forward-bias its link junctions in steady state. The fixed pattern uses the kit's beta mismatch of 5.5% for one W0p68L0p68 and 0.45 of that for one W3p40L3p40, divided by the square root of the count. The sensitivity figure agrees with 200 fixed-seed beta samples of the same model within 1% at tt (``tests/test_sizing.py``). Link threshold mismatch is not included.

The solve that generated the committed files chose 15 phototransistors a side, a link of 424.83 um in 21 fingers of 20.23 um at L = 1 um, and an offset of 50 mV. All 90 candidates are in ``doc/sizing_candidates.csv``.

``design/window.csv`` holds one row for each corner.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - ``vbi_v``, ``offset_v``
     - body line in V, and its offset below the replica base at 20 nA
   * - ``vg_r15_v`` to ``vg_r60_v``
     - gate biases in V for ratios of 0.15, 0.3, 0.45 and 0.6 at 20 nA
   * - ``shift_r15_pct`` to ``shift_r60_pct``
     - change of the ratio in % when the stimulus falls to 2 nA at that gate bias
   * - ``fpn_pct``
     - fixed pattern at the 0.3 point, 3 sigma in % of the edge response
   * - ``settle_r30_us``, ``settle_r60_us``
     - wake-up settling of the bare line to 1% in us
   * - ``m_r30``, ``kappa_r30``, ``beta_20na``
     - source and gate coefficients of the link at the 0.3 point, and beta at 20 nA

The 0.6 point lands at exactly 3.25 V at ss and -40 C, which is where the width was solved, and between 3.13 and 3.22 V at the other corners. The predicted fixed pattern is 3.51% to 3.91%, and the settling 45 to 64 us. The decade shift is 4.5% to 23.7%, at its worst at ff and 85 C at the 0.3 point, so it misses the 15% row.

Decade study
------------

The photocurrent-decade row asks that the ratio move at most 15% when the stimulus falls from 20 nA to 2 nA. Two effects pull against each other. The phototransistor's beta falls with its current (beta + 1 drops to 0.61 to 0.73 of its value over the decade), which weakens the network and lowers the ratio. A link with m below 1 smooths more as the emitter current falls, because the normalised conductance goes as Ie^(m-1), which raises the ratio. The figures below come from ``python -m donor_lattice.sizing study``, which wrote ``doc/sizing_study.csv``, on the committed characterisation. The replica's reference current stays at 20 nA unless an attempt says otherwise.

.. list-table::
   :header-rows: 1

   * - attempt
     - sizes
     - shift at 0.3, 0.45 and 0.6 over nine corners
     - corner spread
     - settling of the bare line at 0.3
   * - 1, plan sizes
     - 15 a side, 1200/8 um in 3 fingers, offset 100 mV
     - -45.4% to +7.1%
     - 52.5 points
     - 500 to 732 us
   * - 2a, link length alone, least shift
     - 20 a side, 671.11/2 um in 11 fingers, offset 50 mV
     - +3.6% to +17.5%
     - 13.9 points
     - 81 to 126 us
   * - 2b, link length alone, chosen
     - 15 a side, 424.83/1 um in 21 fingers, offset 50 mV
     - +4.5% to +23.7%
     - 19.2 points
     - 45 to 51 us
   * - 3a, body line follows the stimulus
     - plan sizes, the replica fed with the stimulus
     - -2.1% to +44.5%
     - 46.6 points
     - as attempt 1
   * - 3b, body line follows the stimulus
     - chosen sizes, the replica fed with the stimulus
     - +19.6% to +62.4%
     - 42.8 points
     - as attempt 2b
   * - 3c, body and gate lines follow
     - plan sizes, the gate moved with the replica base
     - +39.5% to +122.4%
     - 82.9 points
     - as attempt 1

The sign change at -40 C comes from m. At L = 8 um it is 0.73 at -40 C, 1.00 at 27 C and 1.15 at 85 C (the m column of ``doc/sizing_study.csv``). Below 1, the rise of the normalised conductance as the light falls offsets the beta droop, and the shift stays between -3% and +7%. At 1 and above, both effects lower the ratio, and the shift reaches -45%. Short links carry an m of 0.67 to 0.75 that moves little with temperature, so their shift keeps one sign and its spread over the corners falls to 14 to 19 points. Their m is too low, though, and the whole spread sits above zero.

A body line that follows the lit base (attempt 3) lowers the effective m, because the channel voltage against the body no longer moves with the light. That cancels the negative shift at 27 and 85 C for the plan's link, but pushes the -40 C corners to +40%, and it makes every short link worse. Moving the gate line with the replica as well raises the ratio everywhere.

Link length is the only knob that moved the shift towards the row. The least shift found is 17.5% (attempt 2a), and that design settles in 126 us, over the 100 us row. The chosen design trades the decade row for settling, with 23.7% at its worst. The spread of 19.2 points fits within the 30 points that the row allows, but no knob found moves the whole spread down, so the row is not shown to be out of reach. It stays open in ``signoff/pending`` with this figure. A fourth attempt would need a bias that lowers the link conductance as the light falls, for example a gate line that falls with the replica base.

Wake-up settling
----------------

The tool predicts settling by integrating its own line model in time (scipy's BDF). Every base starts 0.95 V below its emitter, which is where the emitter junctions leave the discharged bases within a few nanoseconds of the rail edge. The capacitance of each base is that of its phototransistors plus half the source-and-drain capacitance of each link beside it, both from the kit models at the base's own voltage. VG and VBI are held at their final values. The settling time is the last time at which the difference output of pixel 7 lies outside 1% of its final value. The dark pixels dominate the tail, because they charge only through their own small base currents.

This follows the paper's equation (8), with the capacitance and current taken as functions of the node voltage. At the set-point the link's channel is inverted, and its capacitance sets the time. The chosen link holds 0.8 to 1.3 pF of source and drain capacitance, against 0.33 to 0.38 pF for fifteen phototransistors. A 1200/8 um link holds 17 to 27 pF, which is why attempt 1 settles in 500 to 730 us.

.. list-table:: Settling of the difference output to 1%, tool against a bare line in ngspice, us
   :header-rows: 1

   * - corner
     - tool at 0.3
     - bare line at 0.3
     - tool at 0.6
     - bare line at 0.6
   * - ss, -40 C
     - 51.4
     - 52.6
     - 64.4
     - 65.2
   * - tt, 27 C
     - 47.5
     - 47.1
     - 62.3
     - 62.5
   * - ff, 85 C
     - 45.3
     - 44.6
     - 59.0
     - 58.8

The bare-line figures come from ``python -m donor_lattice.sizing.bareline wakeup design/pixel.toml --offset 0.05 --gate G`` at the tool's gate bias from ``design/window.csv``, run for 1 ms at the 0.3 point and 250 us at the 0.6 point. Runs of 2 ms at the same points stopped between 0.29 and 1.8 ms with "timestep too small" on the gate or body source, so the shorter runs were used. Their last 10% was flat to 0.1%. The two agree within 2.5%, well inside the 25% that the model_settle row allows on the extracted line, but the bare line starts from ideal VG and VBI, as the tool does, so this comparison does not test the body-line and gate-line terms.

Body-bias generator
-------------------

VBI is the replica base minus the offset. The replica is fifteen W3p40L3p40 phototransistors held at IREF = 20 nA and loaded like a pixel base. VBI therefore follows the lit level over temperature by the replica base itself: 2.536 V at ss and -40 C, 2.679 V at tt and 27 C, and 2.808 V at ff and 85 C (``design/window.csv``). It follows the emitter supply one to one, because the replica's emitter-base voltage does not depend on it. A supply of 3.0 V lowers VBI by 0.3 V.

.. list-table:: Load and drive of the body line, chosen link, 15 links
   :header-rows: 1

   * - figure
     - value
   * - body capacitance at the set-point
     - 6.8 to 7.6 pF
   * - body capacitance with the bases discharged
     - 9.9 pF
   * - gate capacitance at the set-point
     - 12 to 17 pF
   * - settling of VBI to 4 mV (1% of the difference output)
     - 6.6 time constants from 0 V
   * - output resistance for 1.5 us
     - at most 150 kOhm at 10 pF
   * - slew for 0 to 2.8 V in 5 us
     - at least 5.6 uA
   * - pull-down at power-down entry
     - at least 0.2 mA

The capacitances come from the characterisation at the 0.3 and 0.6 points of ss at -40 C, tt at 27 C and ff at 85 C. VBI must settle well inside the few microseconds in which the bases charge through their emitter junctions, so its time constant is set at 1.5 us, about 10 us to 1%. A source follower biased at 2 uA has about 20 kOhm of output resistance in weak inversion, which meets this with a quiescent current of a few microamperes. The generator is off in power-down, so only its leakage counts in the power-down row. Its circuit, order and layout are part of the line.

The gate line carries 12 to 17 pF, and the gate charge per wake-up scales with the link's gate area. The chosen link has 425 um2 of gate against the 9600 um2 of 1200/8 um, so the 1 nC that the plan gives for fifteen 1200/8 um links scales to about 45 pC. That scaling was not simulated. The source impedance of VG must come from the wake-up bench, which is not built yet.

Second simulation
-----------------

The tool's figures are compared with a bare 16-pixel line of the same sizes in ngspice (``donor_lattice/sizing/bareline.py``). The bare line has kit devices only, with VE, VG and VBI ideal. Its ratio is read at the tool's published gate biases for 0.3 and 0.6, and its decade shift at the tool's 0.3, 0.45 and 0.6 points. The agreement rule is a ratio within 10% at both points, and a decade shift within 5 points and of the same sign at each point.

.. list-table:: Second simulation of the committed sizes (``doc/sizing_compare.csv``)
   :header-rows: 1

   * - corner
     - ratio error at 0.3
     - ratio error at 0.6
     - largest shift difference
     - result
   * - tt, -40 C
     - +0.1%
     - +0.1%
     - 0.3 points
     - pass
   * - tt, 27 C
     - -0.2%
     - +0.1%
     - 0.2 points
     - pass
   * - tt, 85 C
     - -0.2%
     - +0.1%
     - 0.2 points
     - pass
   * - ss, -40 C
     - -0.6%
     - -0.1%
     - 0.3 points
     - pass
   * - ss, 27 C
     - -0.8%
     - -0.2%
     - 0.4 points
     - pass
   * - ss, 85 C
     - -0.6%
     - -0.2%
     - 0.4 points
     - pass
   * - ff, -40 C
     - +0.7%
     - +0.5%
     - 1.0 points
     - pass
   * - ff, 27 C
     - +0.3%
     - +0.3%
     - 0.6 points
     - pass
   * - ff, 85 C
     - +0.3%
     - +0.3%
     - 0.6 points
     - pass

The table comes from ``python -m donor_lattice.sizing.compare design/pixel.toml --workers 7 --csv doc/sizing_compare.csv``, which took 55 s. Every shift agrees in sign. The bare line's decade run walks the gate down from 3.3 V at 20 nA and then steps the stimulus down to 2 nA from that solution. Where a point does not converge without ngspice's transient operating point, it is retaken 50 or 100 uV to either side, and the table records the move. No point of the committed sizes needed it.

The same comparison of the plan's sizes (1200/8 um in 3 fingers, offset 98.7 mV) agreed within 3.0% in ratio and 2.8 points in shift at every corner, but missed the sign rule at tt and -40 C, where the tool gives -0.1% and the bare line +2.1% at the 0.3 point. That run moved three set-points by 50 to 100 uV. ``tests/test_compare.py`` and ``tests/test_bareline.py`` hold the rule and the decade run, and ``tests/test_sizing.py`` holds the committed window against the model at tt.

Against the extracted line
--------------------------

A bare line lacks the body-bias generator, the switches, the leakage and the wiring, so the tool is trusted only where it agrees with the extracted line. The profile bench (``doc/benches.rst``) compares the window: at the tool's published gate biases the extracted line gives 0.288 to 0.326 for 0.3 (-4.04% to +8.65%) and 0.588 to 0.622 for 0.6 (-2.05% to +3.73%) over the nine corners, in the second signoff run of that document, against -0.8% to +0.7% for the bare line above. Most of the difference follows the generator's offset, 40 to 60 mV against the tool's 50 mV (design review G3). The model_ratio rows allow 25%. The other published figures are not yet compared with the extracted line: the decade shift waits for the photo bench, the fixed pattern for the fpn bench and the settling for the wake-up bench, and each stays open in ``signoff/pending``.
