Design review findings
======================

The design review of the plan raised seventeen findings, R1 to R17, the last seven after measurements of the memory cell, and a later review of the resized cell ten more, R18 to R27, which the last section gives. Each was fixed in the plan, and each needs a test or a run in this project. The table gives every finding's case and fix, the tests and runs that cover it, and whether each of them exists yet. Test names are cases of ``make unit`` or, where marked, of ``make checks``. Rows such as ``cell_droop`` are rows of ``signoff run signoff/si_memory.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 24 24 30 8

   * - Finding
     - Case
     - Fix
     - Covered by
     - Exists
   * - R1
     - The droop window ran from 52 to 102 ns while ``phi2`` falls at 97 ns, so the droop row read the output falling to zero.
     - Droop is read in its own transient with the output phase stretched, now to 70 ns, at plus and minus 10 uA, on the cell and on cell B of the delay element.
     - - ``droop_window_as_written``, ``droop_window_past_phase_end``, ``droop_window_just_inside_phase_end``, ``droop_window_short_output_phase``, ``droop_window_before_phase_start``, on a stub cell, against the output phase that the bench measures
       - the droop transient of ``cell_trim`` (row ``cell_droop``)
       - the droop transient of ``delay_trim`` (row ``delay_droop``)
     - - yes
       - yes
       - not yet
   * - R2
     - A 4/4 current source had no headroom at an output of 0.6 V, so J and the gain error moved with the output voltage.
     - M3 at 24/4 in equal fingers with a one-finger reference, cascode gates from bias legs that track the corner, and a bench load of a diode of M1's size fed by J.
     - - ``headroom_ff_hot``, ``headroom_ss_hot`` on ``benches/headroom.sp``
       - ``cell_trim`` at all seven corners (rows ``cell_gain_error`` and ``cell_droop``)
     - - yes
       - yes
   * - R3
     - An input current source left on the open input switch drove ``iin`` below ground or far above the supply, and SI conducted backwards.
     - Every bench and deck steers the input into a source at the track voltage while ``phi1`` is low, and the benches check that ``iin`` stays between 0 and 1.2 V.
     - - ``steering_removed``, ``steering_hold_minus_10ua``
       - rows ``cell_iin_min`` and ``cell_iin_max`` on the range that ``cell_trim`` prints
       - steering and the ``iin`` check in the decks that arbtrim writes, and ``arbtrim_steering_removed``
     - - yes
       - yes
       - yes
   * - R4
     - With both ports counted into the cell, a perfect cell read 200% gain error, and a search that assumed the sign of its slope walked to the wrong end.
     - ``iin`` counts positive into the cell and ``iout`` positive out of it, and every search takes its direction from the offsets at codes 0 and 15.
     - - ``search_sloping_down``, ``search_sloping_up``, ``search_zero_below_midpoint``, ``search_zero_above_midpoint``, ``search_zero_past_last_code``, ``search_zero_before_first_code`` on a stub cell
       - ``search_real_cell_inverts`` on the cell at tt
       - ``arbtrim_crossing_falling`` and ``arbtrim_crossing_rising``, arbtrim's crossing on tables that slope each way
       - ``check_falling_between_codes``, ``check_rising_between_codes``, ``check_falling_about_midpoint`` and ``check_rising_about_midpoint``, the direction and best code of ``arbtrim check`` on code tables that slope each way
       - ``delay_trim`` at tt
     - - yes
       - yes
       - yes
       - yes
       - not yet
   * - R5
     - At the starting sizes the hot corners held too much current at zero dummy width, so a bank that only adds charge had no crossing to reach.
     - S1 and the fixed dummy leave the held current low by two steps or more at code 0 on every corner, and ``bank`` and ``check`` stop on a corner without a positive crossing.
     - - ``cell_codes`` of ``signoff/characterise.toml`` on the schematic and the extracted cell at all thirteen corners (code 0 is 2.42 steps low or more after extraction)
       - ``arbtrim corners`` at the thirteen sign-off corners, in ``doc/reports/si_memory_cell_sizing.md``
       - ``arbtrim_table_no_sign_change``, a sweep with no crossing
       - ``bank_no_crossing``, ``bank_crossing_at_zero_width`` and ``corners_no_crossing_fails``
       - ``check_best_at_0`` and ``check_best_at_1``, where ``check`` refuses a corner that its bank barely reaches
     - - yes
       - yes
       - yes
       - yes
       - yes
   * - R6
     - A contacted unit gave up to twice the target step, and clock coupling to ``g`` could push the least corner off the bottom of the range.
     - The unit is the smallest contacted finger drawn, the step uses the steepest slope, the range is the spread plus four units, and ``check`` runs on the extracted netlist and refuses a best code of 0, 1, 14 or 15.
     - - ``sizes_design_and_netlist`` (a binary bank of whole units and a fixed dummy of whole units)
       - ``cell_codes`` and ``arbtrim check`` on the extracted cell, where the best code is 4 or 5 at every corner (``make sizing`` on commit 4d1d221), and ``cell_trim``, which searches its code at every corner and sample
       - ``bank_spread_just_inside``, ``bank_spread_just_past``, ``bank_step_just_under`` and ``bank_step_just_over``
       - ``arbtrim check`` on the netlist from ``signoff extract``, in ``check_extracted_tt`` and ``check_against_codes_tt`` and its twin at ff_cold_high of ``make checks``, and at the thirteen corners in ``doc/reports/si_memory_cell_sizing.md``
       - ``check_best_at_0`` to ``check_best_at_15``, ``check_half_step_inside`` and ``check_half_step_outside``
     - - yes
       - yes
       - yes
       - yes
       - yes
   * - R7
     - The gate of the current source moved by 10 mV during the track phase, which alone gave 1 to 1.6% settling error.
     - The gate of M3 is decoupled to ``vdd`` with about 4 pF of MOS capacitance, and the bias nodes count in the settling budget.
     - - row ``cell_settling`` at all corners
       - row ``delay_settling`` at all corners
     - - yes
       - not yet
   * - R8
     - Gate tunnelling of M1 at ff_hot used up the whole droop limit, and a larger M1 leaks in proportion.
     - Part of the storage capacitance may come from a MIM capacitor beside a smaller M1, and droop from the gate of M1 is held to 5 nA at ff_hot.
     - - row ``cell_droop`` at the three 125 C corners
       - row ``delay_droop`` at the three 125 C corners
       - the crossing run with the capacitor at both ends of its range
     - - yes
       - not yet
       - in part, as the corners ff_hot_cap_wcs and ss_cold_cap_bcs
   * - R9
     - An active ring clear of the poly and an exchange of bank fingers both gave netlists that LVS could not tell from the good one.
     - ``dummy_drain_source_short`` paints active over a finger's end cap, and ``bank_weights_reversed`` moves the trim signals at the drivers.
     - - the ``faults`` check with both patches
     - - yes
   * - R10
     - The first plan's simulations came to about 58 minutes on two cores before installs.
     - Every transient uses a 0.5 ns maximum step, a cell transient is budgeted at 1.5 s and a delay transient at 4.5 s, and the run count is kept in the plan.
     - - the wall time of ``signoff run``, printed by ``make test`` in every CI log
       - the measured cost in the run cost section of the memory cell document, and later in the datasheet
     - - yes
       - yes, for the memory cell
   * - R11
     - Cell B of the delay element held at code 8 added the gain errors of two cells trimmed far from their crossing, and the pattern misread values at tt and ff_cold.
     - The delay bench searches a lone cell first, sets B to its code and then searches A.
     - - ``delay_trim`` and ``delay_pattern`` at every corner
       - a test that B's code in the delay bench equals the lone cell's at tt
     - - not yet
       - not yet
   * - R12
     - The first periods after the operating point are not steady, and droop read in them came out several times too large.
     - No delay figure is read in the first four periods after the operating point.
     - - the recompute deck, which reads each figure in the fourth period or later and shows that ``cell_trim``'s step in its second period reads settling up to 0.008 points high
       - ``arbtrim check``, which takes code 0 from the third of three lead periods only when it lies within 2 nA of the second, and fails when code 0 read again after code 15 lies further from it, with ``check_lead_just_under``, ``check_lead_just_over``, ``check_return_just_under`` and ``check_return_just_over``
       - a run in the delay element's document that prints the droop of ten periods at ss_hot
     - - yes, for the memory cell
       - yes
       - not yet
   * - R13
     - At ngspice's default tolerance the settling figure at ff_hot read 0.0127%, where the same bench at ``reltol=1e-4`` read 0.083%.
     - Every configuration that runs a bench sets ``reltol=1e-5``. It set ``reltol=1e-4`` until the resized cell read 0.0678% at ff_hot_cap_wcs there and 0.0765% at ``reltol=1e-5``.
     - - ``tolerance_worst_settling_corner`` of ``make checks``, the worst settling corner again at ``reltol=1e-6`` within 0.005%
       - ``tolerance_agreement_limits``, ``tolerance_worst_corner_pick`` and ``tolerance_garbled_report``
     - - yes
       - yes
   * - R14
     - The cell fails at 1.08 V on the slow process, where the memory switch hardly conducts for plus 10 uA.
     - The supply and capacitor crossings are corners of the specification, and the cell is mended until every row holds there.
     - - every cell row of ``signoff run`` at the thirteen corners
     - - yes, and since the droop is read over the hold (R20) every cell row holds at the thirteen corners
   * - R15
     - The trim pins were driven at 1.0 V, so the trim inverters drew current and the supply figure read high, most at 1.32 V.
     - Every bench drives a set trim bit at ``vdd``.
     - - ``recompute_supply`` of ``make checks`` at tt and ff_hot
       - the supply figure of ``tests/bench_picks.test`` on a stub whose supply current is set per code
     - - yes
       - yes
   * - R16
     - After a ramp of ``vdd`` the held output took six to ten periods to come within 20 nA.
     - The datasheet gives the start-up time, and no row is set.
     - - ``benches/power_up.sp``, run by ``make characterise``, and the ``power_up_*`` cases of ``tests/power_up.test`` on a stub cell
       - the datasheet's start-up time
     - - yes, on the schematic
       - not yet, carried by the row ``doc:datasheet`` of ``signoff/pending``
   * - R17
     - Twelve of 28 small changes to the bench's arithmetic and picks passed every unit test and the bench at tt.
     - A recompute deck and bench pick tests check every figure a second way.
     - - ``recompute_offset``, ``recompute_gain_error``, ``recompute_settling``, ``recompute_droop``, ``recompute_supply``, ``recompute_input_range`` and ``recompute_code`` of ``make checks``, on the extracted cell at tt and ff_hot
       - ``bench_picks_rise_slower``, ``bench_picks_fall_slower``, ``bench_picks_search_highest`` and ``bench_picks_search_lowest`` on a stub cell, with every figure worked out by hand
       - the ``recompute_picks_*`` cases, the recompute deck on the same stub
       - ``runner_file_without_case`` and ``runner_case_ending_in_break``
       - the same checks for the delay element
     - - yes
       - yes
       - yes
       - yes
       - not yet

Second review
-------------

A second reading of the plan found two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 24 24 30 8

   * - Case
     - What was found
     - Fix
     - Covered by
     - Exists
   * - S1
     - The settling figure stepped only from minus to plus 10 uA, where M1 ends at 30 uA and is fastest. A cell too slow at 10 uA would pass.
     - The trim bench steps both ways, each against its own long-track reference, and reports the larger error.
     - - rows ``cell_settling``, ``cell_settling_rise`` and ``cell_settling_fall``
       - the same in ``delay_trim``
     - - yes
       - not yet
   * - S2
     - No port description said that the source on ``iin`` must be steered away while ``phi1`` is low, although every bench does so.
     - The port tables state the rule.
     - - the port table of the memory cell in the README
       - ``steering_removed``, which shows the failure without the steering
       - the port tables of the delay element and the datasheet
     - - yes
       - yes
       - not yet

Review of the resized cell
--------------------------

Before the layout was redrawn for the resized cell of commit 8a30553, a reviewer who had no part in the change ran the schematic against the specification and looked for faults. It ran ``cell_trim`` and ``cell_codes`` at the thirteen corners, 40 mismatch samples at tt, operating points of the tracking cell, and copies of the cell with single devices changed. It did not look at the extracted cell, at mismatch away from tt or at supply noise on ``vrail``. The table gives its findings, what was done, and the run or test that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 26 8

   * - Case
     - What was found
     - What was done
     - Covered by
     - Exists
   * - C1
     - ``cell_droop`` still misses at ss_hot_low, 14.7 nA on the schematic, because the output for plus 10 uA is still settling when the window opens and M4 has 0.145 V against a saturation voltage of 0.200 V. A 100 pF capacitor on ``vcp``, 4 um output switches and a wider MB4 did not bring every hot corner inside the limit.
     - Left to the part 2 issue on the output side. Most of that droop was the opening transient of the output phase (R20), and read over the hold the row holds, with 4.2 nA at ss_hot_low after extraction. M4's headroom at 1.08 V stays with the output side issues.
     - - row ``cell_droop``
     - - yes
   * - C2
     - At ff_hot with 30 uA M1 has 0.139 V against a saturation voltage of 0.327 V and M2 sits below saturation for minus 10 uA, so the regulated drain ``n1`` moves by 0.8 mV between track and hold and the gain error rises to 0.70%. The two saturation voltages add to 0.50 V while the low output sits at 0.27 V.
     - Not mended. The gain error meets its row at every corner after extraction, and a lower saturation voltage for M2 is left for the part 2 issue, which reworks the output headroom.
     - - row ``cell_gain_error``
     - - yes
   * - C3
     - ``charge_estimate_against_code_sweep`` failed, because the estimate still drove the bank units to ``vdd``.
     - ``benches/switch_charge.sp`` gives the unit's charge with its gate at ``vrail``.
     - - ``charge_estimate_against_code_sweep``, ``charge_formulas_at_tt``, ``charge_rail_at_supply``
       - ``charge_estimate_against_code_sweep_ff_hot``, listed in ``tests/misses`` with 1.26 codes against its one-code bound
     - - yes
       - yes, a listed miss
   * - C4
     - At ss_cold_low, with ``vrail`` at 0.557 V, a set unit's gate comes within 5 mV of the rail only 8.2 ns after ``phi1a`` falls, 3 ns into the output phase.
     - Kept, since no figure misses and the droop window opens 2 ns later. With MRS at 3/4, which draws 7.5 uA through MRD and lowers the rail, the output drifted by 165 nA over the window at ss_cold_low on the schematic, which is why the rail sits where it does.
     - - ``cell_trim`` at ss_cold_low, rows ``cell_offset``, ``cell_gain_error`` and ``cell_settling``
     - - yes
   * - C5
     - The memory cell document and the pending list still gave the figures and devices of the earlier cell, and the swept cell of the fine sweep tests carries the rail devices with no bank on ``vrail``.
     - The document and the pending list were brought up to date. The swept cell keeps the rail devices, whose 5 uA no sweep figure reads.
     - - this document and ``signoff/pending``
     - - yes

Review of the resized cell and the work ahead
---------------------------------------------

The plan's design review, in its section "Review of the resized cell and the work ahead", reviewed the resized cell again before the delay element and arbtrim's bank. By that document's account, two extracted cells were run as a delay element, a second simulation measured the extracted cell with its own decks, a random draw of design changes and twenty changes to the measuring code probed the rows and tests, and arbtrim was tried on bad input. Those runs were not repeated in this project, apart from the five changes of R25, which were applied again to a copy of it, and the halved capacitor of R22, which ran again on the extracted cell as a planted fault. The findings are R18 to R27. Those that the repairs of this review mend name their tests, and the others name the issue that takes them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 26 8

   * - Finding
     - Case
     - Fix
     - Covered by
     - Exists
   * - R18
     - Two extracted cells in series read 1.73% gain error at ff_hot_low, because the gain errors of the two cells add and M1 at 30 uA is in triode at the fast hot corners.
     - Each cell holds 0.6% or less with the next cell's input as load, from a hand budget of the output stack.
     - - the issue on the output side, part 1, which budgets and studies the stack, and part 2, which draws it
       - row ``delay_gain_error`` at thirteen corners
     - - not yet
       - not yet
   * - R19
     - The cell bench loads ``iout`` with a bare diode and leaves out the next cell's input transmission gate, which takes 0.18 V off M3 and M4 in the element.
     - The bench load gets a copy of the input transmission gate, clocked as the next cell's.
     - - the issue on the output side, part 1, with ``cell_trim`` at thirteen corners on the new load
     - - not yet
   * - R20
     - The droop was read at two points, 5 and 55 ns into the output phase, while the output still settled from the opening of the phase with about 20 nA to go at 5 ns.
     - ``cell_trim`` and the recompute deck read the droop as 2 ns averages centred 15 and 65 ns into an output phase stretched to 70 ns, and print the opening transient as ``opening_na``. The window's start is derived from the measured time constant in the memory cell document, section "Droop window".
     - - ``recompute_droop`` of ``make checks`` at tt and ff_hot
       - ``tolerance_worst_droop_corner`` of ``make checks``, the worst droop corner again at ``reltol=1e-6`` within 1 nA
       - ``benches/hold_drift.sp`` in ``make characterise``, the change of ``g`` over the window times the slope from ``g`` to the output, with the ``hold_drift_*`` cases on a stub cell
       - ``bench_picks_*``, ``recompute_picks_*``, ``droop_window_*`` and ``droop_opening_*`` on stub cells
     - - yes
       - yes
       - yes
       - yes
   * - R21
     - arbtrim's bank model drives each unit full swing, while the drawn units sit on ``vrail``, so ``bank`` as planned stops at tt.
     - ``corners`` at the thirteen sign-off points and a second sweep of a dummy driven through a NOR2 from the rail.
     - - ``bank_step_against_codes_tt`` and ``bank_step_against_codes_ff_cold_high`` (``make checks``), the bank's step against the mean step of the code sweep on the schematic within 10%
       - ``corners_and_bank_by_hand`` and the cases of ``arbtrim_bank.test``
       - the predicted code beside the code sweep's at the thirteen corners in ``doc/reports/si_memory_cell_sizing.md``
     - - yes
       - yes
       - yes
   * - R22
     - With the storage capacitor halved, every row held while the mean step at ff_cold_high went from 109.3 to 192.2 nA, since the bank weight is counted in mean steps. With one of bit 3's eight units removed, the bank weight read 0.49974 against its limit of 0.5 steps.
     - The own row ``cell_trim_step`` holds the largest step of either sign, ``step_largest_na`` of ``cell_codes``, to 120 nA at every corner, and ``cell_bank_weight`` is tightened to 0.25 steps. The planted fault ``storage_cap_halved`` draws CS at 15 x 7.5 um and must fail ``cell_trim_step``.
     - - ``codes_largest_step_first``, ``codes_largest_step_last``, ``codes_rising_largest_step_negative``, ``codes_two_equal_largest_steps`` and ``codes_largest_step_not_printed`` on a stub cell
       - row ``cell_trim_step``, which the drawn cell fails with 126.0 nA at ff_cold_high
       - row ``cell_bank_weight`` at 0.25 steps, 0.062 steps at worst
       - the ``faults`` check with ``storage_cap_halved``, whose largest step reads up to 219.6 nA but which counts as no catch while the drawn cell fails the row
       - the bank sizing of the arbtrim issue on corners, the estimate and the bank on the rail, which must bring the largest step under 120 nA
     - - yes
       - yes, not met and on ``signoff/pending``
       - yes
       - yes, not caught and on ``signoff/pending``
       - not yet
   * - R23
     - No row looked at the droop below 125 C, so a removed CB or a narrow MB2 raised the droop at the cold corners unseen.
     - The own row ``cell_droop_all`` holds the droop within 10 nA at all thirteen corners.
     - - row ``cell_droop_all``
     - - yes
   * - R24
     - A failed or interrupted arbtrim run lost the earlier one, a run folder that could not be written ended in a Tcl stack, and a sweep printed nothing until it ended.
     - Tools are checked before a folder is touched, each run is written beside the earlier one and replaces it only when it ends well, errors take one line, and each run prints its progress.
     - - ``arbtrim_tools_checked_first``, ``arbtrim_failed_run_keeps_earlier``, ``arbtrim_leftover_folders`` and ``arbtrim_interrupted``, each comparing the earlier run's files byte for byte
       - ``arbtrim_runs_is_a_file``, ``arbtrim_run_folder_not_writable`` and ``arbtrim_log_not_writable``
       - ``arbtrim_progress_count``, ``arbtrim_progress_width`` and ``arbtrim_help``
     - - yes
       - yes
       - yes
   * - R25
     - Five changes to the measuring code passed every test: the headroom deck's J movement halved and its larger-of-two pick made the smaller, the recompute deck's check of the stretched phase weakened by 10 ns, a flat step let through the sweep's reversal test, and the tie between the report's table and its log loosened a thousandfold.
     - Stub cases for each, tried against each change in a copy of the project.
     - - ``headroom_stub_rise_inside``, ``headroom_stub_fall_inside``, ``headroom_stub_rise_past`` and ``headroom_stub_fall_past`` for the first two
       - ``recompute_picks_stretched_phase_short`` and ``recompute_picks_stretched_phase_long_enough``
       - ``arbtrim_table_flat_step_falling`` and ``arbtrim_table_flat_step_rising``
       - ``report_tie_inside``, ``report_tie_past`` and ``report_tie_missing_or_garbled``
     - - yes
       - yes
       - yes
       - yes
   * - R26
     - With the dummy as long as the switch, the estimate reads half the switch width at every corner while the crossings move with the corner.
     - The estimate works out the share of the channel charge that reaches ``g`` from the switching parameter and the capacitances on ``d`` and ``g``, at every corner.
     - - ``arbtrim_estimate_by_hand``, the share, switching parameter and width at tt worked in the test from the operating point
       - the estimate beside the swept crossing at the thirteen corners in ``doc/reports/si_memory_cell_sizing.md``
     - - yes
       - yes
   * - R27
     - With the input on a behavioural source instead of the bench's switched 50 fF node, the trimmed offset moved by up to 37 nA, a third of a step, while the best code held.
     - The datasheet states the source that the trim assumes, and the delay element trims cell A with its real source.
     - - the datasheet's port table, carried by the row ``doc:datasheet`` of ``signoff/pending``
       - the delay element's trim bench
     - - not yet
       - not yet

Headroom run
------------

``benches/headroom.sp`` holds the cell in its output phase with ``phi1`` and ``phi1a`` low and ``phi2`` high, forces ``iout`` to 0.3 V and then 0.6 V, and prints J at both and their difference in nA. Left floating, the storage node settles at 0.15 to 0.3 V, where M1 at 125 C carries up to several microamperes and hides the current source. The deck therefore holds the node at 0 V in its operating point and prints its voltage, and the tests refuse a gate above 10 mV. At ss_hot J moves by more than the 20 nA limit, so ``headroom_ss_hot`` is listed in ``tests/misses`` with the measured figure.
