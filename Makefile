PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= .venv/bin/python
CONFIG := signoff/dorwell_sram.toml
LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
BENCHES := macro cell_mc access sa_offset wellbias power standby
CORNERS := tt ss ff sf fs
CORNER ?= tt

.PHONY: all check kit ctrl levels test signoff macro $(BENCHES) clean

all: check

# KIT
kit:
	@test -f $(LIBERTY) || { echo "error: $(PDK) standard cells not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f $(PDK_ROOT)/$(PDK)/libs.tech/combined/sky130.lib.spice || { echo "error: $(PDK) device models not found under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# LOGIC
build/rtl/sram_ctrl.v: rtl/sram_ctrl.sv | kit
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang $<; synth -top sram_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	  stat -liberty $(LIBERTY); write_verilog -noattr $@"

build/rtl/sram_ctrl.spice: build/rtl/sram_ctrl.v scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(CELLS_SPICE) $@

ctrl: build/rtl/sram_ctrl.spice

# LEVELS
levels:
	python3 scripts/gen_levels.py
	python3 scripts/gen_benches.py
	git diff --exit-code netlist/column.spice netlist/array.spice benches/macro.sp

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
signoff: ctrl
	signoff run $(CONFIG)

check: kit ctrl levels test signoff

# ONE BENCH AT ONE CORNER
macro: ctrl
	signoff sim $(CONFIG) macro --corner $(CORNER)

$(filter-out macro,$(BENCHES)): ctrl
	@echo "$(CORNERS)" | tr ' ' '\n' | grep -qx "$(CORNER)" || { echo "error: unknown corner '$(CORNER)' (corners: $(CORNERS))"; exit 1; }
	signoff sim $(CONFIG) $@ --corner $(CORNER)

%:
	@echo "error: unknown target or bench '$@' (benches: $(BENCHES))"; exit 1

clean:
	rm -rf build
