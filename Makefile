PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: build flow unit checks test characterise benchmark sizing clean

build: build/gds/si_memory_cell.gds build/lef/si_memory_cell.lef

# magic exits 0 even when its script fails, so each rule checks that its file was written
build/gds/si_memory_cell.gds: layout/si_memory_cell.tcl layout/draw.tcl designs/si_memory_cell.tcl cells/si_memory_cell.spice
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) layout/si_memory_cell.tcl </dev/null
	@test -s $@ || { echo "build: layout/si_memory_cell.tcl wrote no $@" >&2; exit 1; }

build/lef/%.lef: build/gds/%.gds layout/lef.tcl
	@mkdir -p build/lef
	rm -f $@
	CELL=$* $(MAGIC) layout/lef.tcl </dev/null
	@test -s $@ || { echo "build: layout/lef.tcl wrote no $@" >&2; exit 1; }

flow:
	bin/arbtrim all designs/si_memory_cell.tcl

unit:
	tclsh tests/run.tcl

# the solver tolerance check and the recompute deck against the last sign-off run, and the bank step against the code sweep
checks:
	tclsh tests/run.tcl tests/checks

test:
	$(MAKE) unit
	$(MAKE) build
	@start=$$(date +%s); \
	signoff run signoff/si_memory.toml; status=$$?; \
	echo "signoff run wall time: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); \
	$(MAKE) checks || status=1; \
	echo "project checks wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# signoff sim empties its output folder first, so each run keeps one of its own
characterise: build
	signoff sim signoff/characterise.toml switch_charge --schematic --samples 0 --out build/characterise/switch_charge
	signoff sim signoff/characterise.toml cell_codes --schematic --samples 0 --out build/characterise/cell_codes_schematic
	signoff sim signoff/characterise.toml cell_codes --samples 0 --out build/characterise/cell_codes
	signoff sim signoff/characterise.toml settling_reference --samples 0 --out build/characterise/settling_reference
	# hold_drift stops where the larger opening rings through zero between 5 and 6 ns, as at tt_hot,
	# ss_hot and ss_cold_low, since no single time constant describes it there
	signoff sim signoff/characterise.toml hold_drift --corner ff_hot,ss_hot_low,ff_hot_low,ff_hot_cap_wcs --samples 0 --out build/characterise/hold_drift
	# the power-up deck runs on the schematic, since on the extracted cell a ramp from zero supply
	# had not finished after 15 minutes of one core a corner
	signoff sim signoff/characterise.toml power_up --schematic --corner tt,ff_hot --samples 0 --out build/characterise/power_up

benchmark:
	tclsh doc/reports/sweep_benchmark.tcl -j $$(nproc) -j 2

sizing:
	tclsh doc/reports/sizing_report.tcl -j $$(nproc)

clean:
	rm -rf build runs
