arbtrim
=======

arbtrim sizes the dummy switch of a switched-current memory cell. It reads a design file, writes SPICE decks and ngspice control scripts into run folders, runs them, and reads their results back. It follows the reference study "A Study on Width of Dummy Switch for Performance Improvement in Current Memory" (translated title), sections 3 and 4. The memory switch keeps its width, the dummy width is swept, the output minus the ideal output is tabulated, and the dummy width at which it crosses zero is interpolated.

Command
-------

``bin/arbtrim STEP DESIGN [-j N] [-corner NAME]`` runs one step on a design file. ``-j`` sets the most ngspice runs that go at once and defaults to the core count from ``nproc``. ``-corner`` picks a corner of the design file and defaults to ``sweep.corner``. ``bin/arbtrim -h`` or ``--help`` prints the steps, the options and where the runs go, and exits with status 0. ``make flow`` runs ``all`` on ``designs/si_memory_cell.tcl`` at tt and is the main job.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - Prints
   * - ``estimate``
     - an operating point of the cell and of two copies of the memory switch at the corner
     - the dummy width from channel and overlap charge, with the numbers behind it
   * - ``sweep``
     - one ngspice process at the corner that loops over the dummy widths
     - the table of output minus ideal output and its zero crossing
   * - ``all``
     - ``estimate`` and then ``sweep``
     - both, and the estimate beside the swept crossing

The steps ``corners``, ``bank``, ``emit`` and ``check`` are not written yet, and ``all`` says so when it ends. Their rows stay in ``signoff/pending``.

A refused design file, a bad argument, a missing ngspice, a run folder that cannot be made or written, or a failed run ends the program with exit status 1 and a message on standard error that starts with ``arbtrim:``. SIGINT ends it with status 130, as the section on runs describes. An error inside arbtrim itself ends it with status 2 and the Tcl stack.

Design file
-----------

A design file is a list of keys, each followed by one value, which is also a Tcl dictionary. arbtrim evaluates it in a safe interpreter in which every key is a command that records its value and no other command exists, so a value cannot run code. An unknown key, a missing key, a key given twice or a value of the wrong kind stops the program with one message that names the file and the key, as in ``designs/x.tcl: key devices.M1.w: expected positive (a positive number), got 'wide'``. Nested keys are named with dots. The kit must lie under ``$PDK_ROOT``, and the models, corner sections and devices that the file names must be in it. All of this is checked before any run folder is touched.

Widths and lengths are in um, currents in uA and times in ns.

.. list-table::
   :header-rows: 1

   * - Key
     - Holds
   * - ``name``
     - the subcircuit name
   * - ``process``
     - ``kit``, the ``nmos`` and ``pmos`` devices, and ``vdd``
   * - ``ports``
     - the subcircuit's ports in order
   * - ``bias``
     - the reference current ``reference_ua``, the full-scale input ``input_ua``, and ``track_v``, the voltage to which the bench steers the input while ``phi1`` is low
   * - ``load``
     - the diode that loads ``iout``, its ``w`` and ``l``, and ``current_ua``, the current that feeds it
   * - ``clock``
     - ``period_ns``, ``edge_ns``, the rise and fall of ``phi1``, ``phi1a`` and ``phi2``, and ``read_ns``, the window in each period over which the held output is averaged, which must lie inside ``phi2``
   * - ``corners``
     - for each corner, the section of ``cornerMOSlv.lib`` (``models``), the section of ``cornerCAP.lib`` (``capacitor``) and ``temp``
   * - ``sweep``
     - the corner of ``sweep``, and the widths ``from``, ``to`` and ``step``, which must give 3 to 200 widths none narrower than the bank unit
   * - ``storage``
     - the storage ``node`` and the memory ``switch``, an NMOS device with its gate on ``phi1a`` and its source on the node
   * - ``devices``
     - each device's ``model``, ``w``, ``l``, ``ng`` where it has fingers, and ``pins``
   * - ``logic``
     - each gate instance's ``gate`` and ``pins``
   * - ``gates``
     - the NMOS and PMOS sizes of ``inverter`` and ``nor2``
   * - ``bank``
     - the unit width ``unit_w`` and length ``l``, ``fixed_units``, the ``rail`` that drives the units, and the finger ``order`` of bits 0 to 3 along the strip

``bank.l`` is the drawn length of every dummy finger. It sets the length of the fixed dummy and of the bank's units in the full cell, and of the swept dummy in the swept cell, so ``sweep`` tabulates dummies of that length. The estimate takes the dummy's effective length as the switch's plus the difference between ``bank.l`` and the switch's drawn length.

``bank.rail`` names the net that supplies the NOR2 driving each unit of the bank, so a set unit's gate rises to that net. In ``designs/si_memory_cell.tcl`` it is ``vrail``, which devices of the cell make below ``vdd``. Naming ``vdd`` drives the bank full swing. The reader checks only that it is a name, so the net has to be a port or be made by devices of the design file, as ``vrail`` is by MRD and MRS. The swept cell has no bank, so the rail plays no part in ``estimate`` or ``sweep``.

Each corner's name becomes a run folder, so it may hold only letters, digits, underscores and hyphens.

Ports
-----

The reader refuses a design file whose ``ports`` lack any of the ports below, the trim ports only where the design has a bank. They may come in any order.

.. list-table::
   :header-rows: 1

   * - Port
     - Use in the decks
   * - ``vdd``
     - supply, at ``process.vdd``
   * - ``vss``
     - ground
   * - ``iin``
     - input, fed by the input source while ``phi1`` is high
   * - ``iout``
     - output, loaded by the diode of ``load``
   * - ``phi1``
     - input phase
   * - ``phi1a``
     - gate of the memory switch
   * - ``phi2``
     - output phase
   * - ``ibias``
     - reference, from which a source draws ``bias.reference_ua``
   * - ``trim0`` to ``trim3``
     - trim bits of the bank, left out of the swept cell

Cell netlists
-------------

arbtrim types out the cell from the design file in two forms. The full cell adds the fixed dummy of ``fixed_units`` fingers with its inverter, one inverter per trim bit, and one unit and one NOR2 of ``phi1a`` and the inverted trim bit per unit of the binary bank. The test ``arbtrim_writes_the_cell`` holds it equal, instance by instance, to the committed ``cells/si_memory_cell.spice``. The swept cell, ``si_memory_cell_swept``, leaves out the bank and the trim ports and has one dummy finger of width ``{wd}`` in place of the fixed dummy, driven by the same inverter.

Runs
----

arbtrim makes ``runs/`` in the folder that it is started from. Each ngspice run has its own folder ``runs/DESIGN/STEP/CORNER/``, where DESIGN is the design file's name without its extension. A run is written into a fresh folder ``CORNER.new`` beside it. arbtrim copies the kit's ``.spiceinit`` into the fresh folder and writes the swept cell as ``cell.spice`` and the deck beside it. The deck loads the corner's section of ``cornerMOSlv.lib`` once, sets ``num_threads=1`` and ``rndseed=1``, and uses ``method=gear``, the KLU solver and ``reltol=1e-4``. It is plain SPICE with a control section, and ``ngspice -b sweep.sp`` in the folder runs it again by hand with ``PDK_ROOT`` and ``PDK`` set.

When the step ends well, with its results read and, for ``sweep``, its crossing found, the fresh folder takes the place of ``CORNER``. The earlier run first moves aside to ``CORNER.old``, because a folder cannot be renamed onto one that holds files, and is deleted once the fresh folder is in place. A run that fails stays in ``CORNER.new`` for its log, the message names that folder, and the earlier run in ``CORNER`` is left as it was. The next run of the step clears ``CORNER.new``. Where a kill between the two renames left ``CORNER.old`` and no ``CORNER``, it puts ``CORNER.old`` back first.

The kit and ngspice are looked for before any folder is touched. A missing kit is found when the design file is read and a missing ngspice right after, so neither changes an earlier run. A run folder or file that cannot be made, written or read ends the program with one ``arbtrim:`` line that names it.

A job pool starts at most ``-j`` runs at once and prints one line when each ends, with the step, the corner, the count and the time, such as ``sweep tt: run 1 of 1 finished (7.0 s)``. A sweep that goes on for more than 5 s prints the width that it has reached, such as ``sweep tt: width 0.7500 um, 5 of 12 (5.0 s)``, and again at most every 5 s. The clock decides only what is printed.

The output of ngspice goes to ``run.log``. A run fails when ngspice cannot be started, is killed, exits with a non-zero status or prints an error line, and the message names the step, the corner and the run folder. The decks end with status 1 and a line starting ``arbtrim error:`` when a measure fails, when a read window ends after the transient, or when ``iin`` leaves the range from 0 V to the supply. The window check is needed because ngspice averages a window that lies past the end of the run, or whose ends are reversed, as zero without reporting a failure. When one run fails, the pool starts no further runs, lets the running ones finish and then stops.

SIGINT stops arbtrim. It sends SIGTERM to each ngspice run that it started and waits for it to end, because ngspice in batch mode carries on after SIGINT. It then removes the fresh folders of the runs that had not ended, prints one line such as ``arbtrim: interrupted, stopped sweep tt, and runs/si_memory_cell/sweep/tt is as before``, and exits with status 130, the shell's convention for a program ended by SIGINT. An interrupt that arrives while a run is being started or while a fresh folder takes its place takes effect when that is done. arbtrim catches the signal through TclX, the Debian package ``tclx8.4``, and refuses to run without it.

Estimate
--------

When the memory switch opens it releases its channel charge W L Cox (Vclk - Vg - Vt) and the charge W Cov Vclk of each overlap. Half of the channel charge and one overlap charge are taken to reach ``g``. A dummy with both ends on ``g`` takes back its whole channel charge and two overlap charges. Setting the two equal gives the dummy width.

The deck first finds ``g`` in an operating point of the swept cell tracking zero input. It then biases two copies of the switch with both ends at that voltage, one with its gate at the supply and one with its gate at ground, and prints the model's operating point. Cox is the intrinsic gate capacitance of the copy that is on, over its effective width and length. Cov is the mean of the source overlap capacitance of the two copies, over the effective width. Vt is the threshold of the copy that is on. The charges use the effective width and length, and the printed dummy width is the drawn one.

``make flow`` at tt gave these figures on commit 9229d0d.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - storage node ``g``
     - 0.41704 V
   * - threshold
     - 0.49489 V
   * - overdrive
     - 0.28806 V
   * - Cox
     - 8.7506 fF/um2
   * - Cov
     - 0.60132 fF/um
   * - switch effective width and length
     - 1.82 um, 0.071154 um
   * - switch charge to ``g``
     - 0.16322 fC channel, 1.3133 fC overlap
   * - dummy charge per um of width
     - 0.17936 fC channel, 1.4432 fC overlap
   * - dummy width
     - 0.8900 um

The test ``arbtrim_estimate_by_hand`` runs the step, works the same formula from the operating point in ``run.log``, and requires the printed width to agree within 2%. It also holds the printed Cox and Cov to the values that it works out.

Sweep
-----

The swept cell is driven as in the trim bench. The clocks start in the track phase, so that the operating point is a tracked state, the input is switched to a source at the track voltage while ``phi1`` is low, and ``iout`` is loaded by a diode of M1's size fed by J. For each width the control script runs ``alterparam wd`` and ``reset`` and one transient of four periods. The first period is a lead-in at zero input, and the next three hold zero, minus 10 and plus 10 uA. The held output is averaged over ``clock.read_ns`` of each of the three periods. The output is counted positive out of the cell, so the ideal output is the negative of the input.

The table holds the width, the input and the output minus the ideal output in nA. It is written as ``table.csv`` and ``table.txt`` in the run folder and printed. At zero input it must be monotone in the width with exactly one sign change. Otherwise the step fails and names what it found, no sign change, more than one, or a reversal with the two widths on either side. The crossing is the linear interpolation between the two widths on either side of zero.

``make flow`` at tt on commit 9229d0d gave this table.

.. list-table::
   :header-rows: 1

   * - Width (um)
     - -10 uA (nA)
     - 0 uA (nA)
     - 10 uA (nA)
   * - 0.15
     - 429.6
     - 626.9
     - 769.2
   * - 0.30
     - 349.4
     - 511.0
     - 623.1
   * - 0.45
     - 268.7
     - 391.6
     - 477.3
   * - 0.60
     - 187.7
     - 271.4
     - 330.3
   * - 0.75
     - 106.3
     - 151.1
     - 182.9
   * - 0.90
     - 24.4
     - 29.1
     - 34.8
   * - 1.05
     - -57.8
     - -89.8
     - -113.0
   * - 1.20
     - -140.3
     - -211.0
     - -259.9
   * - 1.35
     - -223.0
     - -332.5
     - -407.5
   * - 1.50
     - -307.1
     - -454.4
     - -555.0
   * - 1.65
     - -389.9
     - -576.3
     - -702.9
   * - 1.80
     - -473.2
     - -698.5
     - -852.0

The crossing lies at 0.9367 um, with a slope of -792.8 nA/um between 0.90 and 1.05 um. The estimate of 0.8900 um lies 5.0% below it. A single finger of 0.9367 um is 6.24 units of 0.15 um. The bank of the full cell cannot be read against this width, because its units swing only to ``vrail`` and move less charge than a full-swing finger, as the memory cell document works out.

The error grows with the input at every width, because the held current moves by the charge error times gm over the storage capacitance and gm rises with the current in M1. It is 430 nA at minus 10 uA and 769 nA at plus 10 uA at the narrowest dummy.

Fine sweep
----------

``tests/cases/fine_sweep/fine_sweep.sp`` is a deck written by hand apart from arbtrim. It holds its own copy of the cell without the bank, ``tests/cases/fine_sweep/cell.spice``, and sweeps the dummy width at tt from 0.6 to 1.2 um in steps of 0.0375 um, a quarter of the unit. Each width runs one period at zero input from a tracked operating point. The test ``fine_cell_is_the_cell_without_bank`` holds the copy to the committed cell outside its bank, and ``fine_sweep_against_arbtrim`` requires arbtrim's crossing at tt to lie within one unit width of the fine one. The fine deck crossed zero at 0.9200 um when it was written, 0.0004 um from arbtrim's crossing, and at 0.9339 um in ``.ci/run`` on commit 9229d0d, 0.0028 um from arbtrim's 0.9367 um.

Designs without a bank
----------------------

A design file may leave out ``bank`` and ``logic`` and describe a cell with one dummy and no trim, as the reference study's cell has. The reader then refuses trim ports and does not ask for ``nor2`` in ``gates``. The swept cell is written as for the memory cell, with one dummy of the switch's drawn length driven by an inverter of ``phi1a``, and ``sweep`` and ``corners`` run on it unchanged. ``bank`` prints that the design has no bank to size and exits with status 0. On commit 87cb834 ``estimate`` ends on such a design with an internal error, because it takes the dummy's length from ``bank.l``.

``tests/cases/plain/plain_cell.tcl`` is a plain uncascoded second-generation cell of this kind. M1 of 2/1 um holds the charge on its own gate, with no storage capacitor, and a 2/2 um PMOS mirrored from a 2/2 um PMOS diode on ``ibias`` supplies J of 20 uA. The memory switch S1 is 0.5/0.13 um, and the input and output gates are single NMOS switches of 2/0.13 um. The track voltage of 0.49 V lies at the gate of M1 tracking zero input at tt, 0.4933 V in an operating point. ``phi1a`` falls 1 ns before ``phi1`` rather than 2 ns, because ``d`` floats between the two edges while the input still drives it, and with 2 ns the input at ss rose past the supply at the narrowest dummy. The sweep runs from 0.15 to 0.35 um in steps of 0.02 um.

``bin/arbtrim corners`` on the nine corners at ``-j 2`` on commit 87cb834 stopped at ss_cold after 9.5 s, with three runs not started. There the input gate cannot pass plus 10 uA into ``d`` at 0.59 V, the operating point puts ``iin`` at 1.79 V, and the deck ends with ``iin left 0 to vdd``. The test ``arbtrim_plain_sweep_at_ss_cold`` is listed as a miss for it. The other eight corners, run with ``-corner`` in 17.0 s, gave this table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossing (um)
     - Slope (nA/um)
   * - tt
     - 0.2457
     - -11524.6
   * - tt_cold
     - 0.2469
     - -13835.8
   * - tt_hot
     - 0.2415
     - -8637.2
   * - ss
     - 0.2456
     - -10526.7
   * - ss_cold
     - none
     - none
   * - ss_hot
     - 0.2390
     - -7960.1
   * - ff
     - 0.2439
     - -12341.0
   * - ff_cold
     - 0.2451
     - -14929.7
   * - ff_hot
     - 0.2421
     - -8931.2

The crossings lie within 0.008 um of each other, near half the switch width, and each falls between 0.23 and 0.25 um. The slope at tt is about 15 times the memory cell's, mostly because the small gate of M1 is all that stores the charge.

Cost
----

The sweep at tt, twelve widths of one 400 ns transient each in one process, took 7.0 s of wall time in ``make flow`` on commit 946c198, before the cell was resized. The estimate took 0.2 s. ``doc/reports/sweep_benchmark.md``, made by ``make benchmark`` on commit d5d3511 for the resized cell, runs the nine corners both ways with the same twelve widths, three timed passes of each, and ``bin/arbtrim sweep`` itself beside them. One process per corner loaded the models 9 times, and one process per width 108 times. At a pool limit of 2 the first took a median of 60.4 s of wall time and 111.5 s of ngspice processor time, and the second 69.5 s and 137.2 s, about 0.26 s of processor time for each extra load. At a limit of 8 the nine processes of the first could not fill the pool evenly and it took 18.9 s against 14.5 s. ``bin/arbtrim sweep`` at tt took 10.1 s at a limit of 8 and 11.6 s at 2, of which 0.06 to 0.08 s were spent outside ngspice. The three passes of a row spread by 10 to 21% of the least. Both ways gave the same table at every entry in every pass, so ``reset`` carries nothing from one width to the next.

Tests
-----

The tests of arbtrim are the cases in ``tests/arbtrim_*.test`` and ``tests/fine_sweep.test``. Where a real run would be slow or could not fail on cue, a shell script in ``tests/cases/stand_in/`` stands in for ngspice. One prints the rows of a sweep that crosses zero at 0.93 um for the widths of its deck, and another leaves its process id in the run folder and sleeps, so that the test can send SIGINT to arbtrim meanwhile. The case for a sweep folder without write permission runs as root in ``.ci/run``, where permission bits do not stop writes, and there the sweep folder is a plain file instead.

.. list-table::
   :header-rows: 1

   * - Test file
     - Covers
   * - ``arbtrim_design.test``
     - the design file as committed, an unknown key at the top and nested, a missing key at the top and nested, a word, a fraction and ``nan`` where numbers belong, the made-up kit ``nokit``, corner names with a dot and with a slash, a key given twice, a command in a value, a read window outside ``phi2``, and run folders left as they were when ``estimate``, ``sweep`` or ``all`` refuses each of these
   * - ``arbtrim_netlist.test``
     - the full cell against ``cells/si_memory_cell.spice``, a netlist with one width changed, which the comparison must catch, and the swept cell against the full one
   * - ``arbtrim_sweep.test``
     - crossings on tables that slope down and up, a table just past monotone with one reversal of 1 nA, two equal neighbours at zero input in a falling and in a rising table, two sign changes, none, a missing row, a line that cannot be parsed, ``nan`` in a row, a width other than the design's, the deck's corner, thread count, seed and width loop, and its clocks, input steering and load against the trim bench
   * - ``arbtrim_runs.test``
     - ngspice missing from ``PATH`` and a kit folder that is empty, a run that fails, a SIGINT while ngspice runs, and the folders that a kill leaves, each compared byte for byte with the earlier run, ``runs`` as a plain file, a sweep folder that takes no entries and a ``run.log`` that refuses writes, a run that is killed, a run that exits with status 3 and no error line, a measure that fails, a read window past the end of the run, the input left unsteered, the progress lines, their count and the widths of a long sweep, ``-h`` and ``--help``, the limit of the job pool, and bad arguments
   * - ``arbtrim_estimate.test``
     - the estimate worked by hand, and an operating point with a missing and with a garbled value
   * - ``arbtrim_plain.test``
     - the plain cell as committed, its sweep at tt against its own table, ``bank`` on it, trim ports without a bank and a bank without ``nor2``, and the sweep at ss_cold, listed as a miss
   * - ``arbtrim_flow.test``
     - ``all`` at tt, its progress lines, the summary and the table files
   * - ``fine_sweep.test``
     - the fine sweep against arbtrim, its cell copy, and its own table parser and interpolation
