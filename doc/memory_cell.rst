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

``benches/switch_charge.sp`` takes the channel capacitance and the overdrive from an operating point of each device with its gate at 1.2 V, and the overlap capacitance per side with its gate at 0 V, both with source and drain at the voltage of ``g`` while the cell tracks zero input. The table gives the values at tt from ``signoff sim signoff/characterise.toml switch_charge --schematic --samples 0``.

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

One unit moves the held current by its charge times gm over the storage capacitance. The same operating points give the time constant of the storage node, C/gm at 20 uA, which is 3.72 ns at ff_hot, the slowest corner, against the 4 ns target. At tt, M1 has a gm of 151.9 uS and ``g`` carries 365.9 fF of MIM and gate capacitance, so the step is 0.231 fC x 151.9 uS / 365.9 fF = 95.8 nA. The code sweep of the schematic below measures 98.7 nA. The unit tests ``charge_formulas_at_tt`` and ``charge_estimate_against_code_sweep`` work these figures again at tt and hold the estimate within one unit, and the estimated step within 20%, of the code sweep.

Trim range
----------

``benches/cell_codes.sp`` reads the offset at all 16 codes, one period each from a tracked operating point at zero input. The table gives the mean step and how far the offset at code 0 lies above zero, in steps, from ``signoff sim signoff/characterise.toml cell_codes --samples 0`` with and without ``--schematic``, and the switch charge estimate at each corner.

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
     - 4.24
     - 2.59
     - 101.4
     - 3
   * - tt_cold
     - 3.86
     - 4.18
     - 2.56
     - 125.0
     - 3
   * - tt_hot
     - 3.84
     - 4.32
     - 2.66
     - 70.0
     - 3
   * - ss_cold
     - 3.96
     - 4.18
     - 2.48
     - 117.6
     - 3
   * - ss_hot
     - 3.94
     - 4.27
     - 2.55
     - 69.6
     - 3
   * - ff_cold
     - 3.77
     - 4.25
     - 2.68
     - 133.7
     - 3
   * - ff_hot
     - 3.76
     - 4.44
     - 2.83
     - 67.9
     - 3

The held current at code 0 is low by 2.48 steps or more at every corner after extraction, and every corner trims to code 3. The estimate lies 0.3 to 0.7 codes below the schematic crossing. Extraction moves the crossing down by about 1.6 codes, because wiring capacitance onto ``g`` from nets that switch as S1 opens, ``dfix`` among them, acts as extra dummy charge. The steepest steps, at tt_cold and ff_cold, exceed the 120 nA target by up to 14 nA, and the largest single step on the extracted cell is 148.2 nA at ff_cold. Half of it still lies inside the offset limit.

Trim bench
----------

``benches/cell_trim.sp`` runs eight transients with a maximum step of 0.5 ns. Each search transient is one 100 ns period at zero input that starts from an operating point taken in the track phase, so the cell has tracked zero input for good when ``phi1a`` falls. The held output is averaged from 38 to 48 ns into the output phase, and the supply current over the whole period. The search reads codes 0 and 15, takes its direction from their difference, halves the interval four times and keeps the code with the smaller offset. The offset and the supply current of that code come from its search transient.

Two step transients at the best code follow, one from minus to plus 10 uA and one back. Each starts from an operating point that tracks the first input, which stands in for the plan's 400 ns reference track. A 60 ns output phase gives the reference output and the droop, the cell then tracks the other input for the normal 40 ns, and the held output is read in the next output phase at the same place. The gain error comes from the two held outputs after the 40 ns tracks, and the settling error of each direction from its held output against the other transient's reference. ``settling_pct`` is the larger of the two, and rows ``cell_settling_rise`` and ``cell_settling_fall`` hold each direction on its own.

``benches/settling_reference.sp`` checks the stand-in, and ``reference_gaps_at_tt`` checks its arithmetic. It holds each input first from the operating point and then after a real 400 ns track of the full-scale step, both at code 3. On the extracted cell the two references differ by at most 0.010% of the step, at tt for the step to minus 10 uA, and by 0.005% or less elsewhere (``signoff sim signoff/characterise.toml settling_reference --samples 0``).

Results
-------

The figures come from ``signoff run signoff/si_memory.toml`` on the extracted cell with R-C parasitics, at the seven corners and for 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
   * - ``cell_offset``
     - plus and minus 100 nA
     - -49.0 nA
     - ss_cold
   * - ``cell_gain_error``
     - 1.5%
     - 0.54%
     - ff_hot
   * - ``cell_settling``
     - 0.1%
     - 0.071%
     - tt_hot
   * - ``cell_droop``
     - 10 nA
     - 6.9 nA
     - ss_hot
   * - ``cell_supply``
     - 50 uA
     - 45.1 uA
     - ff_hot
   * - ``cell_offset_mc``
     - plus and minus 200 nA
     - -45.4 nA
     - mean minus three sigma at tt
   * - ``cell_area`` (stretch)
     - 2500 um2
     - 1771.1 um2
     -

The input pin stays between 0.325 and 0.733 V. Every mismatch sample trims to code 3, and the trimmed offset has a sigma of 4.4 nA about a mean of -32.3 nA.

Two figures outside the sign-off rows are not met. In the headroom run of ``tests/headroom.test``, with the output at 0.3 V and then at 0.6 V, J moves by -32.0 nA at ss_hot, over its 20 nA bound, while ff_hot stays inside it. The case stays in ``tests/misses``. Most of the move comes from the output switch, which drops about 80 mV at 20 uA, so ``d`` reaches 0.68 V and leaves M4 too little voltage. An output switch of 4 um instead of 2 um brings the move to -15.6 nA at ss_hot. The layout draws the input and output switches on one diffusion, and with both at 4 um the trim bench on the extracted cell read a settling error of 0.092% at ff_hot, so the change was not taken. The trim step exceeds the 120 nA target at the cold corners, as the trim range shows, and the row ``arbtrim:bank`` of ``signoff/pending`` carries that figure until the bank is sized by arbtrim.

The locked specification has since grown to thirteen corners, adding 1.08 V on the slow process at both temperatures and on the fast process hot, 1.32 V on the fast process cold, and the MIM capacitor at its worst case hot and its best case cold. ``.ci/run`` on a clean clone of commit 6e24243, with the cell and bench unchanged since commit 758bf80, ran ``signoff run`` at all thirteen. Offset, supply and the Monte Carlo row hold there, the worst offset being -53.7 nA at ss_cold_cap_bcs. Three rows fail at 1.08 V. The gain error reads 19.25% at ss_cold_low and 5.50% at ss_hot_low, the settling error 18.93% and 6.96% at the same corners, and the droop 168.1 nA at ss_hot_low. At ss_cold_low the memory switch, its gate at 1.08 V, hardly conducts once ``g`` must rise to 0.58 V for plus 10 uA. At ss_hot_low M4 falls into triode and the output is still settling when the droop window opens. The rows are back on ``signoff/pending`` until the cell is mended for these corners.

Layout
------

``layout/si_memory_cell.tcl`` draws the cell in Magic from the design file, 41.14 by 43.05 um. The bank is one diffusion strip with the 15 units in the middle, a fixed dummy finger at each end of them and a dummy poly finger closing each end of the strip. Each bit's units lie symmetrically about the centre, so every bit's centroid is at the centre. The NOR2 drivers stand in two rows above and below the strip. ``g`` leaves the strip on metal4 and runs to M1 and S1 in a slot of a vss plate on metal4, over a vss strip on metal3. The capacitor's top plate joins that run through a stack beside the capacitor. DRC, LVS, extraction and LEF pass in ``signoff run``, and ``views/si_memory_cell.lef`` equals the LEF that ``make build`` writes.

Run cost
--------

A trim run is eight transients, six of 100 ns and two of 165 ns, and the budget for one transient of the extracted cell is 1.5 s. The deck that ``signoff run`` wrote for tt was run alone with ``ngspice -b`` seven times, with ``rusage`` after each transient and with other runs on the machine beside it. With the KLU solver a search transient took 0.85 to 1.66 s and a step transient 1.54 to 2.87 s, and the whole run took 8.1 to 15.0 s. The step transients therefore miss the budget, and the search transients meet it only on a quiet machine. The search already runs one period per code, and the step transients cannot lose their 60 ns output phase or their 40 ns track. Without KLU a 100 ns transient of the first layout took 4.3 s, against 1.45 s with it.

The whole ``signoff run`` with the planted faults took 183 s of wall time on eight cores and 13 minutes of processor time. The two faults on ``cell_offset`` run the seven corners again each. ``.ci/run`` on a clean clone of commit 481ac25, held to two cores with ``taskset``, took 400 s, of which ``signoff run`` took 370 s, the rows 272 s and the faults 97 s. With the thirteen corners, ``.ci/run`` on a clean clone of commit 6e24243, held to two cores in the same way, took 353 s, of which ``signoff run`` took 299 s, the rows 197 s and the faults 102 s.
