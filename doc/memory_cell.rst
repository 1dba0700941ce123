Memory cell
===========

``si_memory_cell`` is a cascoded second-generation current memory. M1 carries the bias J of 20 uA plus the input current while ``phi1a`` is high, and the charge on its gate ``g`` holds that current once the memory switch S1 opens. While ``phi2`` is high the cell returns the held current minus J at ``iout``, so the ideal output is the negative of the input. A fixed dummy and a 4-bit bank of dummy units on ``g`` take back the charge that S1 releases. The netlist is ``cells/si_memory_cell.spice``, the sizes that the netlist and the layout script share are in ``designs/si_memory_cell.tcl``, and ``tests/sizes.test`` holds the two in agreement.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 12 16 46 26

   * - Device
     - Kind
     - Role
     - W/L (um)
   * - M1
     - sg13_lv_nmos
     - memory transistor, gate ``g``, drain ``n1``
     - 2.5 / 1.25
   * - CS
     - cap_cmim
     - storage capacitance on ``g``
     - 15 x 15
   * - M2
     - sg13_lv_nmos
     - NMOS cascode from ``n1`` to ``d``, gate ``vcn``
     - 8 / 0.3
   * - MA, MAP
     - nmos, pmos
     - regulation amplifier of the NMOS cascode, input ``n1``, output ``vcn``
     - 5 / 1, 12 / 4
   * - M3
     - sg13_lv_pmos
     - current source J, four equal fingers
     - 24 / 4
   * - M4
     - sg13_lv_pmos
     - PMOS cascode from ``n3`` to ``d``, gate ``vcp``
     - 16 / 0.5
   * - CB
     - sg13_lv_pmos
     - decoupling of M3's gate to ``vdd``
     - 40 / 9
   * - MR
     - sg13_lv_pmos
     - one-finger reference of M3, fed by ``ibias``
     - 6 / 4
   * - MB1 to MB4, CP
     - both
     - bias leg for ``vcp`` and its decoupling
     - see netlist
   * - MKP, MK, CK
     - both
     - dead-time level ``vmid`` and its decoupling
     - 3 / 4, 1.05 / 2.5, 10 / 9
   * - SKN, SKP
     - nmos, pmos
     - keeper switch from ``d`` to ``vmid``, on while neither phase is high
     - 1.8 / 0.13, 1 / 0.13
   * - S1
     - sg13_lv_nmos
     - memory switch from ``d`` to ``g``, clocked by ``phi1a``
     - 1.8 / 0.13
   * - SIN, SIP
     - nmos, pmos
     - input transmission gate, clocked by ``phi1``
     - 2 / 0.13 each
   * - SON, SOP
     - nmos, pmos
     - output transmission gate, clocked by ``phi2``
     - 2 / 0.13 each
   * - MD
     - sg13_lv_nmos
     - fixed dummy, two units, source and drain on ``g``
     - 2 x 0.15 / 0.13
   * - MB0 to MB3h
     - sg13_lv_nmos
     - bank of 1, 2, 4 and 8 units, source and drain on ``g``
     - 0.15 / 0.13 each
   * - gates
     - both
     - one NOR2 of ``phi1a`` and the inverted bit per unit, inverters
     - 0.5 / 0.13 n, 1 / 0.13 p

The cell departs from the plan's starting point in six places.

* M1 is 2.5/1.25 with a 15 x 15 um MIM capacitor beside it. The capacitor does not tunnel, so most of the storage capacitance adds no gate leakage.
* The NMOS cascode is regulated. When the cell returns minus 10 uA at ff_hot, ``d`` sits near 0.34 V, which leaves a plain cascode and M1 at 30 uA too little drain voltage, and the held current then follows the output voltage. MA holds ``n1`` at its own gate-source voltage and drives ``vcn``.
* M2 is 0.3 um long rather than 0.5 um. With a 0.5 um M2 the regulation loop was still settling about 7 ns after ``phi2`` rose, ringing for one polarity and creeping for the other, and the droop window, which starts 5 ns into the output phase, read that tail. At ff_hot the extracted cell of commit 36345b7 gave 17.3 nA of droop in the present trim bench, and the same extracted netlist with only M2's length set to 0.3 um gave 6.0 nA.
* A keeper ties ``d`` to ``vmid`` while neither ``phi1`` nor ``phi2`` is high. Left open in the dead times, ``d`` runs to a rail and the next phase starts from there, which spoils both the droop and the settling.
* The input and output switches are transmission gates. An NMOS switch cannot pass the input while ``d`` sits high, as it does for plus 10 uA at ss_cold, where ``iin`` now reaches 0.73 V.
* S1 is 1.8 um wide rather than 1 um, and the fixed dummy has a finger at each end of the strip. At 1 um and one fixed unit the extracted cell held its current at code 0 only 1.55 to 1.71 steps low (``cell_codes`` on commit c1e4bd4), because the wiring on ``g`` returns part of S1's charge. The wider switch brings that back above two steps.

Dummy and unit size
-------------------

When S1 opens it releases its channel charge, and half of it reaches ``g`` together with the charge of one overlap capacitance. A dummy with both ends on ``g`` takes back its whole channel charge and two overlap charges when it turns on.

.. math::

   Q_\mathrm{S1} = \tfrac{1}{2} C_\mathrm{ch,S1} (V_\mathrm{dd} - V_g - V_t) + C_\mathrm{ov,S1} V_\mathrm{dd}

   Q_\mathrm{unit} = C_\mathrm{ch,unit} (V_\mathrm{dd} - V_g - V_t) + 2 C_\mathrm{ov,unit} V_\mathrm{dd}

``benches/switch_charge.sp`` takes the channel capacitance and the overdrive from an operating point of each device with its gate at 1.2 V, and the overlap capacitance per side with its gate at 0 V, both with source and drain at the voltage of ``g`` while the cell tracks zero input. The table gives the values at tt from ``signoff sim signoff/characterise.toml switch_charge --schematic --samples 0`` on commit baa76af.

.. list-table::
   :header-rows: 1

   * - Quantity
     - S1, 1.8 / 0.13
     - Unit, 0.15 / 0.13
   * - ``g`` while tracking zero input
     - 0.489 V
     - 0.489 V
   * - channel capacitance
     - 1.066 fF
     - 0.0958 fF
   * - overdrive
     - 0.210 V
     - 0.215 V
   * - overlap capacitance per side
     - 1.032 fF
     - 0.0876 fF
   * - charge moved onto or off ``g``
     - 1.351 fC
     - 0.231 fC

The overlap term is 92% of S1's charge, so the estimate hardly moves with the corner. S1 needs 1.351 / 0.231 = 5.85 units. Two of them are the fixed dummy, so the zero crossing is expected at code 3.85. The unit is the narrowest finger that the kit allows, 0.15 um. Even so, the step at the cold corners lies above the 120 nA target, as the trim range shows.

One unit moves the held current by its charge times gm over the storage capacitance. The same operating points give the time constant of the storage node, C/gm at 20 uA. It is 3.72 ns at ff_hot against the 4 ns target, and 4.06 ns at ff_hot_cap_wcs, where the MIM capacitor sits at its worst case, which misses the target. At tt, M1 has a gm of 151.9 uS and ``g`` carries 365.9 fF of MIM and gate capacitance, so the step is 0.231 fC x 151.9 uS / 365.9 fF = 95.8 nA. The code sweep of the schematic below measures 98.7 nA. The unit tests ``charge_formulas_at_tt`` and ``charge_estimate_against_code_sweep`` work these figures again at tt and hold the estimate within one unit, and the estimated step within 20%, of the code sweep.

Trim range
----------

``benches/cell_codes.sp`` reads the offset at all 16 codes, one period each from a tracked operating point at zero input, with the trim pins at ``vdd`` for a set bit. The table gives the mean step and how far the offset at code 0 lies above zero, in steps, from ``signoff sim signoff/characterise.toml cell_codes --samples 0`` with and without ``--schematic``, and the switch charge estimate at each corner, all on commit baa76af at ``reltol=1e-4``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate, code of the crossing
     - Schematic, code 0 in steps
     - Extracted, code 0 in steps
     - Extracted step (nA)
     - Best code after extraction
   * - tt
     - 3.85
     - 4.20
     - 2.58
     - 101.4
     - 3
   * - tt_cold
     - 3.86
     - 4.16
     - 2.55
     - 125.0
     - 3
   * - tt_hot
     - 3.84
     - 4.27
     - 2.64
     - 70.1
     - 3
   * - ss_cold
     - 3.96
     - 4.18
     - 2.48
     - 117.6
     - 3
   * - ss_hot
     - 3.94
     - 4.25
     - 2.54
     - 69.6
     - 3
   * - ff_cold
     - 3.77
     - 4.20
     - 2.64
     - 133.7
     - 3
   * - ff_hot
     - 3.76
     - 4.37
     - 2.79
     - 67.9
     - 3
   * - ss_hot_low
     - 3.93
     - 4.24
     - 2.51
     - 61.1
     - 3
   * - ss_cold_low
     - 3.90
     - 4.14
     - 2.42
     - 103.8
     - 3
   * - ff_hot_low
     - 3.75
     - 4.25
     - 2.69
     - 59.4
     - 3
   * - ff_cold_high
     - 3.77
     - 4.33
     - 2.77
     - 151.2
     - 3
   * - ff_hot_cap_wcs
     - 3.76
     - 4.38
     - 2.79
     - 62.5
     - 3
   * - ss_cold_cap_bcs
     - 3.96
     - 4.17
     - 2.47
     - 128.9
     - 3

The held current at code 0 is low by 2.42 steps or more at every corner after extraction, the least at ss_cold_low, and every corner trims to code 3. The estimate lies 0.21 to 0.62 codes below the schematic crossing, 0.22 at ss_cold. Extraction moves the crossing down by about 1.6 codes, because wiring capacitance onto ``g`` from nets that switch as S1 opens, ``dfix`` among them, acts as extra dummy charge. The mean step exceeds the 120 nA target at the cold corners, most at ff_cold_high with 151.2 nA, and the largest single step on the extracted cell is 166.1 nA, also at ff_cold_high. Half of it still lies inside the offset limit.

Trim bench
----------

``benches/cell_trim.sp`` runs eight transients with a maximum step of 0.5 ns, at the ``reltol=1e-4`` that the ``[spice]`` options of ``signoff/si_memory.toml`` set, and drives a set trim bit at ``vdd``. Each search transient is one 100 ns period at zero input that starts from an operating point taken in the track phase, so the cell has tracked zero input for good when ``phi1a`` falls. The held output is averaged from 38 to 48 ns into the output phase, and the supply current over the whole period. The search reads codes 0 and 15, takes its direction from their difference, halves the interval four times and keeps the code with the smaller offset. The offset and the supply current of that code come from its search transient.

Two step transients at the best code follow, one from minus to plus 10 uA and one back. Each starts from an operating point that tracks the first input, which stands in for the plan's 400 ns reference track. A 60 ns output phase gives the reference output and the droop, the cell then tracks the other input for the normal 40 ns, and the held output is read in the next output phase at the same place. The gain error comes from the two held outputs after the 40 ns tracks, and the settling error of each direction from its held output against the other transient's reference. ``settling_pct`` is the larger of the two, and rows ``cell_settling_rise`` and ``cell_settling_fall`` hold each direction on its own. After each step transient the bench measures where ``phi2`` crosses half the supply and stops with a bench error unless the droop window, 5 to 55 ns after the phase begins, lies inside the phase that the clock ran. The lowest and highest voltage on ``iin`` over all transients are printed, and the rows ``cell_iin_min`` and ``cell_iin_max`` judge them.

The bench carries each held output from one transient to the next as a string, which ngspice writes with five significant digits. A held output near 10 uA is therefore known to 0.1 nA, and a settling figure to 0.0005% of the step.

``benches/settling_reference.sp`` checks the stand-in, and ``reference_gaps_at_tt`` checks its arithmetic. It holds each input first from the operating point and then after a real 400 ns track of the full-scale step, both at code 3. On the extracted cell the two references differ by at most 0.0062% of the step at the 1.2 V corners, at ff_cold for the step to minus 10 uA, and by 0.023% at ss_cold_low (``signoff sim signoff/characterise.toml settling_reference --samples 0`` on commit baa76af).

``tests/bench_picks.test`` runs the bench on a behavioural stub of the cell, ``tests/cases/picks/stub_cell.spice``, whose track time constants, output drift, input voltage, offsets and supply current are parameters, and compares every printed figure with the same figure worked out by hand from the bench's timing. Its four runs put the slower track, the larger drift and the extremes of the input voltage on one side and then on the other, so that each pick of the larger of two values, and of the least and greatest input voltage, meets unequal values in both orders. ``tests/droop_window.test`` moves the droop window and shortens the output phase on the same stub.

Results
-------

The figures come from ``signoff run signoff/si_memory.toml`` in ``.ci/run`` on a clean clone of commit baa76af, on the extracted cell with R-C parasitics, at the thirteen corners and for 40 mismatch samples at tt. The droop row applies at the 125 C corners only, and the table gives the figure that the bench printed at the others.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (nA)
     - Gain error (%)
     - Settling, rise (%)
     - Settling, fall (%)
     - Droop (nA)
     - Supply (uA)
     - ``iin`` (V)
   * - tt
     - -34.2
     - 0.110
     - 0.0155
     - 0.0214
     - 1.6
     - 43.5
     - 0.382 to 0.573
   * - tt_cold
     - -44.3
     - 0.067
     - 0.0165
     - 0.0149
     - 2.3
     - 43.4
     - 0.394 to 0.568
   * - tt_hot
     - -21.0
     - 0.426
     - 0.0164
     - 0.0716
     - 1.7
     - 43.5
     - 0.363 to 0.607
   * - ss_cold
     - -49.2
     - 0.163
     - 0.0160
     - 0.0204
     - 2.4
     - 43.2
     - 0.422 to 0.733
   * - ss_hot
     - -26.9
     - 0.425
     - 0.0154
     - 0.0654
     - 7.2
     - 43.2
     - 0.404 to 0.669
   * - ff_cold
     - -34.5
     - 0.049
     - 0.0135
     - 0.0067
     - 1.9
     - 43.6
     - 0.354 to 0.527
   * - ff_hot
     - -11.3
     - 0.559
     - 0.0199
     - 0.0831
     - 1.2
     - 44.0
     - 0.322 to 0.568
   * - ss_hot_low
     - -25.5
     - 5.499
     - 6.9603
     - 0.0663
     - 170.2
     - 42.6
     - 0.393 to 0.836
   * - ss_cold_low
     - -47.9
     - 19.235
     - 18.9102
     - 0.1215
     - 11.1
     - 42.6
     - 0.368 to 1.010
   * - ff_hot_low
     - -15.5
     - 0.752
     - 0.0267
     - 0.0830
     - 3.5
     - 43.5
     - 0.321 to 0.577
   * - ff_cold_high
     - -20.0
     - 0.047
     - 0.0180
     - 0.0123
     - 2.2
     - 43.9
     - 0.355 to 0.516
   * - ff_hot_cap_wcs
     - -10.1
     - 0.606
     - 0.0288
     - 0.1245
     - 1.3
     - 44.0
     - 0.322 to 0.568
   * - ss_cold_cap_bcs
     - -53.9
     - 0.164
     - 0.0160
     - 0.0191
     - 2.4
     - 43.2
     - 0.422 to 0.731

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Met
   * - ``cell_offset``
     - plus and minus 100 nA
     - -53.9 nA
     - ss_cold_cap_bcs
     - yes
   * - ``cell_gain_error``
     - 1.5%
     - 19.24%
     - ss_cold_low
     - no, also 5.50% at ss_hot_low
   * - ``cell_settling``
     - 0.1%
     - 18.91%
     - ss_cold_low
     - no, also 6.96% at ss_hot_low and 0.1245% at ff_hot_cap_wcs
   * - ``cell_droop``
     - 10 nA
     - 170.2 nA
     - ss_hot_low
     - no
   * - ``cell_supply``
     - 50 uA
     - 44.0 uA
     - ff_hot
     - yes
   * - ``cell_offset_mc``
     - plus and minus 200 nA
     - -47.1 nA
     - mean minus three sigma at tt
     - yes
   * - ``cell_iin_min``, ``cell_iin_max``
     - 0 to 1.2 V
     - 0.321 and 1.010 V
     - ff_hot_low, ss_cold_low
     - yes
   * - ``cell_area`` (stretch)
     - 2500 um2
     - 1771.1 um2
     -
     - yes

Every row holds at the seven corners at 1.2 V with typical passives, at ff_hot_low and at ff_cold_high. At ss_cold_low the memory switch, its gate at 1.08 V, hardly conducts once ``g`` must rise to 0.58 V for plus 10 uA, which spoils the gain and the step to plus 10 uA. At ss_hot_low M4 falls into triode and the output is still settling when the droop window opens. At ff_hot_cap_wcs the storage node's time constant is 4.06 ns, and the step to minus 10 uA, which ends with M1 at 10 uA where gm is lowest, is 0.1245% short after its 40 ns track. These rows stay on ``signoff/pending`` until the cell is mended. Every mismatch sample trims to code 3, and the trimmed offset has a sigma of 4.3 nA about a mean of -34.2 nA.

Two figures outside the sign-off rows are not met. In the headroom run of ``tests/headroom.test``, with the output at 0.3 V and then at 0.6 V, J moves by -32.0 nA at ss_hot, over its 20 nA bound, while ff_hot stays inside it. The case stays in ``tests/misses``. Most of the move comes from the output switch, which drops about 80 mV at 20 uA, so ``d`` reaches 0.68 V and leaves M4 too little voltage. An output switch of 4 um instead of 2 um brings the move to -15.6 nA at ss_hot. The layout draws the input and output switches on one diffusion, and with both at 4 um the trim bench on the extracted cell read a settling error of 0.092% at ff_hot, so the change was not taken. The trim step exceeds the 120 nA target at the cold corners, as the trim range shows, and the row ``arbtrim:bank`` of ``signoff/pending`` carries that figure until the bank is sized by arbtrim.

Solver tolerance
----------------

The case ``tolerance_worst_settling_corner`` of ``make checks`` takes the corner with the greatest ``cell_settling`` from the report of the sign-off run and runs ``cell_trim`` there again through ``signoff/tolerance.toml``, which differs from the sign-off configuration only in ``reltol=1e-5``. The two settling figures must lie within 0.005% of each other. In ``.ci/run`` on commit baa76af the corner was ss_cold_low, which read 18.91015% at ``reltol=1e-4`` and 18.91345% at ``reltol=1e-5``.

The same configuration was run at three more corners outside CI (``signoff sim signoff/tolerance.toml cell_trim --corner ff_hot_cap_wcs,ss_hot_low,ff_hot --samples 0`` on commit baa76af).

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling (%), 1e-4 and 1e-5
     - Gain error (%), 1e-4 and 1e-5
     - Droop (nA), 1e-4 and 1e-5
   * - ff_hot
     - 0.0831, 0.0832
     - 0.559, 0.555
     - 1.21, 2.85
   * - ff_hot_cap_wcs
     - 0.1245, 0.1247
     - 0.606, 0.602
     - 1.29, 2.57
   * - ss_hot_low
     - 6.960, 6.967
     - 5.499, 5.503
     - 170.2, 191.0

Settling and gain error agree within 0.007 points. The droop at the fast hot corners doubles at the tighter tolerance, and the check of the plan covers the settling figure only. The recompute deck below shows why the droop figure is this sensitive there.

Recompute deck
--------------

``benches/recompute_cell.sp`` measures the figures of ``cell_trim`` again in its own way. It keeps the input steering and the load and has its own clocks, windows and arithmetic. It finds the code by reading codes 0 and 15, interpolating where the offset crosses zero and walking from there until the sign turns, and it reads each code in the fourth normal period after the operating point. Each step runs five periods at the first input and then tracks the second for the normal 40 ns. Each reference steps 20 ns into the operating point's track, tracks the new input for a real 400 ns and then holds one output phase stretched to 60 ns, which also gives the droop from 5 to 55 ns after the measured rise of ``phi2``. Held outputs are averaged from 20 to 45 ns into the output phase and are carried between transients at full precision.

The cases ``recompute_*`` of ``make checks`` run it through ``signoff/recompute.toml`` on the extracted cell at tt and ff_hot. They compare every figure with the ``cell_trim`` log of the same sign-off run, after matching that log's offset with the report's table. The table gives both in ``.ci/run`` on commit baa76af.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ``cell_trim``
     - tt, recompute
     - ff_hot, ``cell_trim``
     - ff_hot, recompute
   * - offset (nA)
     - -34.15
     - -33.97
     - -11.35
     - -11.13
   * - gain error (%)
     - 0.1104
     - 0.1016
     - 0.5593
     - 0.5506
   * - settling, rise (%)
     - 0.0155
     - 0.0078
     - 0.0199
     - 0.0187
   * - settling, fall (%)
     - 0.0214
     - 0.0154
     - 0.0831
     - 0.0780
   * - droop (nA)
     - 1.61
     - 1.43
     - 1.21
     - 1.19
   * - supply (uA)
     - 43.49
     - 43.42
     - 43.96
     - 43.97
   * - ``iin`` (V)
     - 0.382 to 0.573
     - 0.382 to 0.573
     - 0.322 to 0.568
     - 0.322 to 0.568
   * - code
     - 3
     - 3
     - 3
     - 3

The settling figures differ by up to 0.008 points. About 0.5 nA of the difference is the operating point standing in for the 400 ns track, as the settling reference shows. The rest comes from the history before the step. ``cell_trim`` steps in the second period after its operating point and the recompute deck in the sixth, and at tt their held outputs after the step differ by about 1 nA. ``cell_trim`` thus reads settling high, which errs on the safe side. The test therefore holds the settling figures to a factor of 2 and to the direction of the step at ff_hot and only bounds them at tt. Each tolerance is stated with its reason in ``tests/checks/recompute.test``.

``tests/recompute_picks.test`` runs the recompute deck on the stub of the trim bench's tests and on a copy, ``tests/cases/picks/stub_cell_creep.spice``, whose input voltage creeps through the run, so that the extremes of ``iin`` can come from a step run alone. Its cases hold every printed figure and every offset that the search reads to a hand calculation. Offsets that bend away from a straight line make the walk move several codes up in one case and down in another, and two cases have no sign change at all.

The droop is 0.4 to 1.6 nA at both corners, too little to show a factor of 2, so the stub of ``tests/bench_picks.test`` checks that figure with a drift of known rate. A copy of the recompute deck's ff_hot run that printed ``i(vout)`` every nanosecond of the stretched phase shows why the figure moves with the solver tolerance. With minus 10 uA held, the output rings after ``phi2`` rises and is 20.3 nA below its settled value 4 ns into the phase and 1.2 nA above it at 5 ns. ``cell_trim`` starts its window 4.9 ns after the midpoint of the edge, where the output is 1.8 nA low, so a tenth of a nanosecond in the start of the window moves the droop by about 3 nA at ff_hot.

At ss_hot, outside the test, the recompute deck read 6.0 nA of droop against 7.2 nA from ``cell_trim``, and settling of 0.0113% rising and 0.0595% falling against 0.01535% and 0.06535% (``signoff sim signoff/recompute.toml recompute_cell --corner ss_hot --samples 0`` on commit baa76af).

Layout
------

``layout/si_memory_cell.tcl`` draws the cell in Magic from the design file, 41.14 by 43.05 um. The bank is one diffusion strip with the 15 units in the middle, a fixed dummy finger at each end of them and a dummy poly finger closing each end of the strip. Each bit's units lie symmetrically about the centre, so every bit's centroid is at the centre. The NOR2 drivers stand in two rows above and below the strip. ``g`` leaves the strip on metal4 and runs to M1 and S1 in a slot of a vss plate on metal4, over a vss strip on metal3. The capacitor's top plate joins that run through a stack beside the capacitor. DRC, LVS, extraction and LEF pass in ``signoff run``, and ``views/si_memory_cell.lef`` equals the LEF that ``make build`` writes.

Run cost
--------

A trim run is eight transients, six of 100 ns and two of 165 ns, and the budget for one transient of the extracted cell is 1.5 s. The tt deck of the sign-off run in ``.ci/run`` on commit baa76af was run alone with ``ngspice -b`` three times on one core, with ``rusage`` after each transient and with other runs on the remaining cores. A search transient took 0.90 to 1.23 s, apart from the first of a cold start at 1.74 s, a step transient 2.15 to 2.67 s, and the whole run 11.3 to 12.4 s. The step transients therefore miss the budget. The search already runs one period per code, and the step transients cannot lose their 60 ns output phase or their 40 ns track. In the work of commit e537412, at ngspice's default tolerance, a 100 ns transient of the first layout took 4.3 s without the KLU solver against 1.45 s with it.

``.ci/run`` on a clean clone of commit baa76af, held to two cores with ``taskset``, took 609 s with the thirteen corners at ``reltol=1e-4``. ``signoff run`` took 460 s of it, the rows 306 s and the faults 153 s, and the project checks after it took 57 s. The two faults on ``cell_offset`` run the thirteen corners again each. At ngspice's default tolerance with the trim pins at 1.0 V, ``.ci/run`` on two cores took 400 s with seven corners (commit 481ac25) and 353 s with thirteen (commit 6e24243).
