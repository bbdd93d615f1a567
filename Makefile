# ============================================================================
# Makefile  Build, test and sign-off of orpin
# ============================================================================

PYTHON    ?= python3
NGSPICE   ?= ngspice
SIGNOFF   ?= signoff
MAGIC     ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

BUILD     := build
COSIM     := $(BUILD)/cosim
COSIM_LIB := $(COSIM)/orpin_sar_cosim.so
RTL       := rtl/orpin_sar.sv rtl/orpin_sar_cosim.sv

LAYOUTS   := orpin_core orpin_comparator
LAYOUT    := $(foreach cell,$(LAYOUTS),$(BUILD)/layout/$(cell).gds)
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim netlists layout layout-png test signoff check top power datasheet crossings crossing-runs clean

all: cosim layout

# ----------------------------------------------------------------------------
# d_cosim library
# ----------------------------------------------------------------------------

# vlnggen names its output after the first source ending in .v, so the
# wrapper is linked in under that name. The script exits 0 even when
# Verilator fails, so the library itself is checked.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	ln -s ../../rtl/orpin_sar_cosim.sv $(COSIM)/orpin_sar_cosim.v
	cd $(COSIM) && $(NGSPICE) vlnggen -- -Wall -j 2 \
	    orpin_sar_cosim.v ../../rtl/orpin_sar.sv \
	    < /dev/null > vlnggen.log 2>&1 || true
	@test -f $@ || { cat $(COSIM)/vlnggen.log; \
	    echo "error: $@ was not built" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Typed-out netlists
# ----------------------------------------------------------------------------

netlists:
	$(PYTHON) scripts/orpin_dac.py

# ----------------------------------------------------------------------------
# Layouts of the conveyor core and the comparator
# ----------------------------------------------------------------------------

# Magic exits 0 after a script error, so the log and the GDS are checked.
layout: $(LAYOUT)

$(BUILD)/layout/%.gds: layout/%.tcl layout/shapes.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< \
	    < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@! grep -n "Error" $(BUILD)/layout/$*.log
	@test -f $@ || { echo "error: $@ was not built" >&2; exit 1; }

layout-png: $(LAYOUT)
	$(foreach cell,$(LAYOUTS),$(KLAYOUT_PYTHON) scripts/layout_png.py \
	    $(BUILD)/layout/$(cell).gds doc/$(cell)_layout.png &&) true

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cosim
	$(PYTHON) -m pytest -q tests

# the open items are printed first, so that the verdict stays the last line
signoff: all
	@echo "open items, signoff/pending:"
	@grep -v -e '^#' -e '^$$' signoff/pending
	$(SIGNOFF) run signoff/orpin_core.toml
	$(SIGNOFF) run signoff/orpin_comparator.toml
	$(SIGNOFF) run signoff/orpin.toml

check: test signoff

# whole circuit with its logic at the typical corner
top: all
	$(SIGNOFF) sim signoff/orpin.toml top --corner tt

# power-up orders, VDD ramps and recalibration at the typical corner
power: all
	$(SIGNOFF) sim signoff/orpin.toml power --corner tt

# datasheet plots from the run that `make signoff` leaves in build/signoff/orpin
datasheet:
	$(PYTHON) scripts/datasheet_plots.py

# ----------------------------------------------------------------------------
# Crossing corners, outside CI
# ----------------------------------------------------------------------------

CROSS        := $(BUILD)/crossings
CROSS_CONFIG := corners/orpin_crossings.toml
CROSS_MAIN   := x_ss_cold x_ff_hot_low x_ss_cold_rc_low x_ff_hot_rc_high x_ss_cold_high
CROSS_RUNS   := $(foreach bench,dc loop ac rz settle tgate,\
                    $(foreach corner,$(CROSS_MAIN),$(bench).$(corner))) \
                $(foreach bench,startup dac comparator level_shifter good,\
                    $(foreach corner,$(CROSS_MAIN) x_sf_cold,$(bench).$(corner))) \
                top.x_ff_hot_low top.x_sf_cold

# Every run is started afresh on one core, three at most at once, the long
# top runs first. A run that fails leaves its exit status in its log, so the
# table still lists it.
crossings: all
	rm -rf $(CROSS)
	$(PYTHON) scripts/crossings_table.py stamp $(CROSS)
	$(MAKE) -j3 crossing-runs
	$(PYTHON) scripts/crossings_table.py $(CROSS_CONFIG) $(CROSS) $(CROSS_RUNS) \
	    > doc/crossings.md

crossing-runs: $(foreach run,$(filter top.%,$(CROSS_RUNS)) \
                  $(filter-out top.%,$(CROSS_RUNS)),$(CROSS)/$(run).log)

$(CROSS)/%.log:
	@mkdir -p $(CROSS)
	$(SIGNOFF) sim -j 1 $(CROSS_CONFIG) $(basename $*) \
	    --corner $(patsubst .%,%,$(suffix $*)) --out $(CROSS)/$(subst .,_,$*) \
	    > $@.part 2>&1; echo "exit status $$?" >> $@.part
	@mv $@.part $@

clean:
	rm -rf $(BUILD)
