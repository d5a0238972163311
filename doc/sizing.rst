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
   * - ``python -m donor_lattice.sizing floor``
     - ``doc/sizing_floor.csv``
   * - ``python -m donor_lattice.sizing compensation``
     - ``doc/sizing_compensation.csv``, ``doc/sizing_tolerance.csv``
   * - ``python -m donor_lattice.sizing publish``
     - ``design/window.csv`` through the body_bias cell's transfer, in place of the solve's
   * - ``python -m donor_lattice.sizing.standin table``
     - ``doc/sizing_standin.csv``
   * - ``python -m donor_lattice.sizing.compare``
     - the second-simulation table below
   * - ``python -m donor_lattice.sizing.bareline``
     - bare-line runs for single corners

Every generated file names its generator in its first line. The solve that wrote the committed files took 458 s on 3 worker processes, beside other runs.

Model
-----

The paper's equations are kept in sympy (``donor_lattice/sizing/model.py``):

* the body-referenced subthreshold link current, its equation (1), with a source coefficient m in place of the paper's exact exponent;
* the emitter currents of the two bases, its equations (2) and (3), which with m = 1 cancel the link's exponentials into the conductance of its equation (4), G = I0 (W/L) exp((kappa Vg + (1 - kappa) Vb - VE)/Vt) / Is;
* the normalised link conductance for any m, which scales as Ie^(m-1), so a link with m below 1 smooths more as the light falls;
* the linear-region channel resistance of its equation (7), with the threshold raised by the body bias of the isolated p-well;
* the decay of an infinite line under a single-pixel stimulus, lambda + 1/lambda = 2 + 1/(g (beta + 1)), and the finite 16-pixel linear line with free ends, which replaces its equations (5) and (6).

The kit does not cancel exactly, so the figures are not taken from the closed forms. The tool solves the finite line as a nonlinear network instead, with the phototransistor's measured base and emitter currents (so beta follows the current) and the link's measured channel current. A link between bases at channel voltages Vs and Vd against the body carries G0(Vmid) Vds sinh(a Vds)/(a Vds), where G0 is the conductance at zero drain-source voltage, taken at the mean channel voltage, and a is fitted to the current at 60 mV. For a purely exponential link this form is exact. The kit's current at the few tens of millivolts across a link is not the difference of two forward currents taken in saturation (they differed by 10 to 20% at L = 8 um), so that form was not used. m and kappa in the window table are -Vt d(ln G0)/dVmid and Vt d(ln G0)/dVgb at the lit pixel's neighbours.

Every base also carries the leakage of its node, which the phototransistor multiplies by beta + 1 (see "Dark floor" below). The base current of the model is the forward base current less the leakage of the phototransistor's own collector junction, and the link's source and drain junctions and the discharge switch draw their own currents from the base on top of the photocurrent. ngspice's gmin of 1e-15 S across every junction is part of these measured currents, and it decides where a dark base rests at -40 and 27 C (about 0.1 V below its emitter at 27 C). Benches run with the same gmin.

Each smoothing emitter reaches the rail through its row switch and its column switch, two 2/0.5 um pfets in the linear region with 6.4 to 8.7 kOhm together over the corners. The base of a pixel therefore sits lower than its emitter-base voltage alone puts it, by its emitter current times that resistance, and the replica's base, which has the same two switches, sits lower by its own drop, which moves VBI with it. At 20 nA the lit pixel drops a few millivolts more than its neighbours, which raises the ratio there, and at 2 nA a tenth of that, so the switches lower the decade shift, by 3.8 points at ss and 85 C at the 0.3 point. The wake-up integration leaves them out, because at the rail edge they limit the emitter current, which the line model does not carry, and at the tail their drop is below a millivolt.

Characterisation
----------------

``characterise`` runs single kit devices through spicelib at each corner, one ngspice thread a run, each in its own folder:

* one phototransistor of each kind, emitter at the corner's supply, base swept from 0.1 to 1.0 V below it, for the emitter and base currents, and an AC run at 1 kHz for the base capacitance;
* one 100 um link finger at each length (1, 1.5, 2, 3, 4 and 8 um), gate 0 to 1.2 V and mean channel voltage -0.3 to 0.9 V against the body in 50 mV steps, drain-source at 5 mV and at 60 mV;
* AC runs of the same finger for the capacitance of source and drain together, of the body and of the gate, on a 0.1 V grid;
* the leakage of a phototransistor with its emitter on its base, swept with the base of the first run, which is the collector junction alone;
* the junction current of a finger with source and drain tied, drawn as the layout draws them (a 0.29 um stripe shared with the next finger, so 0.145 um of it and its perimeter to each finger), against the channel voltage and a gate from -3.3 to 1.2 V against the body;
* the discharge switch of ``design/pixel.toml`` (0.42/2 um), off, with its drain swept over the base range, with and without its drain junction, so that channel and junction are told apart;
* the emitter switch of ``design/pixel.toml`` (2/0.5 um), on, with 5 mV across it, for its on-resistance.

The link current is taken as half the difference of the drain and source terminal currents, which cancels the junction terms. Below about 10 fA the current stands near the simulator's residue, and the conductance is continued along the channel voltage at the slope of the last good points. All runs use KLU, because Sparse 1.3 failed on the bare line below about 3.22 V of gate bias at tt and its transient operating point reported success with emitter currents of the wrong sign. The characterisation of nine corners took 120 s on 3 workers (the run that wrote the committed file). The characterisation file is format 2, and the tool refuses a file of format 1, which had no leakage tables.

Solve
-----

The solve searches 10, 15 and 20 phototransistors (W3p40L3p40, the cell that the layout draws) a side, every characterised link length, and body-bias offsets of 50, 75, 100, 150 and 200 mV below a replica base held at 20 nA. For each it finds the least link width that puts the 0.6 point at or below 3.25 V at every corner, rounded up so that every finger lands on the layout grid, with as many fingers as the pitch holds. It then evaluates every corner and chooses as follows.

#. The 0.6 point lies at or below 3.25 V at every corner, and every target ratio from 0.15 to 0.6 is reached within 3.3 V.
#. The predicted fixed pattern is at most 4% of the edge response at 3 sigma.
#. The predicted wake-up settling of a bare line is at most 75 us at the 0.3 and the 0.6 point. The bare line has no switches, wiring or body-line driver, so a quarter of the 100 us row is kept for them.
#. Among those, the least largest decade shift at the 0.3, 0.45 and 0.6 points wins.

The offset is never below 50 mV, because a pixel seven times brighter than the reference sits about that far below the replica base, and the body line must not forward-bias its link junctions in steady state. The fixed pattern uses the kit's beta mismatch of 5.5% for one W0p68L0p68 and 0.45 of that for one W3p40L3p40, divided by the square root of the count. The sensitivity figure agrees with 200 fixed-seed beta samples of the same model within 1% at tt (``tests/test_sizing.py``). Link threshold mismatch is not included.

The solve that generated the committed files chose 15 phototransistors a side, a link of 423.99 um in 21 fingers of 20.19 um (424.83 um before the tool carried the emitter switches, whose drop lowers VBI) at L = 1 um, and an offset of 50 mV. All 90 candidates are in ``doc/sizing_candidates.csv``.

``design/window.csv`` holds one row for each corner. The solve writes it for the line with a fixed offset, and ``publish`` writes it again through the body_bias cell's transfer (section "Compensated body line through the body_bias cell" below), which is the committed table. ``make window`` runs ``publish`` last.

.. list-table::
   :header-rows: 1

   * - column
     - content
   * - ``vbi_v``, ``offset_v``
     - body line in V with pixel 7 lit at 20 nA, and the offset in V below the replica base (for ``publish``, the cell's Voff)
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
   * - ``dark_floor_na``
     - emitter current of a dark smoothing base in nA with its links off, at the body line of ``vbi_v``

In the solve's table the 0.6 point lands at exactly 3.25 V at ss and -40 C, which is where the width was solved, and between 3.12 and 3.22 V at the other corners. The predicted fixed pattern is 3.50% to 3.95%, and the settling 44 to 64 us. The decade shift is 4.0% to 29.0%, at its worst at ff and 85 C at the 0.3 point, so it misses the 15% row. The dark floor (section "Dark floor" below) raised the hot corners' shift by 6 to 8 points, and the emitter switches (section "Model") lowered the shifts by up to 3.8 points and the link width from 424.83 to 423.99 um.

Dark floor
----------

A dark smoothing base with its links off rests where the forward base current of its phototransistors equals the leakage of the node, and its emitter carries that current times beta + 1. The tool solves one base inside the line, with two link sides on it, at VG = 0 V for this figure, and ``python -m donor_lattice.sizing floor`` writes every term at every corner into ``doc/sizing_floor.csv``. At 85 C the terms are these (base currents in pA, share of the total in parentheses).

.. list-table:: Leakage of a dark base at 85 C, committed sizes, from ``doc/sizing_floor.csv``
   :header-rows: 1

   * - term
     - tt
     - ss
     - ff
   * - collector junctions of the fifteen phototransistors
     - 39.3 (51%)
     - 39.3 (51%)
     - 39.3 (50%)
   * - source and drain junctions of the two links (42 finger sides)
     - 36.5 (47%)
     - 36.5 (48%)
     - 36.5 (46%)
   * - discharge switch, channel
     - 1.28 (1.7%)
     - 0.56 (0.7%)
     - 2.81 (3.6%)
   * - discharge switch, drain junction
     - 0.07 (0.1%)
     - 0.07 (0.1%)
     - 0.07 (0.1%)
   * - emitter-base voltage of the dark base
     - 0.2236 V
     - 0.2245 V
     - 0.2231 V
   * - dark floor (smoothing emitter)
     - 0.326 nA
     - 0.335 nA
     - 0.322 nA

The row and column switches touch only the emitter nodes, and their junctions to the switch n-well sit within millivolts of zero bias there, so they carry no term at the base. At -40 and 27 C the floor is below 0.2 pA, most of it gmin across the junctions. The first and last bases differ: pixel 0 has one link side and pixel 15 three, because the last pixel's own link has both ends on its base, and the tool carries both.

The photo bench measured the same figure on the extracted line with its former generator (``dark_floor_na``, ``doc/benches.rst``). On the line with the body_bias cell the dark line runs only as ``python -m donor_lattice.benches.photo dark`` at one corner, and it found no operating point of the cell at tt and 85 C (design review N2), so the tool's floor is not compared with the line as built. On the former line, at 85 C the two agreed within the spread of the inputs the tool leaves out. The drawn diffusion on a middle base of the extracted line is 129.2 um2 and 904 um of perimeter against the tool's 123.2 um2 and 852 um, and the generator holds VBI about 60 mV below its replica at 85 C against the tool's 50 mV (design review G3), which adds reverse bias to the link junctions. At -40 and 27 C the bench's floor is set by its own node shunts, a few hundred femtoamperes, and lies far below any current that moves the ratio.

Decade study
------------

The photocurrent-decade row asks that the ratio move at most 15% when the stimulus falls from 20 nA to 2 nA. Two effects pull against each other. The phototransistor's beta falls with its current (beta + 1 drops to 0.61 to 0.73 of its value over the decade), which weakens the network and lowers the ratio. A link with m below 1 smooths more as the emitter current falls, because the normalised conductance goes as Ie^(m-1), which raises the ratio. The figures below come from ``python -m donor_lattice.sizing study``, which wrote ``doc/sizing_study.csv``, on the committed characterisation with the dark floor and the emitter switches in. The replica's reference current stays at 20 nA unless an attempt says otherwise.

.. list-table::
   :header-rows: 1

   * - attempt
     - sizes
     - shift at 0.3, 0.45 and 0.6 over nine corners
     - corner spread
     - settling of the bare line at 0.3
   * - 1, plan sizes
     - 15 a side, 1200/8 um in 3 fingers, offset 100 mV
     - -45.3% to +6.5%
     - 51.8 points
     - 486 to 730 us
   * - 2a, link length alone, least shift
     - 15 a side, 559.57/2 um in 11 fingers, offset 50 mV
     - +3.8% to +17.8%
     - 14.0 points
     - 68 to 107 us
   * - 2b, link length alone, chosen
     - 15 a side, 423.99/1 um in 21 fingers, offset 50 mV
     - +4.0% to +29.0%
     - 25.0 points
     - 44 to 51 us
   * - 3a, body line follows the stimulus
     - plan sizes, the replica fed with the stimulus
     - +0.9% to +43.7%
     - 42.8 points
     - as attempt 1
   * - 3b, body line follows the stimulus
     - chosen sizes, the replica fed with the stimulus
     - +19.5% to +68.9%
     - 49.4 points
     - as attempt 2b
   * - 3c, body and gate lines follow
     - plan sizes, the gate moved with the replica base
     - +40.2% to +129.4%
     - 89.2 points
     - as attempt 1

The sign change at -40 C comes from m. At L = 8 um it is 0.73 at -40 C, 1.00 at 27 C and 1.15 at 85 C (the m column of ``doc/sizing_study.csv``). Below 1, the rise of the normalised conductance as the light falls offsets the beta droop, and the shift stays between -5% and +7%. At 1 and above, both effects lower the ratio, and the shift reaches -45%. Short links carry an m of 0.67 to 0.75 that moves little with temperature, so their shift keeps one sign. Their m is too low, though, and the whole spread sits above zero. The dark floor adds 6 to 8 points at 85 C at the 0.3 point of the chosen sizes, and the emitter switches take up to 3.8 points off, so the chosen sizes reach 29.0% at ff and 85 C against 23.7% with neither term, and their spread over the corners is 25.0 points against 19.2.

A body line that follows the lit base (attempt 3) lowers the effective m, because the channel voltage against the body no longer moves with the light. That cancels the negative shift at 27 and 85 C for the plan's link, but pushes the -40 C corners to +40%, and it makes every short link worse. Moving the gate line with the replica as well raises the ratio everywhere.

Link length is the only one of these knobs that moved the shift towards the row. With the dark floor and the switches in, the least shift among the 90 candidates of the solve is 17.8% (attempt 2a), and that design settles in up to 144 us, over the 100 us row. The chosen design trades the decade row for settling, with 29.0% at its worst. The fourth attempt, a line that falls as the light falls, is the next section.

Decade compensation, attempt 4
------------------------------

The brightest smoothing base of the line is its lowest, and it rises over the replica base by about Vt ln(14) when the light falls a decade. A driven line that falls by a fraction alpha of that rise lowers the link conductance as the light falls: the gate line by 14^(-kappa alpha), the body line by 14^(-(1 - kappa) alpha) to first order. The tool carries both (``Sizes.alpha`` and ``Sizes.compensate``). At each operating point it solves the line, takes the rise of the lowest base over the replica base, moves the driven line part of the way to the value that the rise asks for and solves again, until that value lies within 10 uV of the line (at most 300 solves). The first move is half the way, and each later one is 1/(1 - g) of it, where g is the slope of that value against the line, measured over the last two solves, so a loop whose slope lies near -1 no longer swings. A line solve scatters by about 1 uV with the path that reached it, which is why the limit is 10 uV. The first version of the loop took full steps with a limit of 0.1 uV, and at a few points it cycled between two solves until its 60 solves ran out (design review D3). A driven gate line stops 10 mV below the emitter supply (design review C3). VG is the set value at the pin, which the tool searches and would publish, and the settling holds the driven line at its final value, as it holds VG and VBI. The replica stays at 20 nA, so its base is the fixed reference of the rise. The dark floor and the emitter switches are in.

``python -m donor_lattice.sizing compensation`` searched in two stages, which took 769 s on 4 worker processes in the run that wrote the committed tables:

#. alpha from 0 to 0.8 in steps of 0.05 on each line, with the committed cell, count, link length and offset, and the link width solved again so that the 0.6 point stays at or below 3.25 V at every corner;
#. W3p40L3p40 at 10, 15 and 20 a side and W0p68L0p68 at 15, 30 and 60 a side, at the best alpha of each line and its two neighbours.

A candidate counts when the 0.6 point is at or below 3.25 V, the fixed pattern at or below 4% and the bare-line settling at or below 75 us at every corner. The least largest shift at 0.3, 0.45 and 0.6 wins. Every candidate is in ``doc/sizing_compensation.csv``, and these rows bound the result.

.. list-table:: Attempt 4, 15 W3p40L3p40 a side, L = 1 um, offset 50 mV (``doc/sizing_compensation.csv``)
   :header-rows: 1

   * - line
     - alpha
     - link width
     - shift at 0.3 to 0.6
     - shift at 0.15
     - settling
     - result
   * - none
     - 0
     - 423.99 um
     - +4.0% to +29.0%
     - +10.2% to +41.9%
     - 64.4 us
     - misses the row
   * - gate
     - 0.2
     - 512.19 um
     - -7.8% to +14.0%
     - -13.1% to +20.1%
     - 72.9 us
     - meets the row
   * - gate
     - 0.25
     - 537.18 um
     - -11.5% to +10.7%
     - -18.1% to +15.4%
     - 75.3 us
     - over the settling target
   * - body
     - 0.45
     - 509.67 um
     - -8.2% to +12.9%
     - -14.2% to +17.8%
     - 72.6 us
     - meets the row
   * - body
     - 0.5
     - 520.17 um
     - -9.9% to +11.3%
     - -16.5% to +15.5%
     - 73.7 us
     - meets the row, least shift
   * - body
     - 0.55
     - 530.88 um
     - -11.6% to +9.7%
     - -18.8% to +13.3%
     - 74.7 us
     - meets the row
   * - body
     - 0.6
     - 541.80 um
     - -13.2% to +8.2%
     - -21.1% to +11.1%
     - 75.5 us
     - over the settling target

The best candidate drives the body line at alpha 0.5 with a link of 520.17/1 um in 21 fingers. Its largest shift is 11.3% (ff, 85 C, 0.3), 3.7 points inside the row, and its fixed pattern 3.94%. The gate line's best is alpha 0.2 at 14.0%. Both need a wider link than the committed one, because at 20 nA the lit base already stands above the replica base, so the driven line sits below its uncompensated value at the 0.6 point (the gate line 8 to 11 mV below VG), and the wider link settles more slowly. Every candidate reaches every corner with the damped loop. The four that ran out of the first loop's solves lie far from the best alpha: the gate line at alpha 0.55, 0.75 and 0.8 (31.0%, 41.6% and 44.1%, ss and 27 C) and sixty W0p68L0p68 a side on the gate line at alpha 0.25 (17.7%, ff and 85 C). The stretch row (0.15) is not met by any candidate that meets the other targets: the body line at alpha 0.5 reaches -16.5% to +15.5%.

The second stage found nothing better. Ten W3p40L3p40 a side shift least (9.2% on the gate line at alpha 0.25, 9.3% on the body line at alpha 0.55) but miss the fixed-pattern target with 4.85%, twenty a side settle in 85 to 91 us, and W0p68L0p68 misses the fixed-pattern target at every count (4.56% at 60 a side, 9.26% at 15), so the committed cell and count stay.

Bare line with a stand-in
~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m donor_lattice.sizing.standin table`` runs the best candidate of each line as a bare 16-pixel line in ngspice, with an ideal stand-in for the driver. The bare line has the kit's phototransistors and link fingers with their junction stripes, the discharge switches, the two emitter switches of every smoothing emitter and a replica loaded like a pixel. Behavioural sources hold VBI at the replica base less the offset and drive the compensated line from the lowest of the sixteen bases, the gate line limited to 10 mV below the emitter supply. The stand-in is allowed here because this is a study, and it is in no netlist of the line. VG is swept from the rail at 20 nA and again at 2 nA in 5 mV steps, each set-point is found on the 20 nA sweep, and the shift is read at the same VG on the 2 nA sweep. The sweeps run at ngspice's default abstol and with 1e14 Ohm node shunts, because one point at ss and -40 C needed the transient operating point at 1e15 Ohm.

.. list-table:: Shift of the best body-line candidate, tool against the bare line with the stand-in (``doc/sizing_standin.csv``)
   :header-rows: 1

   * - corner
     - 0.15
     - 0.3
     - 0.45
     - 0.6
   * - ss, -40 C
     - -10.20 / -9.69
     - -5.98 / -5.58
     - -3.93 / -3.58
     - -2.81 / -2.53
   * - tt, 27 C
     - -11.74 / -11.26
     - -6.51 / -6.11
     - -4.22 / -3.88
     - -3.05 / -2.75
   * - ff, 85 C
     - +15.51 / +15.54
     - +11.29 / +11.70
     - +9.69 / +10.06
     - +8.29 / +8.56
   * - ss, -40 C, 3.0 V supply
     - -10.20 / -9.97
     - -5.98 / -5.75
     - -3.93 / -3.68
     - -2.81 / -2.58

The two agree within 0.52 points, in % at every point, and the set biases within 0.6 mV. The gate-line candidate agrees as closely (``doc/sizing_standin_gate.csv``, at most 0.52 points). The driven body line of the best candidate spans 2.514 to 2.529 V at ss and -40 C, 2.652 to 2.671 V at tt and 27 C and 2.778 to 2.799 V at ff and 85 C over the four set-points at 20 nA.

Headroom and tolerances
~~~~~~~~~~~~~~~~~~~~~~~

With the gate-line stand-in limited to 3.29 V, the 0.6 point at ss and -40 C is reached at VG = 3.2503 V with the gate line at 3.2419 V, and with a 3.0 V emitter supply at VG = 2.9503 V with the gate line at 2.9419 V (bare line, ``doc/sizing_standin_gate.csv``). The limit never acts at a set-point there, so the 0.6 point stays reachable, as design review C3 asks. The tool agrees (2.9500 V and 2.9418 V). The body line sits 0.5 V or more below the supply and needs no such margin.

``doc/sizing_tolerance.csv`` holds the ratio error against the target and the shift at every corner, with the set-points that the nominal driver gives, when alpha is 10% high or low or the driven line carries 10 mV of offset in either sense (design review C4).

.. list-table:: Largest effect over the nine corners (``doc/sizing_tolerance.csv``)
   :header-rows: 1

   * - case
     - gate line, alpha 0.2: ratio error at 0.3
     - gate line: largest shift
     - body line, alpha 0.5: ratio error at 0.3
     - body line: largest shift
   * - nominal
     - 0
     - 14.04% (ff, 85 C)
     - 0
     - 11.29% (ff, 85 C)
   * - alpha 10% high
     - -0.51%
     - 12.07% (ff, 85 C)
     - -0.57%
     - -12.12% (ss, 27 C)
   * - alpha 10% low
     - +0.50%
     - 16.04% (ff, 85 C)
     - +0.58%
     - 13.62% (ff, 85 C)
   * - offset +10 mV
     - +12.86%
     - 23.04% (ff, 85 C)
     - +5.68%
     - 15.50% (ff, 85 C)
   * - offset -10 mV
     - -12.35%
     - -17.35% (ss, 27 C)
     - -5.57%
     - -14.27% (ss, 27 C)

Offset is the driver's hard figure. On the gate line the shift moves by about 0.9 points per mV at ff and 85 C, so the decade row allows -7.5 to +1.1 mV there and at ss and 27 C, and the ratio moves by 1.3% per mV at -40 C. On the body line the shift moves by about 0.43 points per mV, and the row allows -11.7 to +8.8 mV. An alpha 10% low costs the gate line the row at ff and 85 C (16.04%), and the body line keeps it (13.62%). The model_ratio rows allow 25% against the +8.65% that the extracted line already shows at ss and -40 C, so they allow about 13 mV of gate-line offset and about 29 mV of body-line offset. The tool-to-bench differences of the photo bench (up to 3.4 points, ``doc/decade_compare.csv``) come on top of these margins.

Driver requirements
~~~~~~~~~~~~~~~~~~~

Attempt 4 meets the decade row in the tool and in its second simulation, with a driver that is not built yet. The row therefore stays open in ``signoff/pending`` with the extracted line's figure until the driver is in the line and the photo bench reads it. The body line is the better variant: it leaves 3.7 points of the row against 1.0, allows eight times the offset, and needs neither the gate line's headroom (C3) nor its wake-up kick (C1), because the body-bias generator already drives that line, is enabled by the internal row gate and pulls it to VSS in power-down. Its requirements follow, with the gate-line figures beside where they differ.

.. list-table::
   :header-rows: 1

   * - figure
     - body line (alpha 0.5)
     - gate line (alpha 0.2)
   * - gain from the rise of the lowest base over the replica base
     - 0.5, within 10%
     - 0.2, within 10% at 85 C only from below (an alpha 10% low misses at ff and 85 C)
   * - offset of the driven line, all corners
     - -11.7 to +8.8 mV
     - -7.5 to +1.1 mV
   * - input range of each base
     - 2.2 V to the dark base level (2.98 V at -40 C, 3.16 to 3.19 V at 27 C and 3.08 V at 85 C, 3.3 V supply), shifted down before the minimum
     - the same
   * - output range
     - 2.21 to 2.80 V (3.0 V supply at ss and -40 C up to ff and 85 C)
     - 2.82 to 3.24 V, and within 10 mV of VDD33 with the tail current
   * - load
     - the body line, 6.8 to 9.9 pF for the committed link and about a quarter more for 520.17 um, with the generator's settling and pull-down (VBI within 1% in about 10 us, at least 0.2 mA at power-down entry)
     - the gate line, 12 to 17 pF for the committed link and about a fifth more for 512.19 um, sinking 0.1 mA at the wake-up edge, with about 7 kOhm or less of output impedance (L3)
   * - power-down
     - off with the generator, VBI at VSS
     - the gate line switched to the VG pin while the row gate is off (C1)
   * - supply current and leakage
     - its leakage counts in the power-down row, which has 76 nA left above the 23.86 nA measured
     - the same
   * - link of the pixel
     - 520.17/1 um in 21 fingers, VG published through the driver's transfer
     - 512.19/1 um in 21 fingers

The input range takes the lit bases at -40 C and a 3.0 V supply (2.29 V) down to 2.2 V, and the dark level from the tool's dark base (``doc/sizing_floor.csv``). The driver's own offset and gain must come from a simulation of its netlist at each corner, and the tool must then publish VG through that transfer (C4).

Compensated body line through the body_bias cell
-------------------------------------------------

The body line VBI is driven by the body_bias cell (``doc/body_bias.rst``), whose transfer is

   VBI = VR - Voff - alpha max(0, VL - VR + Vk)

VR is the replica base at 20 nA, and VL is the lowest isolated base. The tool takes VL from the largest photocurrent of the stimulus, because an isolated base depends on its own photocurrent alone and takes no current from the line. Each isolated emitter sits behind the same two switches as a smoothing emitter, so VL lies below its emitter by their drop, as VR does. VBI is therefore known before the line is solved, and every operating point takes a single line solve (``Sizes.compensate = "isolated"``). alpha, Voff, Vk and the capacitance that the cell's input device puts on each isolated base are read at each corner from ``doc/body_bias.csv`` (``alpha_meas``, ``offset_mv``, ``knee_mv`` and ``input_ff``), and the tool stops on a missing file, corner or column or on a value that is not a finite number. The input capacitance, 125 to 131 fF, is added to the isolated base in the wake-up integration. ``python -m donor_lattice.sizing publish`` writes ``design/window.csv`` this way (design review C4) with the sizes of ``design/pixel.toml``: 15 W3p40L3p40 a side and a link of 423.99/1 um in 21 fingers. No size is solved again.

At 20 nA the isolated base and the replica base carry the same current, and VL lies within 0.1 mV of VR at every corner, so the knee alone lowers VBI by alpha Vk (19.1 to 28.2 mV). With the cell's offset the body line then stands 56.0 mV below VR at ss and -40 C, where the solve put the 0.6 point at exactly 3.25 V with 50 mV, and the model's 0.6 point there moves to 3.2526 V. ``publish`` finds by a root search the least uniform lowering of Voff that brings it back to 3.25 V and prints it, 5.997 mV. It publishes the window with the cell's offset as drawn and applies none of it, because the published gate biases must follow the cell that the line holds (design review C4), and lowering the cell's offset means resizing its output stage, which was not done in this change. The photo bench on the extracted line found the 0.6 point at ss and -40 C at 3.2516 V (``signoff sim`` of 2026-12-24 and the signoff run below), 1.0 mV below the model's, so the line needs the lowering too, by about 4 mV of Voff. The 0.6 point lies within 0 to 3.3 V at every corner, which the ratio_high row judges, but 1.6 mV above the tool's own 3.25 V margin at ss and -40 C. ``tests/test_sizing.py`` keeps that margin as a test case that is listed as failing (an expected failure).

.. list-table:: Transfer of the body_bias cell (``doc/body_bias.csv``) and the published body line, pixel 7 at 20 nA
   :header-rows: 1

   * - corner
     - alpha
     - Voff of the cell, mV
     - Vk, mV
     - input, fF
     - published Voff, mV
     - VR, V
     - VBI, V
   * - tt, -40 C
     - 0.5407
     - 36.18
     - 35.89
     - 130.2
     - 36.18
     - 2.58878
     - 2.5332
   * - tt, 27 C
     - 0.5402
     - 46.47
     - 44.66
     - 127.0
     - 46.47
     - 2.72693
     - 2.6563
   * - tt, 85 C
     - 0.5385
     - 56.87
     - 51.94
     - 125.6
     - 56.87
     - 2.84963
     - 2.7648
   * - ss, -40 C
     - 0.5428
     - 36.27
     - 36.34
     - 130.6
     - 36.27
     - 2.58485
     - 2.5289
   * - ss, 27 C
     - 0.5420
     - 46.62
     - 44.92
     - 127.4
     - 46.62
     - 2.72145
     - 2.6505
   * - ss, 85 C
     - 0.5402
     - 57.11
     - 52.15
     - 126.1
     - 57.11
     - 2.84266
     - 2.7573
   * - ff, -40 C
     - 0.5382
     - 36.08
     - 35.56
     - 129.9
     - 36.08
     - 2.59221
     - 2.5370
   * - ff, 27 C
     - 0.5382
     - 46.34
     - 44.48
     - 126.7
     - 46.34
     - 2.73167
     - 2.6614
   * - ff, 85 C
     - 0.5365
     - 56.86
     - 51.78
     - 125.4
     - 56.86
     - 2.85559
     - 2.7709

At tt and 27 C ``publish`` prints VR = 2.726931 V and VL = 2.726931 V, so VL - VR + Vk = 44.656 mV, the term is 0.54016 x 44.656 = 24.121 mV, and VR - 46.472 mV - 24.121 mV = 2.656338 V, which is the VBI that the tool prints. The extracted line gave 2.6563 V at the same point (``doc/line_replica.csv``). ``tests/test_transfer.py`` holds this point.

The gate biases and shifts below are from the ``publish`` run that wrote the committed ``design/window.csv`` (10 s on 4 worker processes), beside the solve's window for the line with a fixed offset of 50 mV. At -40 C the body line sits 5.2 to 6.0 mV below where the solve had it, and the gate biases rise by up to 2.7 mV. At 27 and 85 C the cell's offset and its knee both grow with absolute temperature, where the solve's offset stayed at 50 mV, so VBI stands 20.3 to 35.4 mV lower and the gate biases rise by 9.5 to 17.9 mV.

.. list-table:: Gate biases in V for the ratios 0.15, 0.3, 0.45 and 0.6, through the cell / solve's window
   :header-rows: 1

   * - corner
     - 0.15
     - 0.3
     - 0.45
     - 0.6
   * - tt, -40 C
     - 3.1045 / 3.1020
     - 3.1482 / 3.1457
     - 3.1843 / 3.1818
     - 3.2212 / 3.2187
   * - tt, 27 C
     - 3.0449 / 3.0350
     - 3.1002 / 3.0905
     - 3.1465 / 3.1369
     - 3.1939 / 3.1846
   * - tt, 85 C
     - 2.9942 / 2.9767
     - 3.0599 / 3.0426
     - 3.1146 / 3.0977
     - 3.1706 / 3.1542
   * - ss, -40 C
     - 3.1356 / 3.1329
     - 3.1791 / 3.1765
     - 3.2154 / 3.2128
     - 3.2526 / 3.2500
   * - ss, 27 C
     - 3.0751 / 3.0650
     - 3.1303 / 3.1204
     - 3.1768 / 3.1671
     - 3.2247 / 3.2152
   * - ss, 85 C
     - 3.0238 / 3.0059
     - 3.0891 / 3.0717
     - 3.1442 / 3.1271
     - 3.2007 / 3.1842
   * - ff, -40 C
     - 3.0733 / 3.0710
     - 3.1171 / 3.1148
     - 3.1532 / 3.1509
     - 3.1898 / 3.1876
   * - ff, 27 C
     - 3.0144 / 3.0047
     - 3.0699 / 3.0604
     - 3.1160 / 3.1066
     - 3.1632 / 3.1539
   * - ff, 85 C
     - 2.9645 / 2.9470
     - 3.0303 / 3.0132
     - 3.0848 / 3.0680
     - 3.1405 / 3.1241

.. list-table:: Decade shift in %, through the cell / solve's window
   :header-rows: 1

   * - corner
     - 0.15
     - 0.3
     - 0.45
     - 0.6
   * - tt, -40 C
     - -7.1 / +20.5
     - -3.5 / +15.1
     - -2.1 / +10.4
     - -1.6 / +6.7
   * - tt, 27 C
     - -12.8 / +15.3
     - -7.0 / +11.9
     - -4.4 / +8.3
     - -3.1 / +5.3
   * - tt, 85 C
     - +6.5 / +36.7
     - +5.5 / +25.6
     - +5.7 / +19.0
     - +5.4 / +14.1
   * - ss, -40 C
     - -11.8 / +16.1
     - -6.9 / +12.2
     - -4.4 / +8.5
     - -3.0 / +5.5
   * - ss, 27 C
     - -18.0 / +10.2
     - -10.8 / +8.6
     - -7.0 / +6.2
     - -4.7 / +4.0
   * - ss, 85 C
     - +0.3 / +30.4
     - +1.2 / +21.8
     - +2.8 / +16.7
     - +3.7 / +12.7
   * - ff, -40 C
     - -3.2 / +24.2
     - -0.6 / +17.6
     - -0.1 / +12.0
     - -0.3 / +7.7
   * - ff, 27 C
     - -8.5 / +19.5
     - -3.9 / +14.7
     - -2.3 / +10.1
     - -1.7 / +6.5
   * - ff, 85 C
     - +12.1 / +41.9
     - +9.2 / +29.0
     - +8.1 / +21.1
     - +7.0 / +15.3

At 0.3, 0.45 and 0.6 the shift lies between -10.8% (ss, 27 C, 0.3) and +9.2% (ff, 85 C, 0.3), 4.2 points inside the row at its worst. The forced law on the extracted line at alpha 0.54 gave -11.52% and +11.70% at those two points. At 0.15 the shift reaches -18.0% (ss, 27 C) and +12.1% (ff, 85 C), so the stretch row is still missed at ss and 27 C in the tool. The photo bench on the extracted line with the cell judged the row in the signoff run of 2026-12-24 on 29dd440 and passed it at all nine corners, with -11.64% (ss, 27 C) to +11.87% (ff, 85 C) at 0.3 to 0.6, and -18.98% and +15.49% at 0.15 at the same two corners (``doc/benches.rst``, section "Photo bench"). The tool's shift at 0.3 lies 0.8 points from the bench's at ss and 27 C and 2.7 points below it at ff and 85 C, within the 3 points that the comparison allows, and attempt 4 therefore closes the binding row on the line as built.

The cell's law needs no loop. The gate and body modes of attempt 4 keep theirs, damped as described there, and ``python -m donor_lattice.sizing compensation`` was run again with it and rewrote ``doc/sizing_compensation.csv`` and ``doc/sizing_tolerance.csv``. No candidate fails for want of convergence now, and the best candidate of each line is unchanged. Outside the four candidates that failed before, the link widths moved by at most 0.21 um, the shifts by at most 0.1 points and the tolerance figures by at most 0.01.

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

The bare-line figures come from ``python -m donor_lattice.sizing.bareline wakeup design/pixel.toml --offset 0.05 --gate G`` at the tool's gate bias from the solve's ``design/window.csv`` of that time, run for 1 ms at the 0.3 point and 250 us at the 0.6 point. Runs of 2 ms at the same points stopped between 0.29 and 1.8 ms with "timestep too small" on the gate or body source, so the shorter runs were used. Their last 10% was flat to 0.1%. On the bare line the two agree within 2.5%. The bare line starts from ideal VG and VBI, as the tool does, so this comparison does not test the body-line and gate-line terms. The extracted line settles far later than the tool's figure at tt and at ss and -40 C, and misses the model_settle row there.

Body-bias generator
-------------------

VBI is the replica base minus the offset. The replica is fifteen W3p40L3p40 phototransistors held at IREF = 20 nA and loaded like a pixel base. VBI therefore follows the lit level over temperature by the replica base itself: 2.536 V at ss and -40 C, 2.679 V at tt and 27 C, and 2.808 V at ff and 85 C (the solve's window before the tool carried the emitter switches). It follows the emitter supply one to one, because the replica's emitter-base voltage does not depend on it. A supply of 3.0 V lowers VBI by 0.3 V.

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

The gate line carries 12 to 17 pF, and the gate charge per wake-up scales with the link's gate area. The chosen link has 424 um2 of gate against the 9600 um2 of 1200/8 um, so the 1 nC that the plan gives for fifteen 1200/8 um links scales to about 45 pC. That scaling was not simulated. The source impedance of VG must come from the wake-up bench, which is not built yet.

Second simulation
-----------------

The tool's figures are compared with a bare 16-pixel line of the same sizes in ngspice (``donor_lattice/sizing/bareline.py``). The bare line has kit devices only: the phototransistors, the link fingers with their junction stripes, a discharge switch on every base and the two emitter switches of every smoothing emitter, with VE, VG and VBI ideal. VBI is a lone replica's base, with its emitter switches, less the offset. Its ratio is read at the tool's published gate biases for 0.3 and 0.6, and its decade shift at the tool's 0.3, 0.45 and 0.6 points. The agreement rule is a ratio within 10% at both points, and a decade shift within 5 points and of the same sign at each point.

.. list-table:: Second simulation of the committed sizes (``doc/sizing_compare.csv``)
   :header-rows: 1

   * - corner
     - ratio error at 0.3
     - ratio error at 0.6
     - largest shift difference
     - result
   * - tt, -40 C
     - +0.1%
     - +0.2%
     - 0.7 points
     - pass
   * - tt, 27 C
     - -0.2%
     - +0.1%
     - 0.5 points
     - pass
   * - tt, 85 C
     - -0.1%
     - +0.1%
     - 0.6 points
     - pass
   * - ss, -40 C
     - -0.6%
     - -0.1%
     - 0.2 points
     - pass
   * - ss, 27 C
     - -0.7%
     - -0.1%
     - 0.2 points
     - pass
   * - ss, 85 C
     - -0.5%
     - -0.1%
     - 0.2 points
     - pass
   * - ff, -40 C
     - +0.7%
     - +0.5%
     - 1.4 points
     - pass
   * - ff, 27 C
     - +0.3%
     - +0.3%
     - 1.0 points
     - pass
   * - ff, 85 C
     - +0.4%
     - +0.3%
     - 1.1 points
     - pass

The table comes from ``python -m donor_lattice.sizing.compare design/pixel.toml --workers 7 --csv doc/sizing_compare.csv``, which took 135 s. Every shift agrees in sign. The bare line's decks carry node shunts of 1e14 Ohm, because with the junctions and switches in the first point of a profile at tt fell back to the transient operating point. The bare line's decade run walks the gate down from 3.3 V at 20 nA and then steps the stimulus down to 2 nA from that solution. Where a point does not converge without ngspice's transient operating point, it is retaken 50 or 100 uV to either side, and the table records the move. No point of the committed sizes needed it.

The same comparison of the plan's sizes (1200/8 um in 3 fingers, offset 98.7 mV) agreed within 3.0% in ratio and 2.8 points in shift at every corner, but missed the sign rule at tt and -40 C, where the tool gives -0.1% and the bare line +2.1% at the 0.3 point. That run moved three set-points by 50 to 100 uV. ``tests/test_compare.py`` and ``tests/test_bareline.py`` hold the rule and the decade run, and ``tests/test_sizing.py`` holds the committed window against the model at tt.

Against the extracted line
--------------------------

A bare line lacks the body-bias generator and the wiring, so the tool is trusted only where it agrees with the extracted line. Two benches compare it, both from the signoff run on 2026-12-23 that wrote ``doc/profile.csv`` and ``doc/photo.csv`` (``doc/benches.rst``).

The profile bench compares the window. At the tool's published gate biases the extracted line gives 0.281 to 0.323 for 0.3 (-6.30% to +7.71%) and 0.584 to 0.622 for 0.6 (-2.76% to +3.68%) over the nine corners, against -0.7% to +0.7% for the bare line above. Most of the difference follows the generator's offset, 40 to 60 mV against the tool's 50 mV (design review G3). The model_ratio rows allow 25%.

The photo bench compares the decade shift (``doc/decade_compare.csv``). On the line with its former generator, at 0.3, 0.45 and 0.6 the tool's shift lay within 3 points of the bench's at every corner, the largest difference being -2.66 points at ff and 85 C, 0.3, and at 0.15 within 3 points except at ff and 85 C (-3.40 points). On the line with the body_bias cell (signoff run of 2026-12-24 on 29dd440) the figures are -2.67 and -3.39 points at the same points. The agreement came from two terms the tool did not carry before, the dark floor and the emitter switches. Without the switches the tool stood 3.2 and 3.9 points above the bench at 0.3 at ss and 27 C and at ss and 85 C, and 7.8 points above it at 0.15 (design review D2). The dark floor of the tool was 0.322 to 0.335 nA at 85 C against 0.328 to 0.382 nA on the line with its former generator.

The fixed pattern waits for the fpn bench and the settling for the wake-up bench, and both stay open in ``signoff/pending``.
