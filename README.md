# arbtrim

arbtrim sizes the dummy switch of a switched-current memory cell on the IHP SG13G2 process and gives the cell a 4-bit trim bank. The method follows "A Study on Width of Dummy Switch for Performance Improvement in Current Memory" (translated title), sections 3 and 4. It fixes the width of the memory switch, sweeps the width of the dummy, and takes the width at which the held output equals the ideal output. arbtrim is a Tcl 8.6 program started as `bin/arbtrim`. It estimates the dummy width from the switch's charge and the share of it that reaches the storage node, sweeps it at every corner of the design file, and sizes a fixed dummy and a binary bank that cover the spread of the crossings. Writing the netlist and the Magic script from that sizing and simulating every code at every corner are not written yet.

Two blocks prove the method. The memory cell `si_memory_cell` is a cascoded second-generation current memory. Its NMOS memory transistor carries the bias current plus the input current while `phi1a` is high, and the charge on its gate holds that current after the memory switch opens. While `phi2` is high the cell delivers the held current minus the bias at `iout`. Input current counts positive into `iin` and output current positive out of `iout`, so the ideal output is the negative of the input. A fixed dummy driven to the supply and a bank of dummy transistors on the storage node, each driven by its own NOR2 of `phi1a` and the inverted trim bit from a rail that the cell makes below the supply, return the charge that the memory switch releases. The netlist is `cells/si_memory_cell.spice`, and its devices, sizes and connections are in the design file `designs/si_memory_cell.tcl`, from which arbtrim types out the same cell.

The one-clock delay element `si_delay_element` will hold two memory cells. The first tracks on `phi1` and drives the second during `phi2`, which drives the output during the next `phi1`. Each cell inverts, so the element does not, and the offsets of the two cells largely cancel. The delay element is not designed yet.

## Memory cell ports

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.2 V and ground |
| `iin` | input | input current, positive into the cell, read while `phi1` is high |
| `iout` | output | output current, positive out of the cell, valid while `phi2` is high |
| `phi1` | input | input phase |
| `phi1a` | input | memory switch phase, falls before `phi1` |
| `phi2` | input | output phase |
| `trim0` to `trim3` | input | static trim code, `trim3` the most significant bit |
| `ibias` | input | reference current drawn out of the cell |

The cell does not steer its input. While `phi1` is low the input switch is open, and a source left on `iin` pulls the pin below ground or above the supply, turns the switch on backwards and takes current from the held output. The source must therefore be switched to a node at the track voltage, about 0.45 V, whenever `phi1` is low, as every bench here does. The delay element will take its input in the same way and carry the same rule in its port table.

The memory cell's figures hold for an input source with 50 fF or less on its node, the capacitance that the trim bench puts there. With 100 fF the settling after a step to minus 10 uA fails its row at ff_hot_cap_wcs. They hold with `iout` loaded as the next cell's input loads it, which the trim bench models with a diode of M1's size fed by J. The held current follows the voltage at `iout`, and with `iout` held at 0.3 V the gain error fails its row at ss_cold_low.

## arbtrim

`bin/arbtrim STEP DESIGN [-j N] [-corner NAME[,NAME...]] [-netlist FILE]` runs one step on a design file, and `bin/arbtrim -h` lists the steps and options. Each ngspice run has its own folder under `runs/DESIGN/STEP/CORNER/` in the current folder, and at most `-j` of them go at once (the default is the core count). A run is written beside the earlier one and takes its place only when the step ends well, so a failed or interrupted run leaves the earlier one whole.

| Step | What it does |
|---|---|
| `estimate` | the dummy width from the share of the switch's channel charge that reaches the storage node and its overlap charge, and the charge of a bank unit on the rail against full swing, from ngspice operating points and small-signal readings at every corner |
| `sweep` | the reference method at one corner: the dummy width swept, the output minus the ideal output tabulated at minus 10, 0 and plus 10 uA, and the zero crossing interpolated |
| `corners` | the sweep at every corner of the design file, one ngspice process each, with the least and greatest crossing and the steepest slope |
| `bank` | the fixed dummy and the step of the 4-bit bank, from the corner table and a second sweep at every corner with the dummy driven from the cell's rail as a set unit is |
| `check` | the offset at every trim code and corner on the netlist typed out from the design file, or on another netlist such as the extracted one that `signoff extract` writes, with the best code, the largest step and the bank weight per corner; it fails when the offset is not monotone in the code, when the best code leaves more than half a step, or when a best code is 0, 1, 14 or 15 |
| `all` | `estimate`, `corners`, `bank` and `check`, and the estimate beside each swept crossing |

`make flow` runs `all` on `designs/si_memory_cell.tcl` at its thirteen corners, ends with the check table, and is the main job. `make sizing` runs the same steps, `check` on the extracted cell and the code sweep on the schematic, and writes `doc/reports/si_memory_cell_sizing.md` with its two plots. `doc/arbtrim.rst` describes the design file, the decks, the method and the results.

## Set-up

The project needs these tools on `PATH`, and the kit under `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`).

| Tool | Use |
|---|---|
| `tclsh` 8.6 with tcllib and TclX | arbtrim and the unit tests |
| `ngspice` | the benches and the simulation tests |
| `magic` | the layout scripts, extraction and LEF |
| `klayout` | the kit's DRC and LVS decks, run by `signoff` |
| `make` | the build and test targets |
| `/usr/bin/time` | the unit tests and `make benchmark` |
| `strace` | `make benchmark` |
| `gnuplot` | the plots of `make sizing` and their unit tests |
| `signoff` | the sign-off of both blocks |

On Debian, `apt-get install tcl tcllib tclx8.4 time make gnuplot-nox` brings Tcl, `make`, `/usr/bin/time` and gnuplot, and `make benchmark` also needs the package `strace`. arbtrim uses TclX to catch SIGINT. ngspice, Magic, KLayout and `signoff` come with the machine. The Makefile and the test runner set `PDK=ihp-sg13g2` for ngspice, and each simulation runs in its own folder with a copy of the kit's `.spiceinit`.

## Build and test

| Command | What it does |
|---|---|
| `make flow` | arbtrim `all` on the memory cell at its thirteen corners, ending with the check table, the main job |
| `make test` | the unit tests, then `make build`, then `signoff run signoff/si_memory.toml` and `make checks`, each with its wall time |
| `make build` | `build/gds/si_memory_cell.gds` from `layout/si_memory_cell.tcl`, and `build/lef/si_memory_cell.lef` from that GDS |
| `make unit` | the unit tests alone |
| `make checks` | the project checks that need a sign-off report or a second simulation: the solver tolerance check and the recompute deck against the last `signoff run`, arbtrim's bank step against the code sweep on the schematic at tt and ff_cold_high, and arbtrim's `check` against the code sweep on the extracted cell at the same corners |
| `make characterise` | the switch charge estimate, the code sweep on the schematic and on the extracted cell, the check of the settling reference, and the power-up deck on the schematic at tt and ff_hot, from `signoff/characterise.toml`, each into its own folder under `build/characterise/` |
| `make benchmark` | the reference sweep at every corner with one ngspice process per corner and with one per width, and `bin/arbtrim sweep` at its one corner, each traced once and timed three times at pool limits of `nproc` and 2, written to `doc/reports/sweep_benchmark.md`, with `strace` counting the model loads. `tclsh doc/reports/sweep_benchmark.tcl -j 2 -corner tt` is a short trial run at one corner |
| `make sizing` | arbtrim's `all` on the memory cell at one job and at `nproc` jobs, `check` on the extracted cell, and the code sweep on the schematic at every corner, written with two PNG plots to `doc/reports/si_memory_cell_sizing.md` by `doc/reports/sizing_report.tcl` |
| `make clean` | removes `build/` and `runs/` |

Magic exits 0 even when its script fails, so each build rule checks that its file was written and stops with a message that names the script otherwise.

## Documents

`doc/arbtrim.rst` describes arbtrim, its design file, its decks and runs, the estimate, the sweep, the corners, the bank and the check, and its tests. `doc/memory_cell.rst` describes the memory cell as built, the hand calculation of its dummy and unit sizes, its trim range, the trim bench, its signed-off figures and the cost of a run. `doc/design_review.rst` lists the findings of the plan's reviews and the tests and runs that cover them.

## Sign-off

`signoff` judges the built project against the specification in `signoff/si_memory.toml`, which includes the locked limits in `signoff/si_memory.limits.toml`. The last line of its output is the verdict. A block is signed off only when that line reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and it is not a sign-off. The pending list may only lose rows, or gain rows whose reason begins with `tool:`.

The project runs at `reltol=1e-5`, which every simulation that `signoff` runs for it sets through the `[spice]` options of its configuration. `signoff/tolerance.toml`, the solver tolerance check, runs the same trim bench at `reltol=1e-6`, and `signoff/recompute.toml` runs the recompute deck `benches/recompute_cell.sp`. Both serve `make checks` and sign nothing off.

## Unit tests

`tclsh tests/run.tcl` runs every `tests/*.test` file and ends with the line `N passed, N failed`. `tclsh tests/run.tcl tests/checks` runs the project checks in the same way, and a file may also be named on the command line to run it alone. Each test is a named case. A case listed in the `misses` file of its folder, one line with its name and then the reason, still runs and is printed as a miss, but does not count as failed. A listed case that passes is reported so that its row can be removed. Any other failure, a test file that cannot be loaded or defines no case, or a case that ends in `break` or `continue`, makes the runner exit non-zero.

Simulation cases run ngspice under `runs/tests/CASE/`, one thread each. Inputs that the tests write by hand are in `tests/cases/`.

`.ci/run` installs the Debian packages, checks that the other tools are present, runs `make test` with an empty home folder, and prints `signoff/pending`.
