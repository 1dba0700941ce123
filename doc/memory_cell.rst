Memory cell
===========

``si_memory_cell`` is a cascoded second-generation current memory. M1 carries the bias J of 20 uA plus the input current while ``phi1a`` is high, and the charge on its gate ``g`` holds that current once the memory switch S1 opens. While ``phi2`` is high the cell returns the held current minus J at ``iout``, so the ideal output is the negative of the input. A fixed dummy and a 4-bit bank of dummy units on ``g`` take back the charge that S1 releases. The bank's drivers sit on a rail ``vrail`` that the cell makes below ``vdd``, so a set unit takes back less charge than a full-swing one and the trim step stays small. The netlist is ``cells/si_memory_cell.spice``, the sizes that the netlist and the layout script share are in ``designs/si_memory_cell.tcl``, and ``tests/sizes.test`` holds the two in agreement.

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
     - 4.4 / 1.25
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
     - 8 / 1, 6 / 4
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
     - fixed dummy, two units, source and drain on ``g``, driven to ``vdd``
     - 2 x 0.15 / 0.13
   * - MB0 to MB3h
     - sg13_lv_nmos
     - bank of 1, 2, 4 and 8 units, source and drain on ``g``, driven to ``vrail``
     - 0.15 / 0.13 each
   * - MRD, MRS
     - pmos, nmos
     - bank rail ``vrail``, a PMOS diode from ``vdd`` and its sink, mirrored from ``vbn``
     - 6 / 0.5 in three fingers, 2 / 4
   * - gates
     - both
     - one NOR2 per unit on ``vrail``, of the inverted bit and ``phi1a``, and inverters on ``vdd``
     - 0.5 / 0.13 n, 1 / 0.13 p

The cell departs from the plan's starting point in seven places.

* M1 is 4.4/1.25 with a 15 x 15 um MIM capacitor beside it. The wide M1 holds ``g`` low enough for S1 to conduct at 1.08 V on the slow process, as the next section works out. The capacitor does not tunnel, so most of the storage capacitance adds no gate leakage.
* The NMOS cascode is regulated. When the cell returns minus 10 uA at ff_hot, ``d`` sits near 0.27 V, which leaves a plain cascode and M1 at 30 uA too little drain voltage, and the held current then follows the output voltage. MA holds ``n1`` at its own gate-source voltage and drives ``vcn``. MA runs at 5 uA and 8/1, a current density low enough to put ``n1`` at 0.14 V at ff_hot and 0.33 V at ss_cold_low. At ff_hot this leaves M2 0.14 V while the cell tracks minus 10 uA, against a saturation voltage of 0.16 V, so M2 sits at the edge of saturation there, as case C2 of the design review document describes.
* M2 is 0.3 um long rather than 0.5 um. With a 0.5 um M2 the regulation loop was still settling about 7 ns after ``phi2`` rose, ringing for one polarity and creeping for the other, and the droop of that time, read at a point 5 ns into the output phase, took in that tail. At ff_hot the extracted cell of commit 36345b7 gave 17.3 nA of droop in the trim bench of that time, and the same extracted netlist with only M2's length set to 0.3 um gave 6.0 nA.
* A keeper ties ``d`` to ``vmid`` while neither ``phi1`` nor ``phi2`` is high. Left open in the dead times, ``d`` runs to a rail and the next phase starts from there, which spoils both the droop and the settling.
* The input and output switches are transmission gates. An NMOS switch cannot pass the input while ``d`` sits high, as it does for plus 10 uA at ss_cold_low, where ``iin`` reaches 0.85 V.
* S1 is 1.8 um wide rather than 1 um, and the fixed dummy has a finger at each end of the strip. At 1 um and one fixed unit the extracted cell held its current at code 0 only 1.55 to 1.71 steps low (``cell_codes`` on commit c1e4bd4), because the wiring on ``g`` returns part of S1's charge. The wider switch gives the trim room on both sides of the crossing.
* The bank's NOR2 drivers sit on ``vrail``, in n-wells of their own, with the static bit on the PMOS at the rail and ``phi1a`` on the PMOS at the output, so that the edge of ``phi1a`` couples into the output node and not into the rail. With full-swing units the extracted cell of commit baa76af stepped by up to 151 nA at ff_cold_high, and probes of that cell found no storage capacitance that gave both a step under 120 nA there and a settling error under 0.1% at ff_hot_cap_wcs.

Sizing at the supply and capacitor corners
------------------------------------------

The cell must meet every row at 1.08 V on the slow process, where S1 has the least gate drive, and with the MIM capacitor at its worst case on the fast process, where the storage node settles slowest. The figures below come from operating points of the schematic on commit 0826c1e, taken with a deck outside the project that holds the cell in its track phase at the named input, and from ``signoff sim signoff/characterise.toml switch_charge --schematic --samples 0`` in ``make characterise`` on commit 9229d0d, which changed only the solver tolerance.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Corner and input
     - Value
   * - ``g`` while tracking
     - ss_cold_low, plus 10 uA
     - 0.508 V
   * - threshold of S1, source at ``g``
     - ss_cold_low, plus 10 uA
     - 0.570 V
   * - gate drive of S1, 1.08 V less ``g`` and the threshold
     - ss_cold_low, plus 10 uA
     - 0.002 V
   * - on-resistance of S1
     - ss_cold_low, plus 10 uA
     - 32.8 kOhm
   * - gm of M1 and storage capacitance
     - ff_hot_cap_wcs, minus 10 uA
     - 84.6 uS, 420 fF
   * - C/gm
     - ff_hot_cap_wcs, minus 10 uA
     - 4.97 ns
   * - ``vrail``
     - ss_cold_low and ff_cold_high, zero input
     - 0.560 V and 0.893 V
   * - gate current of M1
     - ff_hot, zero input
     - 46 pA

S1 conducts only while ``vdd`` exceeds ``g`` by its threshold. With M1 at 2.5/1.25, ``g`` had to rise to about 0.58 V for plus 10 uA at ss_cold_low, past the point where S1's channel forms, and the sign-off run on commit baa76af read a gain error of 19.2% there. M1 at 4.4/1.25 needs 0.508 V for the same 30 uA, so S1 keeps a gate drive of 2 mV and an on-resistance of 32.8 kOhm, and while the input steps up ``d`` rises to 0.85 V and drives the charge through S1 in saturation. The results below give the settling of that step. A wider M1 lowers ``g`` further but also lowers it at minus 10 uA on the fast process, where the window between ``n1`` and the lowest ``g`` closes, since ``n1`` cannot go below M1's own saturation voltage at 30 uA. With M1 at 5/1.25 and MA at 10/1 on 2.5 uA the gain error at ff_hot reached 1.6% in a schematic probe.

The step to minus 10 uA ends with M1 at 10 uA, where gm is least. At ff_hot_cap_wcs C/gm is 4.97 ns, so the 40 ns track lasts eight time constants and a single pole would leave 0.03% of the step. The trim bench reads more than twice that after extraction, as the results show.

A bank unit whose gate rises to ``vrail`` forms no channel where its overdrive is negative, at ten of the thirteen corners, and then moves only its two overlap charges.

.. math::

   Q_\mathrm{rail} = C_\mathrm{ch,unit} \max(0, V_\mathrm{rail} - V_g - V_t) + 2 C_\mathrm{ov,unit} V_\mathrm{rail}

At ff_cold_high ``vrail`` is 0.893 V, the overdrive 0.075 V and the charge 0.169 fC, and M1 has 241.2 uS on 384.8 fF, so the step is 0.169 fC x 241.2 uS / 384.8 fF = 106.0 nA. The code sweep of the schematic reads 109.3 nA there and the extracted cell 113.8 nA.

MRD carries twice MB2's current, 5 uA, and needs little more than its threshold for it, so ``vrail`` sits 0.34 to 0.52 V below ``vdd`` over the corners. The rail's lower bound is set at ss_cold_low, where the NOR2's PMOS, its source and well on ``vrail``, must still lift a set unit's gate before the droop window opens, and its upper bound at ff_cold_high, where the unit's charge sets the largest step. The rail dips by up to 0.25 V as ``phi1a`` falls and the set units' gates charge. At ss_cold_low a set unit's gate comes within 5 mV of the rail only 8.2 ns after ``phi1a`` falls, 3 ns into the output phase and 11 ns before the first average of the droop window begins, as case C4 of the design review document describes. The rail's recovery counts in every figure of the trim bench.

The held current at code 0 must lie at least two steps above zero at every corner, so that the bank reaches the crossing with mismatch and a change of layout. The estimate puts the crossing at codes 6.0 to 7.7 on the schematic, the code sweep at 7.3 to 8.4, and after extraction code 0 lies 4.37 to 4.87 steps above zero.

The gate current of M1, 46 pA at ff_hot, moves ``g`` by 46 pA x 50 ns / 396 fF = 5.8 uV over the droop window, which is 0.6 nA of held current at M1's 107 uS. The section on the droop window below compares this with the drift of ``g`` that the extracted cell shows.

The cell measures 41.93 by 43.05 um, 1805.1 um2, against the 2500 um2 of the stretch row ``cell_area``. The larger M1, the rail devices and the separate wells of the bank rows widen it from 41.14 um.

The largest single step
~~~~~~~~~~~~~~~~~~~~~~~

After extraction the largest single step at ff_cold_high is 126.0 nA, from code 7 to 8, where bit 3, 0.054 units heavy, takes over from bits 0 to 2, 0.053 units light between them. It exceeds the 120 nA target while the mean step of 113.8 nA meets it. The variants in the table were run on the schematic with ``signoff sim signoff/si_memory.toml cell_trim`` and ``signoff sim signoff/characterise.toml cell_codes``, both with ``--schematic --samples 0``, at ``reltol=1e-4`` on copies of a netlist that differ from it only as the first column says, that of commit 8a30553 for the first, second and fifth row and that of commit 0826c1e, which gives MRD three fingers, for the third and fourth.

.. list-table::
   :header-rows: 1

   * - Variant
     - Mean and largest step at ff_cold_high (nA)
     - Settling at ff_hot_cap_wcs (%)
     - Why it was not taken
   * - MRD at 8/0.5 in one finger, a slightly higher rail
     - 111.0, 113.2
     - 0.064
     - a larger step
   * - the same with a 15.5 x 15.5 um capacitor
     - 104.9, 106.8
     - 0.084
     - the settling margin gone before extraction
   * - MRS at 3/4, which draws 7.5 uA through MRD and lowers the rail
     - 104.7, 106.6
     - 0.062
     - at ss_cold_low the set units' gates rose so late that the output drifted by 165 nA over the droop window
   * - the same with a 15.25 x 15.25 um capacitor
     - 101.7, 103.6
     - 0.073
     - the same drift at ss_cold_low, 160 nA
   * - MRD at 2/1 in one finger, a rail lower still
     - 89.7, 91.4
     - 0.060
     - at ss_cold_low the bank reversed its step and the search stopped at code 0
   * - the cell as drawn, MRD at 6/0.5 in three fingers, MRS at 2/4
     - 109.3, 111.3 on the schematic, 113.8, 126.0 after extraction, both at ``reltol=1e-5``
     - 0.061 on the schematic at ``reltol=1e-4``, 0.0765 at ``reltol=1e-5`` after extraction
     -

The rail cannot go lower because of ss_cold_low, and the capacitor cannot grow because of the settling at ff_hot_cap_wcs, so the largest step stays over the target. The own row ``cell_trim_step`` fails on it, and ``signoff/pending`` carries that row. arbtrim's ``bank``, which now sweeps a dummy driven from the rail at every corner, keeps the unit of 0.15 um and gives a step of 104.9 nA at ff_cold_high on the schematic, within 4% of the code sweep's mean step there, in ``doc/reports/si_memory_cell_sizing.md``. It sizes the fixed dummy at four units rather than the two drawn, which puts the schematic's crossings at codes 3.7 to 4.4. The extracted cell's crossings lie about three codes below the schematic's, so with four fixed units they would fall to codes 0 and 1, which ``check`` refuses. ``check`` on the extracted cell with the drawn bank puts the best code at 4 or 5 at every corner in ``doc/reports/si_memory_cell_sizing.md``. The bank stays as drawn, and the step after extraction stays over the target.

Dummy and unit size
-------------------

When S1 opens it releases its channel charge, and half of it reaches ``g`` together with the charge of one overlap capacitance. A dummy with both ends on ``g`` takes back its whole channel charge and two overlap charges when it turns on.

.. math::

   Q_\mathrm{S1} = \tfrac{1}{2} C_\mathrm{ch,S1} (V_\mathrm{dd} - V_g - V_t) + C_\mathrm{ov,S1} V_\mathrm{dd}

   Q_\mathrm{unit} = C_\mathrm{ch,unit} (V_\mathrm{dd} - V_g - V_t) + 2 C_\mathrm{ov,unit} V_\mathrm{dd}

``benches/switch_charge.sp`` takes the channel capacitance and the overdrive from an operating point of each device with its gate at 1.2 V, and the overlap capacitance per side with its gate at 0 V, both with source and drain at the voltage of ``g`` while the cell tracks zero input. A copy of a bank unit with its gate at the ``vrail`` of the same operating point gives the rail unit's charge. The table gives the values at tt from ``signoff sim signoff/characterise.toml switch_charge --schematic --samples 0`` in ``make characterise`` on commit 9229d0d.

.. list-table::
   :header-rows: 1

   * - Quantity
     - S1, 1.8 / 0.13
     - Full-swing unit, 0.15 / 0.13
     - Unit at ``vrail``
   * - ``g`` while tracking zero input
     - 0.417 V
     - 0.417 V
     - 0.417 V
   * - gate voltage
     - 1.2 V
     - 1.2 V
     - 0.753 V
   * - channel capacitance
     - 1.133 fF
     - 0.1013 fF
     - 0.0126 fF
   * - overdrive
     - 0.288 V
     - 0.294 V
     - -0.154 V
   * - overlap capacitance per side
     - 1.041 fF
     - 0.0884 fF
     - 0.0884 fF
   * - charge moved onto or off ``g``
     - 1.413 fC
     - 0.242 fC
     - 0.133 fC

S1's charge less the two full-swing units of the fixed dummy is 1.413 - 2 x 0.242 = 0.929 fC, which the bank's rail units take back at code 0.929 / 0.133 = 6.98. At tt, M1 has a gm of 193.0 uS and ``g`` carries 383.3 fF of MIM and gate capacitance, so one rail unit moves the held current by 0.133 fC x 193.0 uS / 383.3 fF = 67.0 nA, and the code sweep of the schematic below measures 68.5 nA. The unit tests ``charge_formulas_at_tt`` and ``charge_estimate_against_code_sweep`` work these figures again at tt and hold the estimate within one unit, and the estimated step within 20%, of the code sweep. At ff_hot the estimate lies 1.26 codes below the sweep, so ``charge_estimate_against_code_sweep_ff_hot`` is listed in ``tests/misses``. The estimated step still lies within 3% of the sweep there, so the missing charge lies in S1's share less the fixed dummy's rather than in the unit.

Trim range
----------

``benches/cell_codes.sp`` reads the offset at all 16 codes, one period each from a tracked operating point at zero input, with the trim pins at ``vdd`` for a set bit. It prints the mean step, the least and greatest step with their signs, the largest step by magnitude as ``step_largest_na``, how far the offset at code 0 lies above zero in mean steps, and the bank weight. For each bit the bank weight averages the step of that bit over the eight codes where it is clear and prints the largest deviation of any bit from its binary weight, in mean steps. The own rows ``cell_trim_step`` and ``cell_bank_weight`` of ``signoff/si_memory.toml`` hold the largest step to 120 nA and the bank weight within 0.25 steps at every corner of the sign-off run. A bank whose offset rises with the code has only negative steps, so ``cell_trim_step`` reads the magnitude and not the greatest signed step. The table gives the figures of ``signoff sim signoff/characterise.toml cell_codes --samples 0`` with and without ``--schematic``, and the crossing code of the switch charge estimate, all from ``make characterise`` on commit 9229d0d at ``reltol=1e-5``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate, code of the crossing
     - Schematic, code 0 in steps
     - Extracted, code 0 in steps
     - Extracted mean and largest step (nA)
     - Extracted bank weight (steps)
   * - tt
     - 6.98
     - 7.74
     - 4.56
     - 73.2, 81.6
     - 0.057
   * - tt_cold
     - 7.17
     - 7.85
     - 4.62
     - 87.2, 97.3
     - 0.058
   * - tt_hot
     - 6.57
     - 7.43
     - 4.45
     - 48.9, 54.7
     - 0.058
   * - ss_cold
     - 7.41
     - 8.01
     - 4.67
     - 79.0, 88.5
     - 0.061
   * - ss_hot
     - 6.77
     - 7.48
     - 4.37
     - 49.9, 55.8
     - 0.060
   * - ff_cold
     - 6.98
     - 7.82
     - 4.68
     - 96.4, 107.4
     - 0.056
   * - ff_hot
     - 6.02
     - 7.28
     - 4.60
     - 46.3, 51.5
     - 0.056
   * - ss_hot_low
     - 6.87
     - 7.57
     - 4.42
     - 41.8, 47.0
     - 0.062
   * - ss_cold_low
     - 7.65
     - 8.38
     - 4.87
     - 64.7, 72.6
     - 0.061
   * - ff_hot_low
     - 6.36
     - 7.43
     - 4.63
     - 38.9, 43.4
     - 0.057
   * - ff_cold_high
     - 6.66
     - 7.74
     - 4.71
     - 113.8, 126.0
     - 0.054
   * - ff_hot_cap_wcs
     - 6.02
     - 7.31
     - 4.63
     - 42.8, 47.6
     - 0.056
   * - ss_cold_cap_bcs
     - 7.41
     - 8.00
     - 4.66
     - 86.2, 96.7
     - 0.061

The held current at code 0 lies 4.37 steps or more above zero at every corner after extraction, the least at ss_hot, and the trim bench picks code 4 or 5. Extraction moves the crossing down by about three codes, because wiring capacitance onto ``g`` from nets that switch as S1 opens, ``dfix`` among them, acts as extra dummy charge. The bank weight is 0.054 to 0.062 steps and always lies on bit 3, whose units take a little more charge through their wiring than those of the lower bits. On the schematic it is below 1e-4 steps.

``tests/codes.test`` runs the sweep on a stub cell, ``tests/cases/search/stub_cell.spice``, that gives each code an offset from a table, and holds every printed step figure to a hand calculation. Its tables put the largest step first and then last in a falling table with one reversed step, make it negative in a rising table with one positive step, and give two equal largest steps. A log without ``step_largest_na`` must be refused.

Trim bench
----------

``benches/cell_trim.sp`` runs eight transients with a maximum step of 0.5 ns, at the ``reltol=1e-5`` that the ``[spice]`` options of ``signoff/si_memory.toml`` set, and drives a set trim bit at ``vdd``. Each search transient is one 100 ns period at zero input that starts from an operating point taken in the track phase, so the cell has tracked zero input for good when ``phi1a`` falls. The held output is averaged from 38 to 48 ns into the output phase, and the supply current over the whole period. The search reads codes 0 and 15, takes its direction from their difference, halves the interval four times and keeps the code with the smaller offset. The offset and the supply current of that code come from its search transient.

Two step transients at the best code follow, one from minus to plus 10 uA and one back. Each starts from an operating point that tracks the first input, which stands in for the plan's 400 ns reference track. A 70 ns output phase gives the reference output, the droop and the opening transient, the cell then tracks the other input for the normal 40 ns, and the held output is read in the next output phase at the same place. The gain error comes from the two held outputs after the 40 ns tracks, and the settling error of each direction from its held output against the other transient's reference. ``settling_pct`` is the larger of the two, and rows ``cell_settling_rise`` and ``cell_settling_fall`` hold each direction on its own. The droop is the change of the output between two 2 ns averages centred 15 and 65 ns after ``phi2`` rises, and ``opening_na`` the change from the output 5 ns after the rise to the first of those averages, each the larger of the two held inputs. After each step transient the bench measures where ``phi2`` crosses half the supply and stops with a bench error unless the point at 5 ns and both averages lie inside the phase that the clock ran. The lowest and highest voltage on ``iin`` over all transients are printed, and the rows ``cell_iin_min`` and ``cell_iin_max`` judge them.

The bench carries each held output from one transient to the next as a string, which ngspice writes with five significant digits. A held output near 10 uA is therefore known to 0.1 nA, and a settling figure to 0.0005% of the step.

``benches/settling_reference.sp`` checks the stand-in, and ``reference_gaps_at_tt`` checks its arithmetic. It holds each input first from the operating point and then after a real 400 ns track of the full-scale step, both at code 5, the best code of the extracted cell. On the extracted cell the two references differ by at most 0.0020% of the step at any of the thirteen corners, at ff_cold_high for the step to plus 10 uA, and by at most 0.0015% at the 1.2 V corners (``make characterise`` on commit 9229d0d). At ``reltol=1e-4`` the same deck on commit 0826c1e read up to 0.027% at ff_cold_high, which was mostly the solver's error.

``tests/bench_picks.test`` runs the bench on a behavioural stub of the cell, ``tests/cases/picks/stub_cell.spice``, whose track time constants, output drift, input voltage, offsets and supply current are parameters, and compares every printed figure with the same figure worked out by hand from the bench's timing. Its four runs put the slower track, the larger drift and the extremes of the input voltage on one side and then on the other, so that each pick of the larger of two values, and of the least and greatest input voltage, meets unequal values in both orders. ``tests/droop_window.test`` moves the droop window and the 5 ns point and shortens the output phase on the same stub.

Droop window
~~~~~~~~~~~~

When ``phi2`` rises, the output switch connects ``d`` to the load and the regulated cascode pulls ``d`` from where the keeper left it to where the load needs it. The output settles into the phase with a time constant of about a nanosecond, which a droop read at the start of the phase would count as drift. ``benches/hold_drift.sp`` measures that opening transient on the extracted cell. It tracks plus and then minus 10 uA from an operating point at code 4, holds each for a 70 ns output phase and reads the output at 5 and 6 ns into the phase against the 2 ns average centred at 15 ns. For the input with the larger opening it prints the time constant from those two readings, and it stops with a bench error where that opening turns or grows between them. The table gives the ``hold_drift`` line of ``make characterise``, run alone on commit 383aebb. At tt_hot, ss_hot and ss_cold_low the larger opening rings through zero between 5 and 6 ns, so no single time constant describes it and the deck stops there. The trim bench reads openings of 7.9, 8.6 and 0.2 nA at those three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Opening at 5 ns, plus 10 uA (nA)
     - Opening at 5 ns, minus 10 uA (nA)
     - Time constant (ns)
   * - ff_hot
     - 20.0
     - 7.1
     - 0.88
   * - ss_hot_low
     - 1.0
     - 14.8
     - 0.82
   * - ff_hot_low
     - 22.6
     - 7.7
     - 0.92
   * - ff_hot_cap_wcs
     - 19.9
     - 7.1
     - 0.88

The opening is largest at ff_hot_low, where 22.6 nA remain at 5 ns and the time constant is 0.92 ns. The transient falls under 1 nA at 5 ns + 0.92 ns x ln(22.6) = 7.9 ns. The window's first average begins at 14 ns, where 22.6 nA x exp(-9 ns / 0.92 ns) is under 0.001 nA, and even a time constant twice as long would leave 0.17 nA there. The window is therefore centred on 15 and 65 ns, and the output phase of the droop transient is stretched to 70 ns so that the second average ends 4 ns before ``phi2`` falls. The same output read at 5 and 55 ns, as the bench did before, gave 22.48 nA at ff_hot_low in the sign-off run on commit 9229d0d, almost all of it this opening transient.

At ss_hot_low, and at ss_cold_low in the trim bench, a slower tail of about 50 ns remains in the window, and the held output drifts with it by a few nanoamperes. That drift is real, and the droop figure keeps it.

The same deck reads the change of ``g`` over the window and the slope from ``g`` to the held output, taken between the held inputs of 10 and 9.5 uA of each sign. Their product is the droop that the storage node alone would give. At ff_hot_cap_wcs the slope at minus 10 uA, 84.9 uS, lies within 1% of the gm of M1 at 10 uA, 84.6 uS, that the operating point of the schematic gives in the sizing table above, so the slope is M1's gm seen through the output stack.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input (uA)
     - Droop (nA)
     - Change of ``g`` (uV)
     - Slope (uS)
     - Change of ``g`` times slope (nA)
   * - ff_hot
     - 10
     - 0.63
     - -13.22
     - 110.3
     - 1.46
   * - ff_hot
     - -10
     - 1.25
     - -2.59
     - 84.9
     - 0.22
   * - ss_hot_low
     - 10
     - 2.33
     - 0.39
     - 152.5
     - 0.06
   * - ss_hot_low
     - -10
     - 4.21
     - -1.84
     - 93.1
     - 0.17
   * - ff_hot_low
     - 10
     - 0.22
     - -13.42
     - 110.1
     - 1.48
   * - ff_hot_low
     - -10
     - 1.58
     - -2.66
     - 84.7
     - 0.23
   * - ff_hot_cap_wcs
     - 10
     - 0.52
     - -12.31
     - 110.3
     - 1.36
   * - ff_hot_cap_wcs
     - -10
     - 1.23
     - -2.33
     - 84.9
     - 0.20

At ss_hot_low, the worst of the 125 C corners, the storage node accounts for 0.17 nA of the 4.21 nA droop, so the droop there is the recovery of the output stack and not leakage from ``g``. At ff_hot ``g`` falls by 13.2 uV while the cell holds plus 10 uA, 1.46 nA of held current, and the output moves by less than that, since the stack drifts the other way. The hand figure of M1's gate current above gives 5.8 uV of this, so about 7 uV come from other paths at 125 C, which this deck does not separate.

``tests/hold_drift.test`` runs the deck on a stub cell, ``tests/cases/hold/stub_cell_gate.spice``, whose drift of ``g``, slope to the output, own output drift and opening transient are parameters, and holds every printed figure to a hand calculation, with the larger drift and the larger opening on one input and then on the other. An opening that turns between 5 and 6 ns, a missing ``g`` and an output phase that ends inside the window must stop the deck.

Results
-------

The figures come from ``signoff run signoff/si_memory.toml`` in ``.ci/run`` on a clean clone of commit e129f5d, on the extracted cell with R-C parasitics, at ``reltol=1e-5``, at the thirteen corners and for 40 mismatch samples at tt. The droop row applies at the 125 C corners only, and the own row ``cell_droop_all`` holds the same limit at all thirteen.

The figures hold for an input source with 50 fF or less on its node, as in the trim bench. With 100 fF the settling after a step to minus 10 uA fails its row at ff_hot_cap_wcs. They hold with ``iout`` loaded as the next cell's input loads it, which the trim bench models with a diode of M1's size fed by J. The held current follows the voltage at ``iout``, and with ``iout`` held at 0.3 V the gain error fails its row at ss_cold_low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (nA)
     - Gain error (%)
     - Settling, rise (%)
     - Settling, fall (%)
     - Droop (nA)
     - Opening (nA)
     - Supply (uA)
     - ``iin`` (V)
     - Code
   * - tt
     - -26.9
     - 0.036
     - 0.0095
     - 0.0113
     - 1.6
     - 1.1
     - 44.3
     - 0.330 to 0.585
     - 5
   * - tt_cold
     - -25.4
     - 0.036
     - 0.0090
     - 0.0111
     - 1.8
     - 2.3
     - 44.4
     - 0.351 to 0.589
     - 5
   * - tt_hot
     - 23.2
     - 0.509
     - 0.0090
     - 0.0305
     - 1.4
     - 7.9
     - 44.3
     - 0.298 to 0.576
     - 4
   * - ss_cold
     - -19.9
     - 0.125
     - 0.0100
     - 0.0126
     - 2.1
     - 0.8
     - 44.3
     - 0.390 to 0.608
     - 5
   * - ss_hot
     - 20.1
     - 0.366
     - 0.0089
     - 0.0250
     - 1.6
     - 8.6
     - 44.0
     - 0.337 to 0.594
     - 4
   * - ff_cold
     - -22.2
     - 0.012
     - 0.0110
     - 0.0098
     - 1.8
     - 2.0
     - 44.5
     - 0.312 to 0.571
     - 5
   * - ff_hot
     - -17.3
     - 0.800
     - 0.0121
     - 0.0504
     - 1.2
     - 21.1
     - 44.5
     - 0.263 to 0.554
     - 5
   * - ss_hot_low
     - 18.5
     - 0.587
     - 0.0083
     - 0.0249
     - 4.2
     - 14.8
     - 43.3
     - 0.332 to 0.600
     - 4
   * - ss_cold_low
     - -3.7
     - 0.487
     - 0.0374
     - 0.0173
     - 6.2
     - 0.2
     - 43.8
     - 0.363 to 0.849
     - 5
   * - ff_hot_low
     - -13.4
     - 0.856
     - 0.0137
     - 0.0505
     - 1.6
     - 22.6
     - 43.9
     - 0.262 to 0.560
     - 5
   * - ff_cold_high
     - -22.1
     - 0.021
     - 0.0070
     - 0.0107
     - 1.7
     - 1.9
     - 44.8
     - 0.311 to 0.562
     - 5
   * - ff_hot_cap_wcs
     - -14.9
     - 0.828
     - 0.0176
     - 0.0761
     - 1.2
     - 20.8
     - 44.5
     - 0.263 to 0.553
     - 5
   * - ss_cold_cap_bcs
     - -21.8
     - 0.129
     - 0.0095
     - 0.0126
     - 2.1
     - 0.8
     - 44.3
     - 0.390 to 0.610
     - 5

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Met
   * - ``cell_offset``
     - plus and minus 100 nA
     - -26.9 nA
     - tt
     - yes
   * - ``cell_gain_error``
     - 1.5%
     - 0.856%
     - ff_hot_low
     - yes
   * - ``cell_settling``
     - 0.1%
     - 0.0761%
     - ff_hot_cap_wcs, step to minus 10 uA
     - yes
   * - ``cell_droop``
     - 10 nA
     - 4.2 nA
     - ss_hot_low, after tracking minus 10 uA
     - yes
   * - ``cell_droop_all``
     - 10 nA
     - 6.2 nA
     - ss_cold_low, after tracking minus 10 uA
     - yes
   * - ``cell_supply``
     - 50 uA
     - 44.8 uA
     - ff_cold_high
     - yes
   * - ``cell_offset_mc``
     - plus and minus 200 nA
     - -82.8 nA
     - mean minus three sigma at tt
     - yes
   * - ``cell_iin_min``, ``cell_iin_max``
     - 0 to 1.2 V
     - 0.262 and 0.849 V
     - ff_hot_low, ss_cold_low
     - yes
   * - ``cell_bank_weight``
     - 0.25 steps
     - 0.062 steps
     - ss_hot_low
     - yes
   * - ``cell_trim_step``
     - 120 nA
     - 126.0 nA
     - ff_cold_high, code 7 to 8
     - no
   * - ``cell_area`` (stretch)
     - 2500 um2
     - 1805.1 um2
     -
     - yes

The row ``cell_trim_step`` and the limit of 0.25 steps on ``cell_bank_weight`` came after that run. ``signoff run signoff/si_memory.toml -j 2`` on commit a75643d, with the two rows of ``signoff/pending`` that commit dbe137e added, gave the same worst figure for every other row to the digits shown, and 126.0 nA for ``cell_trim_step``.

Every row but ``cell_trim_step`` holds at all thirteen corners after extraction. The droop is largest at the two 1.08 V slow corners, where the output stack's slow recovery that the droop window section describes stays in the window. Before the droop was read over the hold, the two points at 5 and 55 ns into the phase read up to 22.5 nA at ff_hot_low in the sign-off run on commit 9229d0d, and the row stood on ``signoff/pending``. Of the mismatch samples 33 trim to code 5 and 7 to code 4, and the trimmed offset has a sigma of 22.5 nA about a mean of -15.5 nA. The sigma is larger than that of the earlier cell because the samples spread over two codes, and the offset of each lies anywhere within half a step of the crossing.

One figure outside the sign-off rows is not met. In the headroom run of ``tests/headroom.test``, with the output at 0.3 V and then at 0.6 V, J moves by -31.9 nA at ss_hot, over its 20 nA bound, while ff_hot stays inside it. The case stays in ``tests/misses``.

``tests/headroom.test`` also runs the headroom deck on a stub, ``tests/cases/headroom/stub_cell.spice``, whose J and gate voltage at each of the two output voltages are parameters. Its four runs move J up and down by 19.9 nA and by 20.1 nA, just inside and just past the bound, put the higher gate reading at either output voltage, and hold every printed figure to a hand calculation.

Trim step and the halved capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A smaller storage capacitor makes all trim steps at a corner larger by about the same factor, so the bank weight, which is counted in mean steps, hardly moves. The own row ``cell_trim_step`` therefore holds the largest step of either sign to 120 nA at every corner, and the planted fault ``storage_cap_halved`` shows whether it would notice. The fault draws CS at 15 x 7.5 um instead of 15 x 15 um in the design file and the netlist, and the layout script takes the smaller capacitor from the design file. On a copy of commit a8d7c23 with the patch applied, ``make build`` wrote the layout and ``signoff run signoff/si_memory.toml --only drc,lvs`` passed DRC and LVS of the memory cell.

The table gives the code sweep of the extracted cell from ``signoff sim signoff/characterise.toml cell_codes --samples 0``, on commit a8d7c23 and on the patched copy. The fault check of the sign-off run above read the same largest steps on its own patched copy.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (nA)
     - Largest step, CS halved (nA)
     - Mean step, CS halved (nA)
     - Bank weight, CS halved (steps)
   * - tt
     - 81.6
     - 142.3
     - 127.5
     - 0.058
   * - tt_cold
     - 97.3
     - 169.5
     - 151.9
     - 0.058
   * - tt_hot
     - 54.7
     - 93.9
     - 84.1
     - 0.058
   * - ss_cold
     - 88.5
     - 154.3
     - 137.8
     - 0.061
   * - ss_hot
     - 55.8
     - 96.8
     - 86.4
     - 0.060
   * - ff_cold
     - 107.4
     - 186.8
     - 167.8
     - 0.057
   * - ff_hot
     - 51.5
     - 87.5
     - 78.8
     - 0.055
   * - ss_hot_low
     - 47.0
     - 81.5
     - 72.5
     - 0.062
   * - ss_cold_low
     - 72.6
     - 126.4
     - 112.6
     - 0.061
   * - ff_hot_low
     - 43.4
     - 73.8
     - 66.2
     - 0.057
   * - ff_cold_high
     - 126.0
     - 219.6
     - 198.0
     - 0.054
   * - ff_hot_cap_wcs
     - 47.6
     - 81.9
     - 73.7
     - 0.055
   * - ss_cold_cap_bcs
     - 96.7
     - 166.6
     - 148.7
     - 0.061

With CS halved every step grows by a factor of 1.70 to 1.75. The largest step passes 120 nA at tt and at the six cold corners, up to 219.6 nA at ff_cold_high, while the bank weight stays within 0.001 steps of the drawn cell's, so ``cell_bank_weight`` cannot see the fault. The drawn cell already fails ``cell_trim_step`` at ff_cold_high, where the step from code 7 to 8 reads 126.0 nA. The fault check therefore reports that the row fails without the fault too and counts the fault as not caught. ``signoff/pending`` lists the row with its figure and the fault until the row holds on the drawn cell. arbtrim's bank on the rail does not bring it in, as the section "The largest single step" sets out, since its unit and rail are those drawn.

The plan's design review, finding R22, read a bank weight of 0.49974 steps at ff_cold_high with one of bit 3's eight units removed, which passed the former limit of 0.5 steps and lies well past the 0.25 steps of the row now. That variant was not run in this project, and no planted fault covers it.

Solver tolerance
----------------

The case ``tolerance_worst_settling_corner`` of ``make checks`` takes the corner with the greatest ``cell_settling`` from the report of the sign-off run and runs ``cell_trim`` there again through ``signoff/tolerance.toml``, which differs from the sign-off configuration only in ``reltol=1e-6``. The two settling figures must lie within 0.005% of each other. The case ``tolerance_worst_droop_corner`` does the same for the corner with the greatest ``cell_droop_all`` and holds the two droop figures within 1 nA. In ``.ci/run`` on commit e129f5d the settling corner was ff_hot_cap_wcs, which read 0.07605% at ``reltol=1e-5`` and 0.07655% at ``reltol=1e-6``, and the droop corner ss_cold_low, which read 6.206 and 6.188 nA.

The sign-off ran at ``reltol=1e-4`` until the resized cell. In ``.ci/run`` on commit 0826c1e the same corner read 0.06775% there and 0.07645% at ``reltol=1e-5``, 0.0087 points apart, and the check failed. Every configuration that runs a bench therefore sets ``reltol=1e-5`` and the check compares it with ``reltol=1e-6``. The table gives the figures at the two fast hot corners. Those at ``reltol=1e-4`` come from the sign-off run on commit 0826c1e, apart from the droop at ff_hot_cap_wcs, which comes from ``signoff sim signoff/si_memory.toml cell_trim --samples 0`` on commit 9a973b9 with the same cell, those at ``reltol=1e-5`` from the sign-off run and the check on commit 9229d0d, and those at ``reltol=1e-6`` from ``signoff sim`` of ``cell_trim`` through a copy of ``signoff/tolerance.toml`` set to ``reltol=1e-6`` on commit 0826c1e, whose cell and bench are those of 9229d0d.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling, fall (%), 1e-4, 1e-5 and 1e-6
     - Droop (nA), 1e-4, 1e-5 and 1e-6
   * - ff_hot
     - 0.0426, 0.0503, 0.0504
     - 16.1, 20.7, 27.1
   * - ff_hot_cap_wcs
     - 0.0678, 0.0765, 0.0768
     - 16.0, 20.4, 26.8

The settling figure holds still from ``reltol=1e-5`` on. The droop read at 5 and 55 ns did not, because the output was still settling at 5 ns, so the figure depended on how finely the solver followed that tail. Read over the hold, the droop holds still as well. At ff_hot_cap_wcs the same two runs of commit e129f5d read 1.224 and 1.221 nA. The opening figure, a point on a transient with a time constant of about a nanosecond, moves with the tolerance (20.8 and 27.2 nA at ff_hot_cap_wcs, 0.19 and 1.71 nA at ss_cold_low), which is one reason that no row judges it.

Recompute deck
--------------

``benches/recompute_cell.sp`` measures the figures of ``cell_trim`` again in its own way. It keeps the input steering and the load and has its own clocks, windows and arithmetic. It finds the code by reading codes 0 and 15, interpolating where the offset crosses zero and walking from there until the sign turns, and it reads each code in the fourth normal period after the operating point. Each step runs five periods at the first input and then tracks the second for the normal 40 ns. Each reference steps 20 ns into the operating point's track, tracks the new input for a real 400 ns and then holds one output phase stretched to 70 ns, which also gives the droop between 2 ns averages centred 15 and 65 ns after the measured rise of ``phi2``, and the opening from the output 5 ns after the rise. The deck stops with a bench error if the measured phase is shorter than 69.5 ns. Held outputs are averaged from 20 to 45 ns into the output phase and are carried between transients at full precision.

The cases ``recompute_*`` of ``make checks`` run it through ``signoff/recompute.toml`` on the extracted cell at tt and ff_hot. They compare every figure with the ``cell_trim`` log of the same sign-off run, after matching that log's offset with the report's table. The table gives both in ``.ci/run`` on commit e129f5d.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, ``cell_trim``
     - tt, recompute
     - ff_hot, ``cell_trim``
     - ff_hot, recompute
   * - offset (nA)
     - -26.90
     - -26.92
     - -17.35
     - -17.41
   * - gain error (%)
     - 0.0364
     - 0.0374
     - 0.8004
     - 0.7983
   * - settling, rise (%)
     - 0.0095
     - 0.0079
     - 0.0121
     - 0.0108
   * - settling, fall (%)
     - 0.0113
     - 0.0099
     - 0.0504
     - 0.0482
   * - droop (nA)
     - 1.59
     - 1.52
     - 1.24
     - 1.15
   * - opening (nA)
     - 1.05
     - 1.46
     - 21.15
     - 18.62
   * - supply (uA)
     - 44.29
     - 44.39
     - 44.46
     - 44.55
   * - ``iin`` (V)
     - 0.330 to 0.585
     - 0.330 to 0.586
     - 0.263 to 0.554
     - 0.263 to 0.556
   * - code
     - 5
     - 5
     - 5
     - 5

The settling figures differ by up to 0.003 points, and ``cell_trim`` reads them high, which errs on the safe side. ``cell_trim`` steps in the second period after its operating point and the recompute deck in the sixth, so the history before the step differs. The test therefore holds the settling figures to a factor of 2 and to the direction of the step at ff_hot and only bounds them at tt. Each tolerance is stated with its reason in ``tests/checks/recompute.test``. The droop figures agree within 0.1 nA, inside the 1 nA that ``recompute_droop`` allows. Read at 5 and 55 ns, as both decks did before, they lay 2.6 nA apart at ff_hot on commit 9229d0d, and the case was a listed miss. The opening figures are printed and not compared, since a point on the opening transient moves with the solver's steps.

At ``reltol=1e-4``, in ``.ci/run`` on commit 0826c1e, the rise at ff_hot read 0.0171% from ``cell_trim`` and 0.0070% from the recompute deck, and the highest ``iin`` at tt 0.546 and 0.581 V, so ``recompute_settling`` and ``recompute_input_range`` failed as well. At ``reltol=1e-5`` both agree within their tolerances.

``tests/recompute_picks.test`` runs the recompute deck on the stub of the trim bench's tests and on a copy, ``tests/cases/picks/stub_cell_creep.spice``, whose input voltage creeps through the run, so that the extremes of ``iin`` can come from a step run alone. Its cases hold every printed figure and every offset that the search reads to a hand calculation. Offsets that bend away from a straight line make the walk move several codes up in one case and down in another, and two cases have no sign change at all. Two more cases cut the reference runs' output phase to 69.4 and 69.6 ns, either side of the deck's 69.5 ns limit. The shorter must stop with the bench error, and the longer must give the hand figures for its shorter phase.

The stub of ``tests/bench_picks.test`` checks the droop with a drift of known rate, since neither cell figure is steady enough to show a factor of 2.

Power-up
--------

``benches/power_up.sp`` ramps ``vdd`` from 0 V to its corner value over 1 us, with the clocks, the trim pins and the input steering scaled to the ramping supply. It holds zero input at the trim code given by the parameter ``code``, 8 by default, and reads the held output 38 to 48 ns into the output phase of each of the twelve periods after the ramp. Period 1 is the first whose track phase starts at the full supply. The reference is the held output at the same code from an operating point taken in the track phase, and ``settle_periods`` is the first period from which every later one lies within 20 nA of it. ``tests/power_up.test`` checks that pick on a stub cell whose start-up error is set per period, with the band entered, left and entered again, never entered, and just inside and outside 20 nA in both signs.

The deck runs on the schematic at code 8, its best code there. On the extracted cell a ramp from zero supply had not finished after 15 minutes of one core at either corner, so the extracted cell's start-up was not run. The table gives the held output less the reference from ``make characterise`` on commit 9229d0d.

.. list-table::
   :header-rows: 1

   * - Period
     - tt (nA)
     - ff_hot (nA)
   * - 1
     - -58.4
     - -31.4
   * - 2
     - -34.2
     - -21.4
   * - 3
     - -19.3
     - -13.3
   * - 4
     - -10.6
     - -8.2
   * - 5
     - -5.6
     - -4.6
   * - 6
     - -3.0
     - -2.7
   * - 7
     - -1.6
     - -1.8
   * - 8
     - -0.8
     - -1.0
   * - 9
     - -0.4
     - -0.3
   * - 10
     - -0.3
     - 0.0
   * - 11
     - 0.0
     - -0.2
   * - 12
     - 0.0
     - -0.1

The reference is -14.0 nA at tt and -32.6 nA at ff_hot. The held output comes within 20 nA of it from period 3 at both corners, against six to ten periods for the first layout, and within 1 nA from period 8 at tt and period 9 at ff_hot.

Layout
------

``layout/si_memory_cell.tcl`` draws the cell in Magic from the design file, 41.93 by 43.05 um. The bank is one diffusion strip with the 15 units in the middle, a fixed dummy finger at each end of them and a dummy poly finger closing each end of the strip. Each bit's units lie symmetrically about the centre, so every bit's centroid is at the centre. The NOR2 drivers stand in two rows above and below the strip, in n-wells on ``vrail`` at the left of each row. The fixed dummy's inverter and the trim inverters at the right of the bottom row, and the keeper and phase logic at the right of the top row, sit in wells on ``vdd`` 1.8 um away, fed by a metal2 riser beside the bank. ``vrail`` reaches the unit drivers through a metal2 riser at the left edge, fed on metal3 under the nmos band from MRS in that band and MRD in the pmos band above it. ``g`` leaves the strip on metal4 and runs to M1 and S1 in a slot of a vss plate on metal4, over a vss strip on metal3. M1's gate contact lies level with the strip, so the run has no drop to M1 and the metal3 strip stops short of the stack down to it. The capacitor's top plate joins the run through a stack beside the capacitor. DRC, LVS, extraction and LEF pass in ``signoff run``, and ``views/si_memory_cell.lef`` equals the LEF that ``make build`` writes.

The four planted faults that the fault check catches are caught on this layout, each in ``.ci/run`` on commit 9229d0d. ``dummy_at_switch_width`` draws the fixed dummy at twelve units, exactly S1's 1.8 um, all at the right end of the strip. ``bank_spacing_cut`` gives its three Gat.b errors and stays a 'tool:' row of ``signoff/pending`` until the delay element has a layout. The project's own fault ``storage_cap_halved`` keeps DRC and LVS clean and is not caught yet, as the section on the trim step and the halved capacitor sets out.

Run cost
--------

A trim run is eight transients, six of 100 ns and two of 175 ns, and the budget for one transient of the extracted cell is 1.5 s. The tt deck of the sign-off run in ``.ci/run`` on commit 7ccf235, whose step transients were 10 ns shorter, was run alone with ``ngspice -b`` three times on one core of an otherwise idle machine, at ``reltol=1e-5``, with ``rusage`` after each transient. A search transient took 1.65 to 2.32 s, a step transient 3.22 to 4.42 s, and the whole run 17.7 to 20.7 s. Every transient therefore misses the budget. At ``reltol=1e-4`` the same measurement on commit baa76af gave 0.90 to 1.23 s for a search transient and 2.15 to 2.67 s for a step transient, but that tolerance put the settling figure at ff_hot_cap_wcs 0.009 points low, as the solver tolerance section shows. The search already runs one period per code, and the step transients cannot lose their 70 ns output phase or their 40 ns track. In the work of commit e537412, at ngspice's default tolerance, a 100 ns transient of the first layout took 4.3 s without the KLU solver against 1.45 s with it.

``.ci/run`` on a clean clone of commit 7ccf235, held to two cores with ``taskset``, took 1106 s with the thirteen corners at ``reltol=1e-5``. ``signoff run`` took 896 s of it, the rows 668 s and the faults 227 s, and the project checks after it took 98 s. The rows now include the code sweep at every corner for ``cell_bank_weight`` and ``cell_trim_step``, the two faults on ``cell_offset`` run the thirteen corners again each, and ``storage_cap_halved`` runs the code sweep at the thirteen corners again. On commit baa76af, at ``reltol=1e-4`` and without the code sweep, the same run took 609 s, and ``signoff run`` 460 s. The sign-off run on commit a75643d, started with ``-j 2`` on a machine that other work shared, took 934 s for the rows and 846 s for the six faults.
