Benches
=======

Every bench runs under ``signoff run signoff/retina_line.toml`` on the extracted line (``retina_line``, capacitance only, see ``doc/line.rst``) at each of the nine corners of the limits file: tt, ss and ff at -40, 27 and 85 C, 3.3 V. signoff writes the corner's header with the kit library and the ``[spice]`` options of ``signoff/retina_line.toml`` (KLU, ``gmin=1e-15``, design review R5 and T1), runs each corner in a folder of its own with one ngspice thread, and judges the figures that the bench prints against the rows of the limits file. This document has one section a bench. Each figure names the run that made it, and the hand checks that ``make handcheck`` runs are described with their bench.

Power-down bench
----------------

``benches/powerdown.sp`` is a plain deck. With PD high, every pixel lit and every select asserted, it prints ``ipd_na``, the current drawn from every pin, judged by the row ipd (at most 100 nA). The deck, the junctions it adds, the per-corner figures of a signoff run (20.02 to 23.86 nA) and the hand check at tt and 85 C are in ``doc/line.rst``, section "Power-down current". The Python side (hand check and switch table) is ``donor_lattice/benches/powerdown.py``.

Body-bias bench
---------------

``benches/bodybias.sp`` is a plain deck with six transients, and its post script ``python -m donor_lattice.benches.bodybias post`` prints ``vbi_excess_v``, judged by the project's bodybias row (at most 0.3 V), and the settling and discharge figures. The cases, the per-corner figures of a signoff run (0.034 to 0.109 V) and the hand check at tt are in ``doc/line.rst``, section "Body-bias generator".

Profile bench
-------------

The profile bench measures the single-pixel stimulus profile of the line over the gate bias VG and at the gate biases that the sizing tool published for the corner in ``design/window.csv``. Its rows are ratio_high, ratio_low, model_ratio_low, model_ratio_high, mirror and peak_offset, and the stretch row ratio_low_stretch.

Stimulus and readout
~~~~~~~~~~~~~~~~~~~~

The deck is ``benches/profile.sp``. VDD33 is the corner's supply, PD and ROW_B are low, and IREF sinks 20 nA. A lit pixel has 20 nA on both its isolated and its smoothing base (PI and PS); every other pixel is dark. The readout holds ISO and SMO at VE_SENSE through voltage-controlled sources, each with a zero-volt ammeter (design review R9), so the column that is selected reads its two emitter currents with its emitters at the sensed rail. A column is selected with SEL_B low and DSEL_B high, and every other column with SEL_B high and DSEL_B low; the selects are behavioural sources of the bench on a swept node ``column``. VG comes from a table on a second swept node ``point``: eleven grid points at 0, 0.5, 1.0, 1.5, 2.0, 2.5, 2.8, 3.0, 3.1, 3.2 and 3.3 V, then the corner's published biases for the ratios 0.3, 0.6 and 0.45.

* Case 1: pixel 7 lit. A nested DC sweep reads columns 6, 7 and 8 at the eleven grid points and at the two published biases for 0.3 and 0.6, 39 solves.
* Case 2: pixel 3 lit, then pixel 12 lit, each at the published bias for 0.45, every column read, 32 solves.

A deck cannot tell which corner it runs at, and the published biases differ by corner, so signoff runs the bench as a command: ``python -m donor_lattice.benches.profile run`` reads the corner from signoff's environment, writes the corner's three biases from ``design/window.csv`` into the deck's include ``profile_setup.inc`` (whose first line names its generator and its source), runs ngspice through spicelib and prints the figures. It fails when the window table has no row or no number for the corner, when a run reports an error, and when a point of a raw file is missing, repeated or not positive. It also reads the gate voltage back from each raw file and fails if the gate did not sit at the published bias within 1 uV.

Two solver settings are the bench's own. The dark bases far from the lit pixel float on picoamperes, and the deck sets ``rshunt`` to 1e13 Ohm on every node. The shunts add about 20 pA to an isolated emitter and about 46 pA to a smoothing emitter in the window, against nanoamperes in the columns read, and at -40 and 27 C they set the floor of ``ratio_min`` below 2.5 V of gate bias (about 46 pA over the lit pixel's 240 nA at tt, 1.9e-4 against the 1.85e-4 measured); at 85 C the dark current of the neighbours sets it. ngspice reaches nearly every point of the sweeps by dynamic gmin stepping ("Starting dynamic gmin stepping" at 62 to 71 of the 71 solves of a corner in the second run below). That is a note, not a problem. Any line of the log with an error, a singular matrix, a time step too small or no convergence fails the bench, and so does a point missing from a raw file.

Figures
~~~~~~~

The ratio at a gate bias is the mean of the smoothing emitter currents of columns 6 and 8 over that of column 7, with pixel 7 lit. The command prints, as ``name = value``:

* ``ratio_max`` and ``ratio_min``, the greatest and least ratio over the eleven grid points and the two published biases, with ``ratio_max_vg_v`` and ``ratio_min_vg_v``, the gate bias where each was reached. Below 2.5 V the ratio is flat at the shunt floor to four digits, so ``ratio_min_vg_v`` there only names the least of nearly equal values;
* ``model_err_low_pct`` and ``model_err_high_pct``, the magnitude of the error of the ratio at the published bias for 0.3 against 0.3 and for 0.6 against 0.6, each with its signed value (``model_err_low_signed_pct``, ``model_err_high_signed_pct``) and the ratio itself (``ratio_at_low_bias``, ``ratio_at_high_bias``);
* ``mirror_pct``, the largest difference between pixel 3's profile and pixel 12's profile reflected (column c against column 15 - c), over the larger of the two peaks;
* ``peak_offset``, the larger of the two distances, in pixels, between a lit pixel and the column where its profile peaks. A profile with two equal peaks fails the bench.

After the figures it prints the ratio at each grid point and both profiles in nA.

Results
~~~~~~~

``signoff run signoff/retina_line.toml`` on the extracted line gave the figures below. The tables are ``doc/profile.csv`` and ``doc/profile_ratio.csv``, written by ``python -m donor_lattice.benches.profile table`` from that run's printed reports (``build/signoff/retina_line/spec/profile/CORNER/command.log``). The errors are signed, the measured ratio against the target; the rows judge their magnitude (at most 25%).

.. csv-table:: Profile figures by corner, copied from ``doc/profile.csv`` (gate biases in V, errors in %)
   :header: "corner", "vg_r30_v", "ratio_r30", "err_r30_pct", "vg_r60_v", "ratio_r60", "err_r60_pct", "ratio_max", "ratio_min", "mirror_pct", "peak_offset"

   tt_cold, 3.1462, 0.3199, +6.64, 3.2187, 0.6175, +2.92, 0.8693, 0.000233, 0.075, 0
   tt, 3.0916, 0.3039, +1.32, 3.1846, 0.6021, +0.36, 0.8790, 0.000185, 0.078, 0
   tt_hot, 3.0453, 0.2967, -1.11, 3.1557, 0.5958, -0.70, 0.8854, 0.00135, 0.956, 0
   ss_cold, 3.1771, 0.3259, +8.65, 3.2500, 0.6224, +3.73, 0.7906, 0.0002, 0.076, 0
   ss, 3.1217, 0.3100, +3.33, 3.2152, 0.6069, +1.15, 0.8237, 0.000153, 0.079, 0
   ss_hot, 3.0749, 0.3037, +1.24, 3.1856, 0.6009, +0.15, 0.8429, 0.00108, 0.969, 0
   ff_cold, 3.1152, 0.3112, +3.73, 3.1876, 0.6107, +1.79, 0.9242, 0.000268, 0.074, 0
   ff, 3.0612, 0.2949, -1.69, 3.1540, 0.5947, -0.88, 0.9198, 0.000221, 0.077, 0
   ff_hot, 3.0157, 0.2879, -4.04, 3.1256, 0.5877, -2.05, 0.9180, 0.00167, 0.940, 0

All six rows and the stretch row pass at every corner. The worst figures are ratio_high 0.791 at ss, -40 C (at least 0.6), ratio_low 1.67e-3 at ff, 85 C (at most 0.3, and at most 0.15 for the stretch row), model_ratio_low 8.65% and model_ratio_high 3.73% at ss, -40 C (at most 25%), mirror 0.969% at ss, 85 C (at most 2%) and peak_offset 0 everywhere.

.. csv-table:: Ratio over the gate-bias grid, copied from ``doc/profile_ratio.csv``
   :header: "vg_v", "tt_cold", "tt", "tt_hot", "ss_cold", "ss", "ss_hot", "ff_cold", "ff", "ff_hot"

   0, 0.0002331, 0.000185, 0.00135, 0.0002002, 0.0001537, 0.001085, 0.0002678, 0.0002214, 0.001671
   0.5, 0.0002329, 0.0001854, 0.00135, 0.0002006, 0.0001538, 0.001085, 0.0002676, 0.0002211, 0.001671
   1, 0.0002326, 0.0001851, 0.00135, 0.0002004, 0.0001535, 0.001085, 0.0002676, 0.000221, 0.001672
   1.5, 0.0002332, 0.0001854, 0.001349, 0.0002006, 0.0001535, 0.001085, 0.000268, 0.0002217, 0.001671
   2, 0.0002328, 0.0001854, 0.00135, 0.0002002, 0.0001539, 0.001085, 0.0002677, 0.0002216, 0.001671
   2.5, 0.0002327, 0.0001896, 0.001428, 0.0002004, 0.0001562, 0.001129, 0.0002679, 0.0002295, 0.001805
   2.8, 0.0003177, 0.001606, 0.01093, 0.0002384, 0.0008391, 0.006689, 0.0004568, 0.003098, 0.01738
   3, 0.01609, 0.08724, 0.189, 0.00688, 0.0519, 0.1371, 0.0347, 0.1358, 0.2486
   3.1, 0.157, 0.3305, 0.4463, 0.08676, 0.2445, 0.3713, 0.2523, 0.4208, 0.5195
   3.2, 0.5441, 0.6473, 0.7025, 0.4212, 0.5612, 0.6364, 0.6575, 0.7253, 0.762
   3.3, 0.8693, 0.879, 0.8854, 0.7906, 0.8237, 0.8429, 0.9242, 0.9198, 0.918

The ratio rises from the floor at 2.5 V to 0.79 to 0.92 at 3.3 V. Around the 0.3 point it is steep: at ss and -40 C it rises by about 3.3 per volt between 3.1 and 3.2 V, so the worst model error there, 8.65% of 0.3, corresponds to about 8 mV of gate bias.

Tool against the extracted line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing tool solves the window on a model of a bare line with a fixed 50 mV body offset (``doc/sizing.rst``). On the extracted line the measured ratio at the tool's 0.3 bias is 0.288 (ff, 85 C) to 0.326 (ss, -40 C), -4.04% to +8.65%, and at the 0.6 bias 0.588 to 0.622, -2.05% to +3.73%. The error is positive at -40 C and negative at 85 C at each process except ss, where it is positive at all three temperatures. That is the sense of the body-bias generator's offset, 40 to 42 mV at -40 C and 58 to 60 mV at 85 C against the tool's 50 mV (``doc/line_generator.csv``, design review G3): a smaller offset gives a higher body, a lower threshold and a higher ratio. The largest error is a third of the 25% row, so the tool need not model the offset per corner for these rows. The tool's window is therefore trusted at the 0.3 and the 0.6 points within these errors. Its other published figures (decade shift, fixed pattern, settling) are not compared by this bench.

Mirror symmetry
~~~~~~~~~~~~~~~

At -40 and 27 C ``mirror_pct`` is 0.074 to 0.079%. At 85 C it is 0.94 to 0.97%, half the 2% row, and the difference sits at the right end of the line: at tt and 85 C column 15 reads 17.42 nA with pixel 12 lit against 16.47 nA at column 0 with pixel 3 lit, and 0.909 nA with pixel 3 lit against 0.465 nA at column 0 with pixel 12 lit. PS15 holds both ends of the last pixel's link as well as the drain of link 14, about three link junctions against one on PS0 and two on every other base, and Magic's extraction gives the last link half as much junction again (design review G2). A dark run at tt and 85 C on the same extracted netlist, made for this note and not committed, read 0.405 nA at column 0, 0.47 to 0.50 nA in the middle columns and 0.836 nA at column 15, so the right end carries about 0.43 nA more dark emitter current, which the lit profiles show magnified. The dark floor at 85 C is the subject of the photo bench.

Hand check
~~~~~~~~~~

``python -m donor_lattice.benches.profile check --netlist build/extracted/retina_line.spice --corner tt`` runs the bench on the extracted line at tt and 27 C outside signoff, with a header made from the kit library and the same ``[spice]`` options, and then checks three figures a second way, because signoff takes the command's figures as printed and simulates none of them itself:

* ``mirror_pct`` is worked out again from the currents that ngspice printed itself in its log (two ``print`` tables, one for each lit pixel), not from the raw files. The check fails beyond 0.001 points. It gave 0.0781425 from the raw files and 0.0781313 from the printed tables, which hold six digits.
* ``peak_offset`` is taken again from the same printed tables and must be equal. It was 0 both ways.
* ``ratio_at_low_bias``, from which ``model_err_low_pct`` follows, is compared with a second simulation: the bench's circuit with pixel 7 lit and the gate at the published 0.3 bias, solved as three separate operating points, one for each of columns 6, 7 and 8, and read from ngspice's printed currents. The check fails beyond 0.1%. It gave 0.30395 from the sweep and 0.30395 from the operating points (30.007, 98.723 and 30.007 nA), 2.7e-5% apart. A centre column taken for a neighbour would give about 2.1, and a factor of 2 either way fails as well (``tests/test_profile.py``).

The figures above are from a check run on 2026-12-23, whose logs are kept as ``tests/cases/profile_tt_check.txt`` and ``tests/cases/profile_tt_ratio_op.txt``. ``ratio_max``, ``ratio_min`` and the ratio at the 0.6 bias come from the same sweep by the same code as ``ratio_at_low_bias`` and are not checked a second way. CI runs the check with ``make handcheck``.

Faults
~~~~~~

Three [[fault]] entries of ``signoff/retina_line.toml`` are for this bench. signoff applies each patch to a copy of the project, builds it, and runs the named row there.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - result
   * - the base link between pixels 3 and 4 left out
     - ``tests/faults/link_opened.patch`` (the same patch as link_opened_lvs)
     - spec:mirror
     - failed at all 9 corners, mirror_pct 38.31% to 44.89%: with the link open, pixel 3 lit drives only pixels 0 to 3
   * - the link length doubled in ``design/pixel.toml``, ``design/window.csv`` left as committed
     - ``tests/faults/link_l_doubled.patch``
     - spec:model_ratio_low
     - failed at 5 of the 9 corners, 8.17% to 39.99%, ratio 0.180 to 0.276 at the published 0.3 bias
   * - the photocurrent ports PI and PS of the line wired in reverse order, in the netlist generator and the layout alike
     - ``tests/faults/index_swap.patch``
     - spec:peak_offset
     - failed at all 9 corners with peak_offset 9: the light on port PI3 and PS3 reaches pixel 12, and that on port 12 reaches pixel 3

The link-length patch also cuts the link's fingers from 21 to 11 at the same total width, because 21 fingers of 2 um length do not fit the 39.5 um pitch and a layout drawn that way shorted the line's ports in extraction. The body-bias generator's upper device row now starts above the link band, wherever that band ends (``layout/body_bias.tcl``), so the patched layout extracts. The doubled link still passes model_ratio_low at four corners, the three ss corners (8.17% at ss, -40 C) and tt at -40 C, where the committed design's error is most positive (+1.24% to +8.65%), so part of the fall is offset.

Run time
~~~~~~~~

The bench takes 13 gate biases at three columns and one bias at 16 columns twice, 71 DC solves a corner, against the 10,600 of design review R7. Nearly every solve goes through gmin stepping, and a corner took 34 to 76 s in the second run below, on one ngspice thread. Two whole ``signoff run signoff/retina_line.toml`` runs with the profile bench and all six faults, on this machine (8 cores) on 2026-12-23, took:

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - CPU time
     - spec
     - faults
   * - first
     - 7 min 58 s
     - 1756 s
     - 110 s
     - 367 s
   * - second, whose reports made the tables above
     - 9 min 51 s
     - 2154 s
     - 134 s
     - 456 s

The faults are the longer part: each of the three bench faults rebuilds the project in its copy and reruns its row at all nine corners, one corner at a time (331 s for index_swap, 352 s for link_opened_mirror and 214 s for link_l_doubled in the first run). A CI run on 2 cores, ``taskset -c 0,1 bash .ci/run`` on a clean clone of commit 088fe6b with an empty HOME on this machine on 2026-12-23, took 1636 s in all (venv 62 s, build 12 s, test 183 s, handcheck 142 s, signoff 1237 s, of which spec 404 s and faults 832 s), inside the 60 minutes that CI allows. A test run and a hand check outside CI shared those two cores for about two minutes, so the figure is on the high side. The later hand check of the ratio adds three operating points, about 10 s.
