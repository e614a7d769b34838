PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= .venv/bin/python
CONFIG := signoff/dorwell_sram.toml
COLUMN_CONFIG := signoff/column.toml
REPLICA_CONFIG := signoff/replica.toml
WELLBIAS_CONFIG := signoff/wellbias.toml
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BENCHES := macro cell_mc access sa_offset sa_hold wellbias power standby
CORNERS := tt ss ff sf fs
CORNER ?= tt

.PHONY: all check kit ctrl layout levels test pending signoff crossings macro-extracted power-split standby-split hold datasheet column_rw replica_rw macro $(BENCHES) clean

all: check

# KIT
kit:
	@test -f $(LIBERTY) || { echo "error: $(PDK) standard cells not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice || { echo "error: $(PDK) device models not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# LOGIC
build/rtl/sram_ctrl.v: rtl/sram_ctrl.sv | kit
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_liberty -lib $(LIBERTY); read_slang $<; synth -top sram_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; opt_clean; \
	  stat -liberty $(LIBERTY); write_verilog -noattr $@"

build/rtl/sram_ctrl.spice: build/rtl/sram_ctrl.v scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(CELLS_SPICE) $@

ctrl: build/rtl/sram_ctrl.spice

# LAYOUT
build/gds/column.gds: layout/column.tcl layout/bitcell.tcl layout/precharge.tcl layout/wdrv.tcl layout/senseamp.tcl | kit
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl > build/gds/column.log 2>&1 || { tail -20 build/gds/column.log; exit 1; }
	test -f $@

build/gds/replica.gds: layout/replica.tcl layout/bitcell.tcl layout/precharge.tcl | kit
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/replica.tcl > build/gds/replica.log 2>&1 || { tail -20 build/gds/replica.log; exit 1; }
	test -f $@

build/gds/wellbias.gds: layout/wellbias.tcl | kit
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wellbias.tcl > build/gds/wellbias.log 2>&1 || { tail -20 build/gds/wellbias.log; exit 1; }
	test -f $@

layout: build/gds/column.gds build/gds/replica.gds build/gds/wellbias.gds

# The datasheet's pictures of the drawn blocks
doc/column.png doc/replica.png doc/wellbias.png: doc/%.png: build/gds/%.gds scripts/layout_png.py
	klayout -zz -rd cell=$* -r scripts/layout_png.py

# LEVELS
levels:
	python3 scripts/gen_levels.py
	python3 scripts/gen_benches.py
	git diff --exit-code netlist/column.spice netlist/array.spice benches/macro.sp

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# Every open item, the project's own keys included, since signoff prints only keys with a colon.
pending:
	@echo "signoff/pending:"; cat signoff/pending

signoff: ctrl layout pending
	signoff run $(WELLBIAS_CONFIG)
	signoff run $(COLUMN_CONFIG)
	signoff run $(REPLICA_CONFIG)
	signoff run $(CONFIG)

check: kit ctrl layout levels test signoff

# CROSSINGS, OUTSIDE CI
crossings: ctrl layout
	python3 scripts/crossings.py

# WHOLE MACRO AT TT AND SS, OUTSIDE CI
# About 20 CPU-minutes a corner, run one after the other.
macro-extracted: ctrl layout
	bash scripts/macro_extracted.sh tt ss

# READ POWER BY PART, OUTSIDE CI
# The power bench at tt, then a copy of its deck with each part of the top level on its own
# supply (columns, sense enables, decoder, generator, logic).
power-split: ctrl layout
	signoff sim $(CONFIG) power --corner tt -j 1 --out build/power_split/run
	$(PYTHON) scripts/power_split.py build/power_split/run/spec/power/tt --out build/power_split
	git rev-parse --short HEAD > build/power_split/commit

# STANDBY CURRENT BY PART, OUTSIDE CI
# The standby bench at ff, 1.4 V, 70 C, then the same split of its current over its own window.
standby-split: ctrl layout
	signoff sim $(CONFIG) standby --corner ff --at vdd=1.4 --at temp=70 -j 1 --out build/standby_split/run
	$(PYTHON) scripts/power_split.py build/standby_split/run/spec/standby/ff_temp_70.0_vdd_1.4 --standby --out build/standby_split
	git rev-parse --short HEAD > build/standby_split/commit

# INPUT HOLD TIME, OUTSIDE CI
# The control logic at every corner, both supply ends and both temperatures, its inputs moving
# a set delay after the CLK edge (benches/hold.sp). A configuration beside the project's adds
# the bench.
hold: ctrl
	mkdir -p build/hold
	printf '%s\n' 'include = "signoff/dorwell_sram.toml"' 'name = "dorwell_sram_hold"' '' \
	  '[[bench]]' 'name = "hold"' 'deck = "benches/hold.sp"' > build/hold/dorwell_sram.toml
	signoff sim build/hold/dorwell_sram.toml hold --at vdd=1.4,1.95 --at temp=0,70 --out build/hold/run
	git rev-parse --short HEAD > build/hold/commit

# DATASHEET, OUTSIDE CI
# Rows and curves come from the output of `make signoff` (or SIGNOFF_RUNS= another run's
# build/signoff) and from the runs below.
DATASHEET_SUPPLIES := 1.4 1.6 1.8 1.95
SIGNOFF_RUNS ?= build/signoff

build/datasheet/access_vdd_%/spec/values.csv: build/rtl/sram_ctrl.spice build/gds/column.gds benches/access.sp
	nice -n 19 signoff sim $(CONFIG) access --corner ss --at vdd=$* --at temp=0 -j 1 --out build/datasheet/access_vdd_$*
	git rev-parse --short HEAD > build/datasheet/access_vdd_$*/commit

build/datasheet/share/share.txt: scripts/threshold_share.py cells/wellbias.spice cells/bitcell.spice netlist/pwell_load.spice | kit
	PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) nice -n 19 $(PYTHON) scripts/threshold_share.py --out build/datasheet/share
	git rev-parse --short HEAD > build/datasheet/share/commit

datasheet: $(foreach vdd,$(DATASHEET_SUPPLIES),build/datasheet/access_vdd_$(vdd)/spec/values.csv) build/datasheet/share/share.txt
	$(PYTHON) scripts/datasheet.py --signoff $(SIGNOFF_RUNS) --datasheet build/datasheet --doc doc

# ONE BENCH AT ONE CORNER
macro: ctrl layout
	signoff sim $(CONFIG) macro --corner $(CORNER)

column_rw: layout
	signoff sim $(COLUMN_CONFIG) column_rw --corner $(CORNER)

replica_rw: layout
	signoff sim $(REPLICA_CONFIG) replica_rw --corner $(CORNER)

$(filter-out macro,$(BENCHES)): ctrl layout
	@echo "$(CORNERS)" | tr ' ' '\n' | grep -qx "$(CORNER)" || { echo "error: unknown corner '$(CORNER)' (corners: $(CORNERS))"; exit 1; }
	signoff sim $(CONFIG) $@ --corner $(CORNER)

%:
	@echo "error: unknown target or bench '$@' (benches: $(BENCHES))"; exit 1

clean:
	rm -rf build
