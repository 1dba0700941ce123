arbtrim
=======

arbtrim sizes the dummy switch of a switched-current memory cell. It reads a design file, writes SPICE decks and ngspice control scripts into run folders, runs them, and reads their results back. It follows the reference study "A Study on Width of Dummy Switch for Performance Improvement in Current Memory" (translated title), sections 3 and 4. The memory switch keeps its width, the dummy width is swept, the output minus the ideal output is tabulated, and the dummy width at which it crosses zero is interpolated.

Command
-------

``bin/arbtrim STEP DESIGN [-j N] [-corner NAME[,NAME...]] [-netlist FILE]`` runs one step on a design file. ``-j`` sets the most ngspice runs that go at once and defaults to the core count from ``nproc``. ``-corner`` picks corners of the design file. ``sweep`` takes one and defaults to ``sweep.corner``, and the other steps default to every corner. ``bin/arbtrim -h`` or ``--help`` prints the steps, the options and where the runs go, and exits with status 0. ``-netlist`` belongs to ``check`` alone and names the netlist that it simulates. ``make flow`` runs ``all`` on ``designs/si_memory_cell.tcl`` at its thirteen corners and is the main job.

.. list-table::
   :header-rows: 1

   * - Step
     - Runs
     - Prints
   * - ``estimate``
     - at each corner, two operating points of the cell beside copies of the memory switch, the storage capacitor and a bank unit, two small-signal points and a sweep of the unit's gate
     - the dummy width from the split of the channel charge and the overlap charge, and the ratio of a unit's charge on the rail, in one table for all corners and with the numbers behind it
   * - ``sweep``
     - one ngspice process at the corner that loops over the dummy widths
     - the table of output minus ideal output and its zero crossing
   * - ``corners``
     - the sweep at every corner, one process each, in parallel through the pool
     - the table of crossings and slopes, the least and greatest crossing and the steepest slope
   * - ``bank``
     - a second sweep at every corner with the dummy driven from the bank's rail
     - per corner the full-swing and rail slopes, the units needed, the step and the code at which the corner should cross, and the fixed dummy
   * - ``check``
     - at every corner one ngspice process that steps the trim code through 0 to 15 in one transient, on the netlist typed out from the design file or on the one given with ``-netlist``
     - the offset at every code and corner, and per corner the best code, its offset, the mean and largest step and the bank weight
   * - ``all``
     - ``estimate``, ``corners``, ``bank`` and ``check``
     - all four, and the estimate beside each swept crossing

The step ``emit`` is not written yet, so ``all`` checks the netlist typed out from the design file and says so before the check starts. Its row stays in ``signoff/pending``.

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
     - for each corner, the section of ``cornerMOSlv.lib`` (``models``), the section of ``cornerCAP.lib`` (``capacitor``), ``temp`` and the supply ``vdd``
   * - ``sweep``
     - the corner of ``sweep``, and the widths ``from``, ``to`` and ``step``, which must give 3 to 200 widths none narrower than the bank unit
   * - ``storage``
     - the storage ``node`` and the memory ``switch``, an NMOS device with its gate on ``phi1a`` and its source on the node
   * - ``devices``
     - each device's ``model``, ``w``, ``l``, ``ng`` where it has fingers, and ``pins``
   * - ``logic``
     - each gate instance's ``gate`` and ``pins``, where the cell has gates of its own
   * - ``gates``
     - the NMOS and PMOS sizes of ``inverter`` and ``nor2``
   * - ``bank``
     - the unit width ``unit_w`` and length ``l``, ``fixed_units``, the ``rail`` that drives the units, and the finger ``order`` of bits 0 to 3 along the strip, for a cell with a trim bank

``bank.l`` is the drawn length of every dummy finger. It sets the length of the fixed dummy and of the bank's units in the full cell, and of the swept dummy in the swept cell, so ``sweep`` tabulates dummies of that length. The estimate takes the dummy's effective length as the switch's plus the difference between ``bank.l`` and the switch's drawn length.

``bank.rail`` names the net that supplies the NOR2 driving each unit of the bank, so a set unit's gate rises to that net. In ``designs/si_memory_cell.tcl`` it is ``vrail``, which devices of the cell make below ``vdd``. Naming ``vdd`` drives the bank full swing. The reader checks only that it is a name, so the net has to be a port or be made by devices of the design file, as ``vrail`` is by MRD and MRS. The swept cell has no bank, so the rail plays no part in ``sweep`` or ``corners``. ``bank`` sweeps a dummy driven from it, and ``estimate`` reads its voltage to rate a unit driven from it. The reader requires the rail to be a port or a pin of a device or gate of the design file.

The corners of ``designs/si_memory_cell.tcl`` are the thirteen of the sign-off table, each with the supply and capacitor section of that table. The supply sets ``vdd`` and the clock and trim levels of every deck at the corner.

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

arbtrim types out the cell from the design file in two forms. The full cell adds the fixed dummy of ``fixed_units`` fingers with its inverter, one inverter per trim bit, and one unit and one NOR2 of ``phi1a`` and the inverted trim bit per unit of the binary bank. The test ``arbtrim_writes_the_cell`` holds it equal, instance by instance, to the committed ``cells/si_memory_cell.spice``. The swept cell, ``si_memory_cell_swept``, leaves out the bank and the trim ports and has one dummy finger of width ``{wd}`` in place of the fixed dummy, driven by the same inverter. The rail cell, ``si_memory_cell_rail``, is the swept cell with that finger driven by a NOR2 of ``phi1a`` and ground on the bank's rail, as a unit whose trim bit is set, and with no fixed dummy.

Runs
----

arbtrim makes ``runs/`` in the folder that it is started from. Each ngspice run has its own folder ``runs/DESIGN/STEP/CORNER/``, where DESIGN is the design file's name without its extension. A run is written into a fresh folder ``CORNER.new`` beside it. arbtrim copies the kit's ``.spiceinit`` into the fresh folder and writes the cell that the step simulates as ``cell.spice`` and the deck beside it. For ``sweep`` that is the swept cell. The deck loads the corner's section of ``cornerMOSlv.lib`` once, sets ``num_threads=1`` and ``rndseed=1``, and uses ``method=gear``, the KLU solver and ``reltol=1e-4``. It is plain SPICE with a control section, and ``ngspice -b sweep.sp`` in the folder runs it again by hand with ``PDK_ROOT`` and ``PDK`` set.

When the step ends well, with its results read and, for ``sweep``, its crossing found, the fresh folder takes the place of ``CORNER``. The earlier run first moves aside to ``CORNER.old``, because a folder cannot be renamed onto one that holds files, and is deleted once the fresh folder is in place. A run that fails stays in ``CORNER.new`` for its log, the message names that folder, and the earlier run in ``CORNER`` is left as it was. The next run of the step clears ``CORNER.new``. Where a kill between the two renames left ``CORNER.old`` and no ``CORNER``, it puts ``CORNER.old`` back first.

The kit and ngspice are looked for before any folder is touched. A missing kit is found when the design file is read and a missing ngspice right after, so neither changes an earlier run. A run folder or file that cannot be made, written or read ends the program with one ``arbtrim:`` line that names it.

A job pool starts at most ``-j`` runs at once and prints one line when each ends, with the step, the corner, the count and the time, such as ``sweep tt: run 1 of 1 finished (7.0 s)``. A sweep that goes on for more than 5 s prints the width that it has reached, such as ``sweep tt: width 0.7500 um, 5 of 12 (5.0 s)``, and again at most every 5 s. The clock decides only what is printed.

The output of ngspice goes to ``run.log``. A run fails when ngspice cannot be started, is killed, exits with a non-zero status or prints an error line, and the message names the step, the corner and the run folder. The decks end with status 1 and a line starting ``arbtrim error:`` when a measure fails, when a read window ends after the transient, or when ``iin`` leaves the range from 0 V to the supply. The window check is needed because ngspice averages a window that lies past the end of the run, or whose ends are reversed, as zero without reporting a failure. When one run fails, the pool starts no further runs, lets the running ones finish and then stops.

SIGINT stops arbtrim. It sends SIGTERM to each ngspice run that it started and waits for it to end, because ngspice in batch mode carries on after SIGINT. It then removes the fresh folders of the runs that had not ended, prints one line such as ``arbtrim: interrupted, stopped sweep tt, and runs/si_memory_cell/sweep/tt is as before``, and exits with status 130, the shell's convention for a program ended by SIGINT. An interrupt that arrives while a run is being started or while a fresh folder takes its place takes effect when that is done. arbtrim catches the signal through TclX, the Debian package ``tclx8.4``, and refuses to run without it.

Estimate
--------

When the memory switch opens it releases its channel charge Qch = W L Cox (Vclk - Vg - Vt) and the charge W Cov Vclk of each overlap, where Vclk is the corner's ``vdd``. The overlap charge on the storage side reaches ``g`` whole. The channel charge splits between ``g`` and the switch's drain ``d``, and a share x of it reaches ``g``. A dummy with both ends on ``g`` takes back its whole channel charge and two overlap charges when it turns on full swing. Setting x Qch + W Cov Vclk equal to the dummy's charge gives the dummy width. The charges use the effective width and length, and the printed dummy width is the drawn one.

Split of the channel charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The share follows the lumped model of charge injection in MOS switches. Half of the channel capacitance sits at each end of the switch, the gate falls linearly at U = Vclk / ``clock.edge_ns``, and the switch's conductance beta (V_HT - U t) falls with it to zero at t = V_HT / U, where V_HT is the overdrive before the edge. The ends carry the capacitances C_g and C_d to ground. The difference between the two end voltages obeys a first-order linear equation whose solution at the end of the edge is a Gaussian integral, and conservation of charge then gives the voltage of ``g``. With the switching parameter B and its scaled form z

::

   B = V_HT sqrt(beta / (U C_g))
   z = B sqrt((C_g + C_d) / (2 C_d))

the share is

::

   F = sqrt(pi) erf(z) / (2 z)
   x = F / 2 + (1 - F) C_g / (C_g + C_d)

Fast switching, with a small B, leaves the switch no time to conduct, so F tends to 1 and x to one half. Slow switching, with a large B, lets the switch share the charge out as the capacitances do, so F tends to 0 and x to C_g / (C_g + C_d). The share is therefore a weighted mean of its two limits, and F is the weight of the half-and-half split. The estimate prints the regime as fast when F is 0.5 or more and as slow otherwise. With equal capacitances the regime changes at B = 1.749.

Inputs
~~~~~~

The deck instantiates the cell without its dummies and bank, with ``g`` and ``d`` brought out as ports, which it writes as ``cell.spice`` in the run folder. The dummies are off when the switch opens, and leaving them out takes from C_g their junctions and the 3.1 fF of their overlaps in the full cell at the Cov of tt, 0.8% of C_g. A first operating point tracks zero input with ``phi1`` and ``phi1a`` high, ``phi2`` low, and the input steering and load of the sweep. It gives the voltages of ``g``, ``d`` and the rail. Sources at the voltages of ``g`` and ``d`` meet those nodes through 1e15 ohm while the cell tracks and through 1 ohm afterwards, when ``phi1a`` is set low. A second operating point is then the state in which the switch opens. In it ``vdd``, ``vss``, ``phi1`` (high), ``phi1a`` and ``phi2`` (both low) are held by their sources, ``ibias`` is fed by its current source, and ``iout`` by the load.

``iin`` is left to the cell. The input switch is on, but the bench's 50 fF source capacitor is set to zero. That capacitor belongs to the bench rather than the cell, and it lies behind the input switch, which conducted 0.95 mS at tt in a trial deck, so its time constant of 53 ps is about as long as the 48 ps that the memory switch takes to turn off and only part of it would take part in the split. ngspice's small-signal analysis also reads a closed ``sw`` element as open, so the capacitor would otherwise count or not by the version of ngspice.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source
   * - V_HT, Vt
     - ``vgt`` and ``vth`` of a copy of the switch with its gate at Vclk and both ends at the voltage of ``g``, where Vclk minus ``g`` minus Vt must agree with ``vgt`` within 1 mV
   * - beta
     - ``gds`` of the same copy, at zero drain-source voltage, over V_HT
   * - Cox, Cov
     - the intrinsic gate capacitance of the same copy over its effective width and length, and the mean of the source overlap capacitances of that copy and of one with its gate at ground, over the effective width
   * - C_g, C_d
     - minus the imaginary part of the current of the source that holds ``g`` or ``d`` in the second state, over 2 pi f, at 100 MHz with the other source at zero signal
   * - storage capacitor
     - the same reading of a copy of the design's one two-pin device on ``g``, ``CS`` in the memory cell, alone between a source at the voltage of ``g`` and ground
   * - rail
     - the voltage of ``bank.rail`` in the first operating point

The reading of C_g or C_d includes the capacitance to the other node. At tt a trial deck read C_d as 40.8, 40.0 and 40.1 fF at 1, 10 and 100 MHz, and C_g as 385.0 to 385.1 fF. The deck reads each node at 10 MHz as well. A capacitance of zero or below fails the step, and so does a reading at 10 MHz more than 25% away from the one at 100 MHz, since a conductance in parallel leaves the imaginary part alone and only a resistance in series, behind which part of the capacitance hides, moves it with the frequency. The node ``d`` of the memory cell read within 0.5% at both frequencies at tt, and that of the plain cell below within 11% at its nine corners. A trial of the deck at 100 MHz and 1 GHz read the memory cell's ``d`` as 40.1 and 48.4 fF at tt, so 100 MHz stays the frequency of the reading. A conductance of zero or below also fails the step, and so does a design with more than one two-pin device on the storage node. A design with none, such as the plain cell, stores on the gate of its memory transistor alone, and its storage capacitor reads zero.

Bank unit on the rail
~~~~~~~~~~~~~~~~~~~~~

A set unit of the bank turns on with its gate rising from 0 to the rail instead of Vclk. At tt the rail lies at 0.753 V, below the 0.912 V of ``g`` plus the switch's threshold, so the strong-inversion formula would give a unit on the rail no channel charge. The deck therefore sweeps the gate of a copy of one unit, ``bank.unit_w`` by ``bank.l`` with both ends at the voltage of ``g``, from 0 to Vclk in 120 steps. At each step it prints the gate's capacitance to source and drain, which is the model's intrinsic ``cgg`` less ``cgb`` plus the two overlap capacitances ``cgsol`` and ``cgdol``, since the PSP model leaves the overlaps out of ``cgg``. The charge up to a voltage is the trapezoid sum of that capacitance, and the estimated rail ratio is the charge up to the rail over the charge up to Vclk. A row of zero capacitance or below fails the step, and so does a rail outside the sweep. A design without ``bank`` has no unit, and the estimate prints no rail and no ratio.

Results
~~~~~~~

``bin/arbtrim estimate designs/si_memory_cell.tcl -j 2`` printed this table on commit 6aa49f1. The thirteen runs took 4.3 s of wall time and 7.0 s of processor time, from 0.3 to 0.9 s each.

.. list-table::
   :header-rows: 1

   * - Corner
     - B
     - Regime
     - Share
     - C_g (fF)
     - C_d (fF)
     - Width (um)
     - Rail ratio
   * - tt
     - 0.3232
     - fast
     - 0.5639
     - 385.07
     - 40.14
     - 0.9028
     - 0.5539
   * - tt_cold
     - 0.2822
     - fast
     - 0.5511
     - 385.16
     - 39.71
     - 0.8993
     - 0.5386
   * - tt_hot
     - 0.3478
     - fast
     - 0.5662
     - 392.71
     - 44.78
     - 0.9050
     - 0.5945
   * - ss_cold
     - 0.1629
     - fast
     - 0.5182
     - 384.01
     - 40.09
     - 0.8921
     - 0.5281
   * - ss_hot
     - 0.2435
     - fast
     - 0.5361
     - 387.59
     - 43.24
     - 0.8958
     - 0.5791
   * - ff_cold
     - 0.4223
     - fast
     - 0.6006
     - 386.49
     - 39.30
     - 0.9156
     - 0.5498
   * - ff_hot
     - 0.4388
     - fast
     - 0.5924
     - 398.51
     - 47.43
     - 0.9162
     - 0.6370
   * - ss_hot_low
     - 0.1228
     - fast
     - 0.5094
     - 387.57
     - 44.97
     - 0.8908
     - 0.5634
   * - ss_cold_low
     - 0.0405
     - fast
     - 0.5012
     - 384.02
     - 40.62
     - 0.8900
     - 0.5014
   * - ff_hot_low
     - 0.3202
     - fast
     - 0.5534
     - 398.51
     - 48.83
     - 0.9017
     - 0.6074
   * - ff_cold_high
     - 0.5628
     - fast
     - 0.6510
     - 386.49
     - 38.81
     - 0.9367
     - 0.5771
   * - ff_hot_cap_wcs
     - 0.4213
     - fast
     - 0.5936
     - 432.27
     - 47.43
     - 0.9165
     - 0.6370
   * - ss_cold_cap_bcs
     - 0.1706
     - fast
     - 0.5180
     - 350.27
     - 40.09
     - 0.8920
     - 0.5281

Every corner switched fast. The share runs from 0.5012 at ss_cold_low, where the switch conducts least, to 0.6510 at ff_cold_high, and the width from 0.8900 to 0.9367 um. The rail ratio runs from 0.5014 at ss_cold_low to 0.6370 at ff_hot and ff_hot_cap_wcs.

At tt the estimate printed these figures behind its row.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - storage node ``g``, drain ``d``
     - 0.41704 V, 0.41704 V
   * - threshold
     - 0.49489 V
   * - overdrive
     - 0.28806 V
   * - switch conductance, beta
     - 0.83777 mS, 2.9083 mA/V2
   * - C_g, C_d
     - 385.07 fF, 40.137 fF
   * - storage capacitor ``CS``
     - 339.9 fF
   * - switching parameter B
     - 0.32319
   * - weight F of the half-and-half split
     - 0.84255
   * - share x
     - 0.56386
   * - Cox
     - 8.7506 fF/um2
   * - Cov
     - 0.60132 fF/um
   * - switch effective width and length
     - 1.82 um, 0.071154 um
   * - switch charge to ``g``
     - 0.18407 fC channel, 1.3133 fC overlap
   * - dummy charge per um of width
     - 0.17936 fC channel, 1.4432 fC overlap
   * - dummy width
     - 0.9028 um
   * - rail
     - 0.75263 V
   * - unit charge
     - 0.13883 fC on the rail, 0.25064 fC full swing
   * - rail ratio
     - 0.55389

The test ``arbtrim_estimate_by_hand`` runs the step at tt, works the share, B and the width from the values in ``run.log``, and requires the printed ones to agree within 0.2%. The test ``arbtrim_estimate_share_against_lumped_model`` integrates the model's two differential equations in 4000 Runge-Kutta steps at B = 1 and holds the closed form to them within 1e-5, with C_g above C_d and below it.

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

The crossing lies at 0.9367 um, with a slope of -792.8 nA/um between 0.90 and 1.05 um, and ``sweep`` gave the same on commit 6aa49f1. The estimate of 0.9028 um at tt on that commit lies 3.6% below it. A single finger of 0.9367 um is 6.24 units of 0.15 um. The bank of the full cell cannot be read against this width, because its units swing only to ``vrail`` and move less charge than a full-swing finger, as the memory cell document works out.

The error grows with the input at every width, because the held current moves by the charge error times gm over the storage capacitance and gm rises with the current in M1. It is 430 nA at minus 10 uA and 769 nA at plus 10 uA at the narrowest dummy.

Fine sweep
----------

``tests/cases/fine_sweep/fine_sweep.sp`` is a deck written by hand apart from arbtrim. It holds its own copy of the cell without the bank, ``tests/cases/fine_sweep/cell.spice``, and sweeps the dummy width at tt from 0.6 to 1.2 um in steps of 0.0375 um, a quarter of the unit. Each width runs one period at zero input from a tracked operating point. The test ``fine_cell_is_the_cell_without_bank`` holds the copy to the committed cell outside its bank, and ``fine_sweep_against_arbtrim`` requires arbtrim's crossing at tt to lie within one unit width of the fine one. The fine deck crossed zero at 0.9200 um when it was written, 0.0004 um from arbtrim's crossing, and at 0.9339 um in ``.ci/run`` on commit 9229d0d, 0.0028 um from arbtrim's 0.9367 um.

Corners
-------

``corners`` runs the sweep deck at every corner, each in its own process that loads the corner's model section once, all through the job pool. Each corner's table must pass the same checks as ``sweep``. A corner that fails them keeps its fresh folder for inspection, its row in the corner table reads ``none``, and the step fails with one line per such corner once all have ended. The corner table ``runs/DESIGN/corners/crossings.csv`` holds each corner's crossing, slope and the two widths around the crossing. Its first line names the design file and a CRC-32 of its text, so that ``bank`` refuses a table that another version of the design file made.

The least and greatest crossing are a plain minimum and maximum over the table, and the steepest slope is the greatest by magnitude. A tie goes to the corner listed first in the design file.

Bank
----

The fixed dummy is a whole number of units, two below the least crossing rounded down to whole units, and is driven full swing. Every crossing must be a number above zero. A corner with no crossing or a crossing at zero width stops the step, because a bank that only adds charge cannot reach it.

The units of the bank are driven through NOR2 gates from the cell's rail, so a set unit's gate rises only to the rail and moves less charge than a full-swing finger, by a ratio that changes with the corner. ``bank`` therefore runs the sweep again at every corner on the rail cell and takes the rail slope between the same two widths that lie around the corner's full-swing crossing. Both slopes must have the same sign, and a rail slope of zero stops the step. A corner needs its distance from the fixed dummy, in full-swing width, times the ratio of the full-swing slope to the rail slope, in units, which is the code at which it should cross. Its step is the unit times its rail slope. A design whose rail is ``vdd`` drives the bank full swing and skips the second sweep.

The codes of all corners must lie from 2 to 13, so that 15 units leave two spare at each end, and the largest step must be 120 nA or less. Otherwise ``bank`` prints its table and stops. For the range it gives the switch width that would bring the spread of codes within 11, since the crossings scale with the switch width. For the step it runs the estimate at the corner of the largest step and gives the storage capacitance that would bring the step to 120 nA, since the step scales with one over the capacitance on the storage node. The table goes to ``runs/DESIGN/bank/bank.csv``. Its ``drawn_code`` column counts codes from the fixed dummy that the design file draws rather than the sized one, so that it can stand beside the code sweep of the drawn cell.

``doc/reports/si_memory_cell_sizing.md``, written by ``make sizing``, gives the thirteen-corner table, the estimate beside each crossing, the bank, the predicted codes beside those of the code sweep on the schematic, the check on the typed-out and on the extracted netlist, a plot of the swept error against dummy width with the drawn bank's codes marked, a plot of the offset against code on the extracted netlist, and the wall time of ``all`` at one job and at the core count. The project check ``bank_step_against_codes_tt`` and its twin at ff_cold_high in ``make checks`` require the bank's step to agree with the mean step of ``benches/cell_codes.sp`` on the schematic within 10%.
Check
-----

``check`` simulates the whole cell with its bank at every trim code. Without ``-netlist`` it types the full cell out from the design file, with the fixed dummy that the design file draws. With ``-netlist`` it copies the named file into each run folder. The file must define a subcircuit with the design's name and exactly the design's ports, in any order, and the instance follows the order of its ``.subckt`` line. This is how it runs on ``build/extracted/si_memory_cell.spice``, which ``signoff extract signoff/si_memory.toml si_memory_cell`` writes after ``make build``.

Each corner is one transient in one ngspice process, at zero input, with the clocks, input steering and load of the sweep deck. The trim code stays at 0 for three lead periods, then steps through 1 to 15, one period each, and returns to 0 for a last period, nineteen periods in all. A set bit is driven at the corner's supply. Each code is set halfway through the high time of ``phi1a``, while the cell tracks, because every unit's NOR2 holds its gate low then and the change puts no charge on ``g``. The held output is averaged over the read window of every period and printed with the period and the code.

The deck sets ``reltol=1e-5``, as the sign-off benches do, and not the ``1e-4`` of the other decks. In a trial deck of the same form outside the project, on the extracted cell of commit a57ef88 at ff_cold_high, the held offset at code 0 read from 532.9 to 541.0 nA over eight periods at ``1e-4`` and from 535.05 to 535.76 nA at ``1e-5``.

No figure is taken from a period that has not been shown to be settled. Code 0 is read in all three lead periods, and its figure is the third reading, which must lie within 2 nA of the second. The return to code 0 after code 15 is the largest change in the sequence, and its reading must lie within 2 nA of that figure, which shows that one period is enough for a code. A corner that fails either test fails the check.

Each corner is then judged on its sixteen offsets.

* The direction comes from the offsets at codes 0 and 15, and a bank that gives both the same offset fails.
* Every step between neighbouring codes must go in that direction, so that the offset is monotone in the code.
* The best code is the one whose offset is least in magnitude, the lower code on a tie. It fails at 0, 1, 14 or 15, because wiring capacitance from a clock to ``g`` moves every code by about one per 0.2 fF and the drawn cell must keep that room.
* The offset at the best code must not exceed half the mean step, a fifteenth of the offset between codes 0 and 15. A bank whose steps around the crossing are uneven can fail this although the offset is monotone.
* The largest step is the greatest magnitude of a step between neighbours, the lower code on a tie. The bank weight is worked as ``benches/cell_codes.sp`` works it, for each bit the mean of its step over the eight codes where it is clear, against its binary weight in mean steps, and the largest deviation, the lower bit on a tie.

All corners are judged before the step fails, and the tables are written either way. ``runs/DESIGN/check/offsets.csv`` holds the offset at every code and corner, and ``check.csv`` each corner's best code and figures and the two settling readings. The first line of both names the netlist and a CRC-32 of its text.

The project check ``check_against_codes_tt`` and its twin at ff_cold_high in ``make checks`` run ``benches/cell_codes.sp`` through ``signoff sim`` on the extracted cell, then ``check`` on the netlist that ``signoff sim`` simulated, and require the offsets to agree within 2 nA at every code. The two decks differ in how they reach each code, since ``cell_codes`` starts every code from its own operating point and reads its first period. Run by hand on the extracted cell of commit a57ef88 before the test was written, they agreed within 0.4 nA at tt and within 1.3 nA at ff_cold_high, at code 10. The test prints the largest difference at each corner. ``check_figures_against_codes_tt`` and its twin compare the mean and largest step and the bank weight in the same way, and ``check_extracted_tt`` requires the best code at tt to be the code of ``cell_codes`` nearest zero.

In ``make sizing`` on commit 4d1d221 the check passed at all thirteen corners on both netlists. On the typed-out netlist the best code is 7 or 8 at every corner. On the extracted netlist it is 4 at tt_hot, ss_hot and ss_hot_low and 5 elsewhere, and the largest step is 125.5 nA, from code 7 to 8 at ff_cold_high, where bit 3 takes over from bits 0 to 2. ``check`` sets no bar on the step itself, which the own row ``cell_trim_step`` of the sign-off holds to 120 nA. The nearest to its half-step bar is tt_hot on the extracted netlist, whose best code leaves 23.2 nA against a mean step of 48.9 nA.

Designs without a bank
----------------------

A design file may leave out ``bank`` and ``logic`` and describe a cell with one dummy and no trim, as the reference study's cell has. The reader then refuses trim ports and does not ask for ``nor2`` in ``gates``. The swept cell is written as for the memory cell, with one dummy of the switch's drawn length driven by an inverter of ``phi1a``, and ``sweep`` and ``corners`` run on it unchanged. ``bank`` prints that the design has no bank to size, ``check`` that it has no bank to check, and both exit with status 0. ``estimate`` runs on it as well and prints no rail ratio.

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

At the thirteen corners, with the pool at 8 runs on 8 cores, ``corners`` took 28.1 s of wall time, ``bank`` 35.8 s and ``estimate`` 1.4 s in ``make sizing`` on commit 8295d84, so ``corners`` and ``bank`` together took 63.9 s. An earlier run on commit 17e4e68 took 30.8 s and 34.9 s and gave the same figures. Each loads the models once per corner, one process for each corner's sweep. The benchmark above was not run again for the thirteen corners.

``all``, with ``check`` on the typed-out netlist, took 90.4 s of wall time at the thirteen corners with the pool at 8 runs and 584.7 s at 1 run, and ``check`` on the extracted netlist took 109.5 s at 8 runs, all in ``make sizing`` on commit 4d1d221. ``check`` loads the models once per corner. By the progress lines of those runs its nineteen periods took 20 to 26 s a corner on the typed-out netlist at 8 runs, and 43 to 58 s on the extracted one, so the thirteen corners fill the pool of 8 twice.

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
     - the estimate at tt worked by hand, the share at its two limits in both orders of C_g and C_d and against the lumped model integrated in the test, the regime either side of its limit, an operating point with a missing and with a garbled value, capacitances and a conductance of zero and below, a reading at 10 MHz just inside and just past a quarter either side of the one at 100 MHz, the unit's charge on a made-up curve, a rail above the unit's sweep, and unit rows missing, garbled and out of place
   * - ``arbtrim_corners.test``
     - the corner table as written, with a line missing, a line that cannot be parsed, ``nan`` for a slope, another design file's checksum, no table, and a subset of corners, the least, greatest and steepest picks on unequal values in both orders, a rising slope steeper than the falling ones, and ties, and ``corners`` and ``bank`` through a stand-in for ngspice that crosses at known widths, worked by hand, with a corner that has no crossing and with a table of another design file
   * - ``arbtrim_bank.test``
     - the fixed dummy from the least crossing, no crossing, a crossing at zero width, no room below the least crossing, a rail slope of zero and of the wrong sign, codes and step worked by hand, a greatest code just inside and just past 13, a step just under and just over 120 nA, the switch width and storage capacitance that the step gives when it stops, worked by hand, the least and greatest code and the largest step in both orders and with ties, and the rail slope read from a table and missing from it
   * - ``arbtrim_plain.test``
     - the plain cell as committed, its sweep at tt against its own table, ``bank`` on it, trim ports without a bank and a bank without ``nor2``, and the sweep at ss_cold, listed as a miss
   * - ``arbtrim_check.test``
     - best code and direction on tables that slope down and up with the zero either side of a midpoint, a code out of order each way, a flat pair, equal ends, fifteen offsets and ``nan``, a best code at each of 0, 1, 2, 13, 14 and 15, the half step just inside and just outside, the best code, largest step, bank bit and corner picks on unequal values in both orders and with ties, the bank weight worked by hand, rows missing, repeated, extra, out of order, garbled, ``nan``, short and absent, code 0 just under and just over 2 nA apart in the lead and after code 15, netlists with ports in another order, over continuation and comment lines, with parameters and in upper case, with another name, defined twice, with a port missing or extra and missing altogether, the trim sequence and levels, the read windows and the tolerance of the deck, and whole runs through a stand-in for ngspice that passes, that is not monotone at one corner, that prints a garbled row and that is given a netlist, ``-netlist`` refused by the other steps, and a design without a bank
   * - ``arbtrim_flow.test``
     - ``all`` at tt and ff_cold_high, its progress lines, the corner, bank and check tables, the run files, and the check's summary as its last line
   * - ``fine_sweep.test``
     - the fine sweep against arbtrim, its cell copy, and its own table parser and interpolation
