body_bias cell
==============

The body_bias cell drives the body line VBI of the line's links. It follows the replica base VR less an offset, as the line's former generator did, and it lowers VBI further as the brightest pixel of the line dims:

   VBI = VR - Voff - alpha max(0, VL - VR + Vk)

VL is the lowest of the sixteen isolated bases PI[15:0], so it stands for the brightest pixel, and an isolated base depends on its own photocurrent alone. alpha is 0.54 and Vk about 45 mV at 27 C. The cell is signed off on its own, with DRC, LVS and extraction by ``signoff run signoff/retina_line.toml`` and the bench ``benches/body_bias.sp`` on the extracted cell. The line keeps its present generator until the cell is placed in it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD33
     - supply
     - 3.3 V supply
   * - VSS
     - supply
     - ground and substrate
   * - ROW_GATE
     - input
     - the line's internal row gate, high in power-down
   * - IREF
     - input
     - the replica base, a lit pixel base at 20 nA
   * - PI0 to PI15
     - input
     - the isolated bases of the sixteen pixels, gate connections only
   * - VBI
     - output
     - the body line of the links
   * - DISCHARGE
     - output
     - the bases' discharge switches, high once VBI has been pulled down

Circuit
-------

Every transistor is a 5 V device of the kit (nfet_g5v0d10v5 and pfet_g5v0d10v5), every resistor a unit of xhigh_po 0.35/8.4 um (about 62 kOhm), and every capacitor an nfet gate or an MiM plate. The sizes are in ``design/body_bias.toml`` and the wiring in ``donor_lattice/body_bias.py``.

Reference and sequencing
~~~~~~~~~~~~~~~~~~~~~~~~

ENABLE is ROW_GATE inverted. A constant-gm reference of twelve resistor units sets a unit current of about 60 nA at 27 C (n Vt ln 4 over 744 kOhm), which grows with absolute temperature. A start-up branch pulls the mirror gate down for a few microseconds after ROW_GATE falls, until the reference's nfet gate NB has risen. The pulse is timed by LATE, which charges from VDD33 through two 0.42/20 um pfets gated by ROW_GATE, so it comes only on a falling edge of ROW_GATE. ROW_GATE (PD or ROW_B on the line) must be high while VDD33 rises and fall only once the supply has settled, because a supply that rises slowly with ROW_GATE low lets LATE follow VDD33. The reference then stays without current, and VBI stays wrong, until ROW_GATE next falls. Every tail and current source of the cell is a copy of the unit current, so the whole cell is off while ROW_GATE is high. DISCHARGE is ROW_GATE and not SLOW, where SLOW falls slowly through a 0.42/20 um nfet into two 10/10 um gate capacitors, as in the line's former generator.

Minimum of the isolated bases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each input has an amplifier of its own: an nfet pair of 10/20 um, with PI[k] on one side and the common node MIN on the other, a tail of two unit currents, a pfet mirror whose every device is two 5/20 um in parallel, stacked two high, and an output O[k] with two 10/10 um nfet capacitors. O[k] drives a pfet follower (four 10/1 um) whose source is MIN. MIN is pulled up by twenty 5/1 um pfets, about 1.3 uA at 27 C, and the followers' drains share a limit of about 2.5 uA to VSS. The amplifier of the lowest input turns its follower on and holds MIN at its input, while every higher input turns its own follower off, so MIN is the lowest input within the amplifiers' offsets, whether one input or all sixteen sit at the lowest level. A common source node of sixteen followers would read n Vt ln 16 below the lowest with sixteen equal inputs, which this avoids.

A floor holds MIN at or above VR - Vk. Its nfet pair compares IREF (two 10/5 um) with MIN (five 10/5 um) on a tail of eight unit currents, and its output turns on a 4/1 um pfet that pulls MIN up. The 5 to 2 width ratio sets Vk, 44.7 mV at tt and 27 C in the bench, and it scales with absolute temperature. A 1 pF MiM capacitor from the floor's output to MIN compensates the loop. In power-down MIN is held at VDD33, and every amplifier output and the floor's output are held high, so each loop starts from a known state.

Subtractor and follower
~~~~~~~~~~~~~~~~~~~~~~~

A resistor string runs from VBI through 14 units to the tap TAP and through 25 more units to MIN_TAP, which a pfet switch joins to MIN while ROW_GATE is low. An OTA holds TAP at VR - c. Its nfet pair has twenty 20/5 um devices on TAP against eight on IREF, on a tail of seven 8/4 um devices (56 unit currents), and its 20/20 um pfet mirror drives VBI. The 20 to 8 ratio sets c, about 46 mV at 27 C. With TAP held, the string gives

   VBI = VR - c - (14/25) (MIN - VR + c)

so alpha is set by the ratio of two strings of matched units, and Voff = (1 + 14/25) c - alpha Vk. The ratio is 0.56. The bench reads 0.540 at tt, and the ratio was chosen for that figure. Because MIN is at least VR - Vk, the term is zero below the knee. A 2 pF feed-forward capacitor across the 14 units (two 30/17 um MiM plates) keeps the follower's loop stable into the body line.

The replica follower of the line's former generator stays as it was around this output: the boost (a 4/0.5 um nfet with its gate on IREF and its source on VBI, fed from VDD33 while ROW_GATE is low), the clamp, which pulls VBI down once it comes within about 25 mV of the replica base, and two 10/0.5 um nfets that pull VBI to VSS while ROW_GATE is high.

Input devices
~~~~~~~~~~~~~

The offset budget of design review B1 leaves 3 mV (3 sigma) at VBI for the whole cell. Each amplifier's pair is two nfet_g5v0d10v5 of 10/20 um, 200 um2 each. With the kit's threshold mismatch of about 11.6 mV um (B2) that is 0.82 mV sigma a device and 1.16 mV for the pair, which reaches VBI multiplied by alpha. The capacitance on an isolated base is measured from the charge that the low input's source delivers over the step from 50 to 100 mV above the replica base. It is 125 to 131 fF over the corners (``input_ff`` in the results), which is the input device's gate capacitance with its source following the input, well below the full gate capacitance of 200 um2 of oxide. The mirrors carry a large share of the offset too, so each of their devices is two 5/20 um pfets (see Mismatch below).

Layout
------

``layout/body_bias.tcl`` draws the cell from the placement that ``python -m donor_lattice.body_bias plan`` writes: eight rows of two input cells, a row for the follower and the clamp, a row for the reference, the sequencing, the floor and the small devices, and a row of resistor strings, with every net routed in metal4 channels between the rows. The cell measures 835.2 by 412.3 um and holds 504 transistors, 51 resistor units and three MiM plates.

Every port is reached from the top edge of the cell. Right of the rows, each port has a metal3 column that is joined by via3 to every metal4 track of its net and runs up past the top channel to the top edge, where the port's pin is drawn on metal3. The columns of the internal nets that span several channels stand to the left of the port columns. The MiM plates lie below the rows at the right, under the input columns, which end at their lowest tracks. VBI, VDD33 and VSS have 1 um columns, because VBI sinks up to 2 mA for a few hundred ns at power-down entry, and a wide column meets each of its tracks through a via3 two cuts wide. The other columns are 0.4 um wide on a 1 um pitch.

``layout/body_bias.tcl`` also writes ``build/layout/body_bias_frame.tcl`` for the line, with the centre and width of every pin (``bias_pin``) and the outline of the cell (``bias_bbox``) in um of the cell's own coordinates. From ``make layout`` on commit e7eeb46, the outline runs from -0.055 to 835.190 um in x and from -412.280 to 0 um in y, and every pin lies on y = 0 at these places:

.. list-table::
   :header-rows: 1

   * - port
     - x (um)
     - width (um)
   * - IREF
     - 795.78
     - 0.4
   * - ROW_GATE
     - 796.78
     - 0.4
   * - DISCHARGE
     - 797.78
     - 0.4
   * - VBI
     - 799.03
     - 1.0
   * - VDD33
     - 800.53
     - 1.0
   * - VSS
     - 802.03
     - 1.0
   * - PI0 to PI15
     - 803.28 to 818.28, 1 um apart in index order
     - 0.4

Each input's track runs from its amplifier to the right edge, which puts 450 to 790 um of metal4 beside other tracks on every input. In the extraction of ``signoff run signoff/retina_line.toml --only drc,lvs,pex`` on commit e7eeb46, the wiring capacitance of PI0 to PI15 rose from about 12 fF to between 83 and 197 fF. An input couples by up to 40 fF to a neighbouring input, each odd input by 38 fF to ENABLE and each even input by 65 fF to MIN. The tt bench on that cell (``signoff sim signoff/retina_line.toml body_bias --corner tt --out build/pins_tt``) read input_ff as 212 fF and excess_mv as 47.7 mV, against 127 fF and 23.0 mV before the columns were added, and moved every other figure by 2% or less. The results below are from the cell before the columns were added.

Bench
-----

``benches/body_bias.sp`` runs on the extracted cell (capacitance only) at each of the nine corners. Ideal sources drive the sixteen isolated-base inputs, the replica input and ROW_GATE. VBI is loaded with 26.57 pF. 22.17 pF of it is the body line of the extracted line at tt with VG = 0, measured as the current into VBI at 1 kHz with the generator's transistors taken out (``python -m donor_lattice.benches.body_bias load``), and the other 4.4 pF stand in for the p-well junctions, as in ``benches/bodybias.sp``. With VG at the supply the same line shows 12.39 pF, so the load is the heavier case. A hand estimate of the links' gate and overlap capacitance, 17 links of 424 by 1 um at about 3 fF/um2, gives 21.5 pF.

The replica base of each corner is the one that the line's replica pixel takes at 20 nA, from ``doc/line_replica.csv`` (2.58 V at ss and -40 C to 2.86 V at ff and 85 C), which ``python -m donor_lattice.benches.bodybias replica`` writes from the extracted line with the cell. It agrees with the former generator's table to 0.1 mV. The dark level is the isolated base of fifteen W3p40L3p40 phototransistors with no photocurrent, from an operating point at the corner (2.99 V at -40 C, 3.21 V at 27 C, 3.11 V at 85 C). ``python -m donor_lattice.benches.body_bias run`` writes these into the deck's include, with a staircase of the following steps, and reads the raw file.

.. list-table::
   :header-rows: 1

   * - step
     - length
     - inputs
   * - off, wake
     - 1 us, 80 us
     - ROW_GATE high, then low at 1 us, with the low input (PI7) 100 mV below VR and the others dark
   * - spot
     - 25 to 60 us each
     - PI7 at VR -100, -75, 0, 25, 50 and 100 mV, then up in 100 mV steps to the dark level, the others dark
   * - tied
     - 25 to 40 us each
     - all sixteen inputs at VR, +25, +50, +100 mV and up to the dark level
   * - low
     - 25 to 60 us each
     - the replica input at 2.2 V, PI7 from 100 mV below to 400 mV above it
   * - dark, flash
     - 40 us each
     - PI7 at the dark level, then a 10 ns fall to VR
   * - entry
     - 20 us
     - ROW_GATE high

A step is read over its last 5 us, and the bench fails when VBI or MIN moves more than 1.5 mV there. The steps near the knee are long because the floor's hand-over settles slowly. The figures are these.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - row
   * - alpha_meas
     - least-squares slope of -VBI against PI7 over the spot steps from 50 mV above VR to the dark level
     - bias_alpha, 0.5238 to 0.5562
   * - alpha_range_pct
     - largest departure of a local slope (neighbouring steps from VR up, spot and low staircases) from 0.54
     - bias_alpha_range, within 3%
   * - offset_mv
     - VR less VBI with PI7 100 mV below VR
     - bias_offset, 35 to 55 mV
   * - knee_error_mv
     - knee, where the flat level below it meets the line fitted at +25, +50 and +100 mV, less 45 mV scaled with absolute temperature from 27 C
     - bias_knee, within 10 mV
   * - tie_error_mv
     - MIN with all sixteen inputs tied less MIN with PI7 alone, largest over the common steps
     - bias_tie, within 2 mV
   * - supply_ua
     - supply current with PI7 at VR
     - bias_supply, at most 20 uA
   * - leakage_na
     - supply current in power-down, at the operating point
     - bias_leakage, at most 10 nA
   * - flash_vbi_us
     - time from the flash until VBI stays within 4 mV of its final value
     - bias_flash, at most 10 us
   * - wake_us
     - time from the fall of ROW_GATE until VBI stays within 4 mV of its final value
     - bias_wake, at most 10 us
   * - excess_mv
     - largest rise of VBI over VR in the wake, dark and flash steps
     - bias_excess, at most 0
   * - pulldown_ma
     - current out of the load as VBI passes 0.3 V at power-down entry
     - bias_pulldown, at least 0.2 mA
   * - discharge_lead_ns
     - time from VBI passing 0.3 V to DISCHARGE passing 0.5 V at power-down entry
     - bias_discharge, at least 0

The bench also prints alpha_low (the slope with VR at 2.2 V), offset_vr_mv (VR less VBI with PI7 at VR), knee_mv, input_ff, flash_rise_mv and vbi_low_ns (time from the rise of ROW_GATE to VBI below 0.3 V). The deck puts 1e15 Ohm from every node to ground, because the operating point of the powered-down cell, whose stacked off devices leave nodes on femtoamperes, hits a singular matrix without it. About 1000 nets at up to 3.3 V put at most about 3 pA into leakage_na.

Results
-------

The figures below are from ``signoff run signoff/retina_line.toml`` on 2026-12-24 on commit c89ef9a, the run that wrote ``doc/body_bias.csv`` with ``python -m donor_lattice.benches.body_bias table`` (copied here from that file). The extracted cell was the capacitance-only extraction of that run.

.. list-table::
   :header-rows: 1

   * - corner
     - alpha
     - range %
     - offset mV
     - knee err. mV
     - tie mV
     - supply uA
     - leakage nA
     - input fF
     - flash us
     - wake us
     - excess mV
     - pull-down mA
     - discharge ns
   * - tt_cold
     - 0.5407
     - -0.77
     - 36.18
     - 0.93
     - -0.084
     - 9.35
     - 0.006
     - 130
     - 8.22
     - 25.64
     - 104.0
     - 1.81
     - 190
   * - tt
     - 0.5402
     - -0.42
     - 46.47
     - -0.34
     - -0.060
     - 11.92
     - 0.016
     - 127
     - 8.32
     - 23.45
     - 23.0
     - 1.51
     - 252
   * - tt_hot
     - 0.5385
     - -0.53
     - 56.87
     - -1.76
     - -0.055
     - 14.18
     - 0.678
     - 126
     - 7.53
     - 20.85
     - -1.7
     - 1.30
     - 321
   * - ss_cold
     - 0.5428
     - -1.16
     - 36.27
     - 1.39
     - -0.140
     - 8.81
     - 0.006
     - 131
     - 10.83
     - 29.19
     - 140.7
     - 1.74
     - 229
   * - ss
     - 0.5420
     - 0.42
     - 46.62
     - -0.08
     - -0.069
     - 11.02
     - 0.010
     - 127
     - 11.13
     - 27.51
     - 66.2
     - 1.51
     - 308
   * - ss_hot
     - 0.5402
     - 0.23
     - 57.11
     - -1.54
     - -0.062
     - 12.97
     - 0.528
     - 126
     - 9.76
     - 22.54
     - 71.4
     - 1.30
     - 362
   * - ff_cold
     - 0.5382
     - -0.88
     - 36.08
     - 0.61
     - -0.073
     - 10.28
     - 0.006
     - 130
     - 10.83
     - 23.51
     - 40.2
     - 1.81
     - 178
   * - ff
     - 0.5382
     - -0.67
     - 46.34
     - -0.52
     - -0.052
     - 13.33
     - 0.034
     - 127
     - 10.58
     - 20.76
     - 13.0
     - 1.55
     - 218
   * - ff_hot
     - 0.5365
     - -1.01
     - 56.86
     - -1.91
     - -0.051
     - 16.02
     - 1.048
     - 125
     - 5.71
     - 18.66
     - -15.2
     - 1.30
     - 285

alpha, the tie, the knee, the supply current, the leakage and the power-down entry meet their rows at every corner. alpha lies between 0.5365 (ff, 85 C) and 0.5428 (ss, -40 C), and no local slope departs from 0.54 by more than 1.2% over the input range, with the replica base at the corner's lit level or at 2.2 V. The tie error stays within 0.14 mV, so the minimum does not depend on how many inputs share the lowest level. The knee follows absolute temperature within 2 mV. The leakage in power-down is at most 1.05 nA (ff, 85 C), which the power-down row's 76 nA of headroom takes. VBI falls below 0.3 V within 77 ns of ROW_GATE rising, 1.30 to 1.81 mA flow out of the body line at 0.3 V, and DISCHARGE follows VBI by 178 to 362 ns.

These rows are not met, and each stands on ``signoff/pending`` with its figure:

* bias_offset. The offset is 36.1 mV at -40 C, 46.3 to 46.6 mV at 27 C and 56.9 to 57.1 mV at 85 C. c and Vk both come from width ratios in weak to moderate inversion, so the offset grows slightly faster than absolute temperature, and a purely proportional offset of 45 mV at 27 C would span 35.0 to 53.7 mV. The 20 mV window of the row leaves no room for the extra growth, and moving c down by 2 mV takes the -40 C corners below 35 mV. The line's next issue sets Voff against the 0.6 point at ss and -40 C, which lowers it.
* bias_flash. VBI settles to 4 mV in 5.7 to 9.8 us at five corners and in 10.6 to 11.1 us at ss and ff, at -40 C and at 27 C. The settling follows the minimum, which rings once as the lowest input's amplifier takes over MIN from the others.
* bias_wake. VBI settles in 18.7 to 29.2 us against 10 us at every corner.
* bias_excess. VBI rises above the replica base at seven corners during wake-up, by up to 140.7 mV (ss, -40 C), all of it in the wake step. It stays at least 50 mV below the replica base in the flash, and in the dark step it passes it by at most 1.7 mV (ss, 85 C), just after the replica source has stepped back up from 2.2 V.

Wake-up
~~~~~~~

At wake-up MIN starts at VDD33, and every amplifier output and the floor's output start at VDD33. The output of the lowest input's amplifier must fall by about 2 V before its follower conducts, at its tail current into its two gate capacitors, about 0.2 V/us at -40 C. MIN therefore falls slowly and passes below the floor. The floor's output slews from VDD33 only once MIN is below VR - Vk, and it needs about 1.2 V before its pfet conducts, so MIN undershoots by up to 200 mV, is then pulled to within 0.2 V of VDD33 by the floor and falls once more before both loops settle. VBI follows MIN through the string, and that undershoot is the excess. The follower itself needs about 8 us to lift VBI the 1 V from the boost's level at its 3.5 uA tail into 26.6 pF.

Each attempt below was run on the schematic netlist at the corners named, with the figures of the bench.

.. list-table::
   :header-rows: 1

   * - change
     - result
     - kept
   * - the floor's tail from two to eight unit currents
     - wake 38.8 to 19.2 us, excess +102 to +36 mV at tt (extracted against schematic)
     - yes
   * - each amplifier's output capacitance doubled
     - MIN stops ringing at ss and -40 C (it rang at about 3 us with one capacitor, and the bench could not read the steps there), excess -5.5 mV at tt
     - yes
   * - each amplifier's output capacitance tripled
     - wake 21.3 us at tt, flash 11.6 us at ss and -40 C
     - no
   * - the follower's tail from 7 to 11 devices
     - excess +113 mV at ss, offset 66.8 mV at tt and 85 C, supply 20.3 uA at ff and 85 C
     - no
   * - the divider's switch closed by a delayed copy of ENABLE
     - excess -0.6 mV at tt, +13 mV at ss and -40 C, +7 mV at ss (against -5.5, +25 and -10 mV), wake unchanged, because the delayed copy rises within 2 us
     - no
   * - MIN held at VSS in power-down instead of VDD33, with and without that switch
     - excess +90 to +138 mV
     - no
   * - each amplifier's tail doubled
     - wake 16.1 to 22.5 us, excess up to +94 mV, supply 19.9 uA at ff and 85 C
     - no

The next step for wake-up is to hold the amplifier outputs and the floor's output in power-down near their working levels, from a bias that exists while ROW_GATE is high, so that neither loop has to slew by a volt before it acts.

Mismatch
~~~~~~~~

The 30 mismatch samples run at tt with fixed seeds (signoff's samples at the typical corner), each with a short staircase of the lowest input at VR, VR + 100 mV and VR + 200 mV. The figures of the same run:

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - 3 sigma
     - upper 90% bound of 3 sigma
     - budget (B1)
   * - offset at VBI (offset_vr_mv)
     - 70.86 mV
     - 1.055 mV
     - 3.16 mV
     - 3.83 mV
     - 3 mV
   * - alpha (alpha_pct)
     - -0.13%
     - 1.375%
     - 4.12%
     - 5.00%
     - 3%

The bound is 3 sigma times the square root of 29 over the 10% quantile of chi-square with 29 degrees of freedom (19.768). CI prints both lines after its signoff run, with ``python -m donor_lattice.benches.body_bias table --csv build/body_bias.csv``, which also writes the transfer table of that run beside the committed one. Both miss the budget, and the rows bias_offset_sigma and bias_alpha_sigma (sigma at most 1 mV and 1%) stand on ``signoff/pending``. The amplifiers' mirrors were doubled for the offset, which brought its sigma from 1.095 to 1.055 mV on the extracted cell (1.32 to 1.00 mV on the schematic). On the schematic, with the string's resistors made ideal, the sigma of alpha fell from 1.22% to 0.80%, so the resistor units and the follower's finite gain, which the string loads, share it about equally. Doubling the units of both strings met both budgets on the schematic (0.65% and 0.89 mV, with 27 and 49 units for alpha 0.540), but the flash then took up to 12.7 us and the wake-up up to 47 us, with or without a balancing capacitor across the upper string, so it was not kept. Doubling both the input devices' width and the mirrors brought the offset's sigma to 0.84 mV (26 of 30 samples read), but with the wider input devices MIN rings at tt, and a longer input device (30 or 40 um) is outside the kit's model bins.

Second simulation
~~~~~~~~~~~~~~~~~

``python -m donor_lattice.benches.body_bias check --netlist build/extracted/body_bias.spice --corner tt`` (run by ``make handcheck``) runs the bench on the extracted cell and then takes separate operating points with each input on its own source and the same node shunts: the offset with PI7 100 mV below VR, alpha from PI7 at VR + 100 and VR + 200 mV, the tie from all sixteen inputs at VR + 100 mV against PI7 alone, the supply current with PI7 at VR, and the pull-down current with VBI held at 0.3 V and ROW_GATE at the level that it had on the bench as VBI passed 0.3 V (2.37 V, because the row gate's 100 ns ramp is not over by then). Each active point starts from every node at the end of a 60 us wake-up of its own deck, because on the cell with its pin columns plain operating points landed on false solutions (alpha -15.49 at tt, design review N1). On 2026-12-24, with the cell of commit c89ef9a, it gave the figures below. With the pin columns and the wake-up start (the check run of 2026-12-24 on the commit that added that start, 2 min 10 s) it gave the same offset, alpha 0.540376 against 0.540323, tie -0.045 against -0.453 mV, supply 11.9155 uA both ways and pull-down 1.539 against 1.792 mA.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - operating points
     - tolerance
   * - offset
     - 46.472 mV
     - 46.472 mV
     - 2 mV
   * - alpha
     - 0.54037
     - 0.54032
     - 0.01
   * - tie
     - -0.045 mV
     - -0.453 mV
     - 0.5 mV
   * - supply current
     - 11.916 uA
     - 11.916 uA
     - 10%
   * - pull-down at 0.3 V
     - 1.508 mA
     - 1.794 mA
     - 25%

The offset and alpha agree to the fourth digit. The tie differs by 0.41 mV, because sixteen equal amplifiers share MIN according to their history in the transient, while the operating point shares it evenly. The tolerance of 0.5 mV is a quarter of the tie row, so it catches a tie of the wrong sign or twice the row, but not a factor of 2 on a figure this small. The bench's pull-down is 16% below the operating point's, a difference that was not taken apart. The wake-up, flash, excess, knee, leakage and input capacitance figures are not simulated a second way. The knee is consistent with the offsets of the same run: offset_vr_mv less alpha times the knee gives 70.60 - 0.540 x 44.66 = 46.48 mV against the offset of 46.47 mV at tt.
