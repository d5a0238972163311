Benches
=======

Every bench runs under ``signoff run signoff/retina_line.toml`` on the extracted line (``retina_line``, capacitance only, see ``doc/line.rst``), or on the extracted body_bias cell for its own bench, at each of the nine corners of the limits file: tt, ss and ff at -40, 27 and 85 C, 3.3 V. signoff writes the corner's header with the kit library and the ``[spice]`` options of ``signoff/retina_line.toml`` (KLU, ``gmin=1e-15``, design review R5 and T1), runs each corner in a folder of its own with one ngspice thread, and judges the figures that the bench prints against the rows of the limits file. This document has one section a bench. Each figure names the run that made it, and the hand checks that ``make handcheck`` runs are described with their bench.

Power-down bench
----------------

``benches/powerdown.sp`` is a plain deck. With PD high, every pixel lit and every select asserted, it prints ``ipd_na``, the current drawn from every pin, judged by the row ipd (at most 100 nA). The deck, the junctions it adds, the per-corner figures of a signoff run (20.02 to 23.86 nA) and the hand check at tt and 85 C are in ``doc/line.rst``, section "Power-down current". The Python side (hand check and switch table) is ``donor_lattice/benches/powerdown.py``.

Body-bias bench
---------------

``benches/bodybias.sp`` is a plain deck with six transients, and its post script ``python -m donor_lattice.benches.bodybias post`` prints ``vbi_excess_v``, judged by the project's bodybias row (at most 0.3 V), and the settling and discharge figures. The cases, the per-corner figures of a signoff run (0.034 to 0.109 V) and the hand check at tt are in ``doc/line.rst``, section "Body-bias generator".

body_bias bench
---------------

``benches/body_bias.sp`` drives the extracted body_bias cell alone, not the line, with ideal sources on its sixteen isolated-base inputs and its replica input and the body line's capacitance as its load. signoff runs it as a command, ``python -m donor_lattice.benches.body_bias run``, because the replica base of each corner comes from ``doc/line_replica.csv``. It prints the transfer, knee, tie, supply, flash, wake-up and power-down figures of the project's bias rows, and ``--mismatch`` runs a short staircase for the 30 mismatch samples at tt. The schedule, the figures at every corner of a signoff run, the mismatch statistics and the hand check with separate operating points are in ``doc/body_bias.rst``.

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

``signoff run signoff/retina_line.toml`` on the extracted line gave the figures below, in the run on 2026-12-23 that also wrote ``doc/photo.csv``, with the link of 423.99 um and the window that the tool published with its dark floor and emitter switches. The tables are ``doc/profile.csv`` and ``doc/profile_ratio.csv``, written by ``python -m donor_lattice.benches.profile table`` from that run's printed reports (``build/signoff/retina_line/spec/profile/CORNER/command.log``). The errors are signed, the measured ratio against the target; the rows judge their magnitude (at most 25%).

.. csv-table:: Profile figures by corner on the line with its former generator, as ``doc/profile.csv`` held them then (gate biases in V, errors in %)
   :header: "corner", "vg_r30_v", "ratio_r30", "err_r30_pct", "vg_r60_v", "ratio_r60", "err_r60_pct", "ratio_max", "ratio_min", "mirror_pct", "peak_offset"

   tt_cold, 3.1457, 0.3176, +5.85, 3.2187, 0.6172, +2.87, 0.8692, 0.000232, 0.075, 0
   tt, 3.0905, 0.3002, +0.06, 3.1846, 0.6018, +0.30, 0.8788, 0.000185, 0.078, 0
   tt_hot, 3.0426, 0.2893, -3.56, 3.1542, 0.5916, -1.39, 0.8852, 0.00135, 0.945, 0
   ss_cold, 3.1765, 0.3231, +7.71, 3.2500, 0.6221, +3.68, 0.7903, 0.0002, 0.076, 0
   ss, 3.1204, 0.3056, +1.86, 3.2152, 0.6066, +1.10, 0.8235, 0.000153, 0.079, 0
   ss_hot, 3.0717, 0.2950, -1.66, 3.1842, 0.5970, -0.49, 0.8427, 0.00108, 0.956, 0
   ff_cold, 3.1148, 0.3092, +3.08, 3.1876, 0.6104, +1.73, 0.9240, 0.000267, 0.074, 0
   ff, 3.0604, 0.2921, -2.63, 3.1539, 0.5941, -0.98, 0.9197, 0.000221, 0.077, 0
   ff_hot, 3.0132, 0.2811, -6.30, 3.1241, 0.5835, -2.76, 0.9179, 0.00167, 0.930, 0

All six rows and the stretch row pass at every corner. The worst figures are ratio_high 0.790 at ss, -40 C (at least 0.6), ratio_low 1.67e-3 at ff, 85 C (at most 0.3, and at most 0.15 for the stretch row), model_ratio_low 7.71% and model_ratio_high 3.68% at ss, -40 C (at most 25%), mirror 0.956% at ss, 85 C (at most 2%) and peak_offset 0 everywhere.

.. csv-table:: Ratio over the gate-bias grid on the line with its former generator, as ``doc/profile_ratio.csv`` held it then
   :header: "vg_v", "tt_cold", "tt", "tt_hot", "ss_cold", "ss", "ss_hot", "ff_cold", "ff", "ff_hot"

   0, 0.0002325, 0.000185, 0.001349, 0.0002003, 0.0001537, 0.001084, 0.0002673, 0.0002215, 0.001669
   0.5, 0.0002331, 0.0001851, 0.001349, 0.0002006, 0.0001537, 0.001084, 0.0002677, 0.0002211, 0.001669
   1, 0.0002328, 0.0001852, 0.001349, 0.0002005, 0.0001535, 0.001084, 0.0002677, 0.0002208, 0.001669
   1.5, 0.0002328, 0.0001851, 0.001349, 0.0002004, 0.0001537, 0.001083, 0.0002679, 0.0002211, 0.001669
   2, 0.000233, 0.0001852, 0.001349, 0.0002006, 0.0001534, 0.001084, 0.0002673, 0.0002215, 0.00167
   2.5, 0.0002328, 0.0001895, 0.001426, 0.0002003, 0.0001558, 0.001128, 0.0002677, 0.0002296, 0.001803
   2.8, 0.0003173, 0.001602, 0.01091, 0.0002382, 0.0008375, 0.006674, 0.0004564, 0.003091, 0.01735
   3, 0.01606, 0.08708, 0.1887, 0.006863, 0.05179, 0.1368, 0.03463, 0.1356, 0.2482
   3.1, 0.1567, 0.3302, 0.4459, 0.08659, 0.2442, 0.3709, 0.252, 0.4204, 0.5191
   3.2, 0.5438, 0.647, 0.7022, 0.4208, 0.5609, 0.636, 0.6572, 0.725, 0.7617
   3.3, 0.8692, 0.8788, 0.8852, 0.7903, 0.8235, 0.8427, 0.924, 0.9197, 0.9179

The ratio rises from the floor at 2.5 V to 0.79 to 0.92 at 3.3 V. Around the 0.3 point it is steep: at ss and -40 C it rises by about 3.3 per volt between 3.1 and 3.2 V, so the worst model error there, 7.71% of 0.3, corresponds to about 7 mV of gate bias.

Tool against the extracted line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the line with the body_bias cell, in the signoff run of CI on a clean clone of commit 5a3c8f7 on 2026-12-24, the ratio at the published 0.3 bias lies -2.02% (ff, 85 C) to +1.67% (ss, 85 C) from 0.3 and at the 0.6 bias -0.72% to +0.93% from 0.6 at all nine corners, the mirror row reads 0.0001 to 0.0003% with the last pixel drawn without its link, and peak_offset is 0. ``python -m donor_lattice.benches.profile table`` wrote ``doc/profile.csv`` and ``doc/profile_ratio.csv`` from that run (``../clean-main/build/signoff/retina_line/spec/profile/CORNER/command.log``). In the run on 4fcb4b1 the bench at tt and 85 C was killed by signoff (exit -9), as were tt and 85 C and ff and 27 C in the run on 29dd440, because reading a whole wake-up took 4.4 GB and the parallel runs ran out of memory. Only the wake-up's last microsecond is written now. The rest of this paragraph is the line with its former generator. The sizing tool solved the window on a model of a bare line with a fixed 50 mV body offset (``doc/sizing.rst``). On the extracted line the measured ratio at the tool's 0.3 bias is 0.281 (ff, 85 C) to 0.323 (ss, -40 C), -6.30% to +7.71%, and at the 0.6 bias 0.584 to 0.622, -2.76% to +3.68%. The error is positive at -40 C and negative at 85 C at every process. The window that the tool published before it carried the dark floor and the switches gave -4.04% to +8.65% at 0.3, so the new terms moved the hot corners' biases down by 1 to 2.5 mV and their errors by about 2 points. That is the sense of the body-bias generator's offset, 40 to 42 mV at -40 C and 58 to 60 mV at 85 C against the tool's 50 mV (the former generator's table, ``doc/line_generator.csv`` in the history of the repository, design review G3): a smaller offset gives a higher body, a lower threshold and a higher ratio. The largest error is a third of the 25% row, so the tool need not model the offset per corner for these rows. The tool's window is therefore trusted at the 0.3 and the 0.6 points within these errors. The decade shift is compared by the photo bench below, and the fixed pattern and the settling wait for their benches.

Mirror symmetry
~~~~~~~~~~~~~~~

At -40 and 27 C ``mirror_pct`` is 0.074 to 0.079%. At 85 C it is 0.93 to 0.96%, half the 2% row, and the difference sits at the right end of the line: at tt and 85 C column 15 reads 17.05 nA with pixel 12 lit against 16.09 nA at column 0 with pixel 3 lit, and 0.906 nA with pixel 3 lit against 0.458 nA at column 0 with pixel 12 lit. PS15 holds both ends of the last pixel's link as well as the drain of link 14, about three link junctions against one on PS0 and two on every other base, and Magic's extraction gives the last link half as much junction again (design review G2). The photo bench's dark case at tt and 85 C reads 0.236 nA at column 0, 0.351 nA in the middle columns and 1.202 nA at column 15, with node shunts of 1e15 Ohm against this bench's 1e13 Ohm, so the right end carries about 0.97 nA more dark emitter current than the left, which the lit profiles show magnified.

Hand check
~~~~~~~~~~

``python -m donor_lattice.benches.profile check --netlist build/extracted/retina_line.spice --corner tt`` runs the bench on the extracted line at tt and 27 C outside signoff, with a header made from the kit library and the same ``[spice]`` options, and then checks three figures a second way, because signoff takes the command's figures as printed and simulates none of them itself:

* ``mirror_pct`` is worked out again from the currents that ngspice printed itself in its log (two ``print`` tables, one for each lit pixel), not from the raw files. The check fails beyond 0.001 points. It gave 0.0780734 from the raw files and 0.0780723 from the printed tables, which hold six digits.
* ``peak_offset`` is taken again from the same printed tables and must be equal. It was 0 both ways.
* ``ratio_at_low_bias``, from which ``model_err_low_pct`` follows, is compared with a second simulation: the bench's circuit with pixel 7 lit and the gate at the published 0.3 bias, solved as three separate operating points, one for each of columns 6, 7 and 8, and read from ngspice's printed currents. The check fails beyond 0.1%. It gave 0.300174 from the sweep and 0.300175 from the operating points (29.960, 99.808 and 29.960 nA), 9.9e-6% apart. A centre column taken for a neighbour would give about 2.1, and a factor of 2 either way fails as well (``tests/test_profile.py``).

The figures above are from a ``make handcheck`` run on 2026-12-23 on the 423.99 um link. The logs kept as ``tests/cases/profile_tt_check.txt`` and ``tests/cases/profile_tt_ratio_op.txt`` come from an earlier check run on the 424.83 um link and serve the parser's tests. ``ratio_max``, ``ratio_min`` and the ratio at the 0.6 bias come from the same sweep by the same code as ``ratio_at_low_bias`` and are not checked a second way. CI runs the check with ``make handcheck``.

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
     - failed at all 9 corners, mirror_pct 37.98% to 44.80%: with the link open, pixel 3 lit drives only pixels 0 to 3
   * - the link length doubled in ``design/pixel.toml``, ``design/window.csv`` left as committed
     - ``tests/faults/link_l_doubled.patch``
     - spec:model_ratio_low
     - failed at 6 of the 9 corners, 9.06% to 41.82%, ratio 0.175 to 0.273 at the published 0.3 bias
   * - the photocurrent ports PI and PS of the line wired in reverse order, in the netlist generator and the layout alike
     - ``tests/faults/index_swap.patch``
     - spec:peak_offset
     - failed at all 9 corners with peak_offset 9: the light on port PI3 and PS3 reaches pixel 12, and that on port 12 reaches pixel 3

The link-length patch also cuts the link's fingers from 21 to 11 at the same total width, because 21 fingers of 2 um length do not fit the 39.5 um pitch and a layout drawn that way shorted the line's ports in extraction. The body-bias generator's upper device row now starts above the link band, wherever that band ends (``layout/body_bias.tcl``), so the patched layout extracts. The doubled link still passes model_ratio_low at three corners, ss at -40 and 27 C (9.06% and 18.85%) and tt at -40 C (20.71%), where the committed design's error is most positive (+1.86% to +7.71%), so part of the fall is offset.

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

Operating points of the line
----------------------------

The body_bias cell has false DC solutions (``doc/line.rst``, "Body-bias cell"), and on the extracted line ngspice's gmin stepping lands on them at single points of a sweep. The DC benches of the line (profile, photo and the hand checks) therefore run in three steps, with the code in ``donor_lattice/benches/__init__.py``:

#. A wake-up. The bench's own circuit, with the light of its first case, runs from power-down through a 60 us transient (PD falls at 5 us), and every node voltage at its end goes into a ``.nodeset`` of the bench's include.
#. The sweeps, as before, each writing VBI and the replica base beside the currents.
#. Every point at which VBI does not lie 0 to 0.5 V below the replica base is solved again as an operating point, after a wake-up at that point's own gate bias and column, and the sweep is written back. A point that stays false fails the bench. The photo bench prints the count as ``points_solved_again``.

Each column is a sweep of its own, because the return to the rail with a column change needed gmin stepping at every step.

Photo bench
-----------

The photo bench measures how far the single-pixel ratio moves when the stimulus falls from 20 nA to 2 nA at a fixed gate bias, and the dark current of the smoothing emitters. Its rows are decade_shift (at most 15% over the 0.3, 0.45 and 0.6 set-points) and the stretch row decade_shift_stretch (the 0.15 set-point).

Stimulus and search
~~~~~~~~~~~~~~~~~~~

``benches/photo.sp`` holds the circuit of the profile bench: the corner's supply, PD and ROW_B low, IREF at 20 nA, the readout at VE_SENSE through ammeters and the column selects on the swept node ``column``. VG comes from a table of 21 entries on the swept node ``point``, which the include ``photo_setup.inc`` fills. The set-points are searched on the extracted line in the run, so signoff runs the bench as a command, ``python -m donor_lattice.benches.photo run``.

#. Set-points. The deck reads columns 6 to 8 at 3.3 V and at four gate biases, first with pixel 7 at 20 nA, then at 2 nA, 30 solves, and takes the wide-object case at the 0.45 bias. The first run uses the tool's published biases for 0.15, 0.3, 0.45 and 0.6 (``design/window.csv``).
#. Search. If the ratio at 20 nA lies more than 0.5% from its target at any of the four biases, a cubic spline of the log ratio over every bias measured so far, 3.3 V among them, gives each target's next bias, along the spline's end slope where the target lies outside the measured biases, by at most 50 mV. Biases within 0.5 mV of a later one are dropped from the spline. The deck then runs again, five runs at most.

The bench fails when a target is still missed after five runs, when a next bias would lie more than 50 mV beyond the measured ones or above 3.3 V, and on every error, singular matrix, time step too small, no convergence or transient operating point in a log. The tool's biases lay within 2.8 mV of the bench's at every corner in the signoff run of 2026-12-24 on 29dd440. That run still searched a 25 mV grid from 50 mV above the tool's 0.6 bias, which took 8.5 minutes at tt and -40 C, most of it in gmin stepping between the set-points, where the runs at the set-points took 41 s.

The deck's node shunts are 1e15 Ohm. The profile bench's 1e13 Ohm put 0.3 pA on every node at a base's potential, about 15 pA on each base of the extracted line. At 85 C that raised the dark floor from 0.35 to 0.47 nA (tt), and at ss and -40 C it raised the shift at 0.3 from 11.7% to 15.8%. Without shunts the bench failed at tt and 85 C and at ss and -40 C. With 1e15 Ohm, the point at 2.95 V of an earlier search grid, 110 mV below the 0.15 bias at ss and 27 C, needed the transient operating point.

Figures
~~~~~~~

The ratio is the mean of the smoothing emitter currents of columns 6 and 8 over that of column 7. A shift is 100 (ratio at 2 nA / ratio at 20 nA - 1) at the same gate bias, so a bias found within the search tolerance moves it by far less than it moves the ratio. The command prints, as ``name = value``:

.. list-table::
   :header-rows: 1

   * - figure
     - content
   * - ``vg_r15_v`` to ``vg_r60_v``
     - the searched gate biases in V
   * - ``ratio_r15`` to ``ratio_r60``, ``ratio_dim_r15`` to ``ratio_dim_r60``
     - the ratio at each bias at 20 nA and at 2 nA
   * - ``shift_r15_signed_pct`` to ``shift_r60_signed_pct``
     - the signed shift at each set-point
   * - ``shift_pct``, ``shift_signed_pct``, ``shift_target``
     - the largest magnitude over 0.3, 0.45 and 0.6, judged by decade_shift, with its signed value and its set-point
   * - ``shift_r15_pct``
     - the magnitude at 0.15, judged by decade_shift_stretch
   * - ``vbi_object_mv``, ``vbi_object_signed_mv``
     - the wide-object figure below, judged by vbi_object
   * - ``tool_shift_r15_pct`` to ``tool_shift_r60_pct``
     - the tool's shift from ``design/window.csv``, printed beside the bench's
   * - ``search_runs``
     - the runs of the deck that the search needed
   * - ``points_solved_again``
     - the sweep points that landed on a false operating point of the body_bias cell and were solved again (design review N1)

Results
~~~~~~~

The run of ``signoff run signoff/retina_line.toml`` on 2026-12-23 that made the profile tables above gave these figures, on the line with its former generator. Every corner found its four biases in one run of the deck. The shifts are signed.

.. csv-table:: Photo figures by corner on the line with its former generator, as ``doc/photo.csv`` held them then (gate biases in V, shifts in %, floors in nA)
   :header: "corner", "vg_r15_v", "vg_r30_v", "vg_r45_v", "vg_r60_v", "shift_r15_pct", "shift_r30_pct", "shift_r45_pct", "shift_r60_pct", "dark_floor_na", "tool_dark_floor_na"

   tt_cold, 3.0979, 3.1416, 3.1777, 3.2146, +20.63, +15.28, +10.48, +6.74, 0.000315, 3.71e-05
   tt, 3.0352, 3.0908, 3.1371, 3.1846, +15.39, +12.20, +8.46, +5.42, 0.000449, 0.000108
   tt_hot, 2.9808, 3.0472, 3.1020, 3.1581, +37.59, +26.78, +19.98, +14.84, 0.351, 0.326
   ss_cold, 3.1275, 3.1710, 3.2073, 3.2446, +15.40, +11.67, +8.15, +5.29, 0.000322, 3.64e-05
   ss, 3.0635, 3.1190, 3.1655, 3.2135, +9.04, +7.89, +5.67, +3.66, 0.000412, 8.48e-05
   ss_hot, 3.0079, 3.0741, 3.1292, 3.1860, +29.59, +21.66, +16.75, +12.91, 0.328, 0.335
   ff_cold, 3.0689, 3.1128, 3.1488, 3.1853, +25.79, +18.83, +12.81, +8.23, 0.000321, 3.72e-05
   ff, 3.0074, 3.0633, 3.1094, 3.1564, +21.48, +16.34, +11.18, +7.18, 0.000525, 0.000173
   ff_hot, 2.9542, 3.0210, 3.0755, 3.1311, +45.30, +31.66, +23.09, +16.74, 0.382, 0.322

The decade row is missed at six corners. The largest shift is 31.66% at ff and 85 C, and the least largest 7.89% at ss and 27 C, so the spread is 23.8 points. Every shift is positive and largest at the 0.3 point, which is the sense the sizing notes give: the link's m of 0.67 to 0.70 outweighs the beta droop, and at 85 C the dark floor adds to it. The stretch row at 0.15 gives 9.04% to 45.30%. The searched biases lie from 5.5 mV below (ss, -40 C) to 7.8 mV above (ff, 85 C) the tool's published ones (``design/window.csv``), and above them at every 85 C corner.

The dark floor is 0.33 to 0.38 nA at 85 C. At -40 and 27 C it is 0.3 to 0.5 pA, set by the 1e15 Ohm shunts on the nodes of each base rather than by the devices, and too small to move a ratio. At tt and 85 C column 15 carries 3.4 times the floor of the middle columns and column 0 two thirds of it (design review P1).

On the line with the body_bias cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table above is from the line with its former generator. The signoff run of 2026-12-24 on commit 29dd440 ran the bench on the line with the cell at all nine corners and judged its figures. The shifts are signed.

.. list-table:: Decade shift in % on the line with the body_bias cell, from the signoff run of 2026-12-24 on 29dd440
   :header-rows: 1

   * - corner
     - 0.15
     - 0.3
     - 0.45
     - 0.6
     - vbi_object, mV
     - points solved again
   * - tt, -40 C
     - -6.84
     - -3.30
     - -1.97
     - -1.48
     - 0.20
     - 9
   * - tt, 27 C
     - -12.47
     - -6.80
     - -4.29
     - -3.01
     - 0.11
     - 2
   * - tt, 85 C
     - +7.68
     - +6.44
     - +6.35
     - +5.91
     - 0.05
     - 0
   * - ss, -40 C
     - -12.43
     - -7.48
     - -4.83
     - -3.30
     - 0.29
     - 5
   * - ss, 27 C
     - -18.98
     - -11.64
     - -7.61
     - -5.15
     - 0.14
     - 1
   * - ss, 85 C
     - -0.58
     - +0.71
     - +2.54
     - +3.53
     - 0.05
     - 0
   * - ff, -40 C
     - -1.31
     - +0.78
     - +0.83
     - +0.35
     - 0.15
     - 9
   * - ff, 27 C
     - -6.20
     - -2.20
     - -1.12
     - -0.92
     - 0.10
     - 0
   * - ff, 85 C
     - +15.49
     - +11.87
     - +9.98
     - +8.20
     - 0.05
     - 0

At 0.3 to 0.6 the shift lies between -11.64% (ss, 27 C) and +11.87% (ff, 85 C), inside the 15% row at every corner with 3.1 points to spare, against -11.52% and +11.70% for the law forced with an ideal source at alpha 0.54. The stretch row at 0.15 is missed at ss and 27 C (-18.98%) and at ff and 85 C (+15.49%). The wide object moves VBI by 0.05 to 0.29 mV, against the 3 mV of the vbi_object row. The 0.6 point at ss and -40 C lies at 3.2516 V.

Tool against the bench
~~~~~~~~~~~~~~~~~~~~~~

``python -m donor_lattice.benches.photo compare`` wrote ``doc/photo.csv`` and ``doc/decade_compare.csv`` from the printed reports of the signoff run of 2026-12-24 on 29dd440 (``build/signoff/retina_line/spec/photo/CORNER/command.log``). ``doc/decade_compare.csv`` holds the bench's shift and the tool's at every corner and set-point. At 0.3, 0.45 and 0.6 they agree within 3 points everywhere, the largest difference being -2.67 points at ff and 85 C, 0.3, where the tool gives +9.2% against the bench's +11.87%. At 0.15 they agree within 3 points except at ff and 85 C, where the tool gives +12.1% against +15.49%, 3.39 points short. The tool's dark floor is no longer compared, because the photo bench has no dark line at every corner (design review N2). On the line with its former generator the dark floors at 85 C were 0.322 to 0.335 nA in the tool against 0.328 to 0.382 nA on the line.

Hand check
~~~~~~~~~~

``python -m donor_lattice.benches.photo check --netlist build/extracted/retina_line.spice --corner tt`` runs the bench at tt and 27 C outside signoff, with the header of the profile check, and takes the shift at 0.3 from a second simulation: the bench's circuit with the gate at the searched 0.3 bias, solved as six separate operating points, columns 6, 7 and 8 at 20 nA and then at 2 nA, and read from ngspice's printed currents. The check fails beyond 0.1 points. On the line with the body_bias cell it gave -6.81303% from the sweeps and -6.81623% from the operating points, in 4 min 48 s with the search that starts at the tool's biases, and at tt and -40 C -3.2936% and -3.29774% in 4 min 23 s. The figure lines of an earlier check at tt on 29dd440, with the grid search, are kept as ``tests/cases/photo_tt_report.txt``.

The searched biases and the shifts at 0.15, 0.45 and 0.6 come from the same sweeps by the same code and are not checked a second way. ``tests/cases/photo_tt_hot_dark.txt``, ``tests/cases/photo_tt_hot_shift_op.txt`` and ``tests/cases/photo_tt_hot_report.txt`` are parts of the logs of a check run on the line with its former generator and the 424.83 um link, kept for the parser's tests. The tool's dark floor is compared with a base of kit devices in ngspice by ``tests/test_leakage.py`` (within 5% of the emitter current and 2 mV of the base at tt and 85 C).

Wide object
~~~~~~~~~~~

At the 0.45 set-point with pixel 7 at 20 nA, the deck takes VBI and the replica base as an operating point, then lights pixels 5, 6, 8 and 9 at 20 nA as well and takes them again. ``vbi_object_mv`` is the magnitude of the change of VBI, judged by the project's row vbi_object (at most 3 mV), with the signed value beside it (design review B3).

Dark line
~~~~~~~~~

``python -m donor_lattice.benches.photo dark --netlist build/extracted/retina_line.spice --corner tt_hot`` runs the line dark with VG at 0 V and reads the smoothing emitter current of every column, outside signoff. It prints ``dark_floor_na`` (column 7), ``dark_floor_max_na`` with its column, ``dark_end_ratio`` (column 15 over column 7) and the current of every column, and takes column 7 again from the table that ngspice printed, failing beyond 0.001 nA. With every base dark in DC the body_bias cell's minimum sits within 0.1 V of the supply and out of its range, and at most corners ngspice found no operating point of the cell (design review N2), so the dark line is no longer a case of the signoff bench. With every base dark the cell's sixteen inputs also tie, so the dark line puts 10 pA on the isolated base of pixel 7 alone, which keeps one input lowest. With VG at 0 V the links are off, and that current reaches no smoothing base.

Run time
~~~~~~~~

The bench takes 9 to 11 search points at three columns and 30 solves at the four biases, with the two wide-object operating points, about 60 DC solves a corner in two runs of ngspice, and one wake-up of 60 us. In the signoff run of 2026-12-24 on 29dd440 (8 cores) it took 46 to 192 s a corner at 27 and 85 C and 622 to 980 s at -40 C, where 5 to 9 sweep points fell on false operating points of the body_bias cell and each was solved again from a wake-up of its own (design review N1). The nine corners took 3137 s in all. In the run on 4fcb4b1, with the dark line in it and the search from 3.3 V, tt alone took 1325 s.


Flash bench
-----------

``benches/flash.sp`` runs on the extracted line at each corner as a command, ``python -m donor_lattice.benches.flash run``, which writes the corner's published 0.3 and 0.6 gate biases from ``design/window.csv`` into the include and runs the deck once at each. Column 7 is read at VE_SENSE, IREF sinks 20 nA, and every pixel is dark. A dark base reaches its level only through picoamperes, in milliseconds at 27 C, so the operating point is taken in power-down with the sixteen isolated bases held at the dark level of the corner (an operating point of a pixel's fifteen phototransistors with no photocurrent). PD falls at 5 us, and at 60 us pixel 7 steps from dark to 20 nA on both bases in 10 ns. The run ends at 120 us. The deck's node shunts are 1e13 Ohm, as in the bodybias bench, because with 1e15 Ohm the powered-down operating point at tt and -40 C needed the transient fallback.

.. list-table::
   :header-rows: 1

   * - figure
     - content
   * - ``flash_vbi_us``
     - time after the flash until VBI stays within 4 mV of its final value, the slower of the two biases, judged by the project's row line_flash_vbi (at most 10 us)
   * - ``vbi_r30_us``, ``vbi_r60_us``
     - the same at each bias
   * - ``vbi_dark_r30_v``, ``vbi_r30_v``
     - VBI before the flash and its final value, the mean of the last 10 us, which must be flat within 1 mV
   * - ``vbi_transfer_r30_v``
     - the cell's transfer from ``doc/body_bias.csv`` at the final replica base and PI7; the final VBI must lie within 3 mV of it
   * - ``diff_r30_us``, ``diff_r30_settled``
     - time after the flash until the difference output of column 7 stays within 1% of its final value; where it still moves at the end, the 60 us of the run stand as a lower bound and ``diff_r30_settled`` is 0. It gates nothing (design review B4)
   * - ``diff_hand_r30_us``
     - the hand estimate of the difference output's settling: pixel 6's base falls by the bench's ``ps6_fall_r30_mv`` on the sizing model's base capacitance, drained through the link at its final base current, the model's emitter current over beta + 1
   * - ``pi7_fall_r30_mv``, ``ps6_fall_r30_mv``
     - the fall of PI7 and of PS6 from the flash to the end of the run

The same figures are printed for the 0.6 bias with ``r60``.

In the signoff run of 2026-12-24 on commit 4fcb4b1 VBI settled to 4 mV in 33.2 to 42.4 us after the flash at tt, ff and ss at 85 C, at ff at -40 and 27 C and at tt at -40 C, the 0.6 bias being the slower everywhere by about 1 us, and had not settled within the 60 us after the flash at tt and ss at 27 C and ss at -40 C, where that run's code failed the bench (it now reports the 60 us as a lower bound). The difference output did not settle within the run at any corner. Its hand estimate at 0.3 is 15.1 to 18.7 us, which counts only pixel 6's own fall of 27 to 64 mV within the run, so it is a lower bound too. The row line_flash_vbi stands on ``signoff/pending``.
