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

LAYOUT    := $(BUILD)/layout/orpin_core.gds
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim netlists layout layout-png test signoff check top clean

all: cosim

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
# Layout of the conveyor core
# ----------------------------------------------------------------------------

# Magic exits 0 after a script error, so the log and the GDS are checked.
layout: $(LAYOUT)

$(LAYOUT): layout/orpin_core.tcl
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/orpin_core.tcl \
	    < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@! grep -n "Error" $(BUILD)/layout/magic.log
	@test -f $@ || { echo "error: $@ was not built" >&2; exit 1; }

layout-png: $(LAYOUT)
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(LAYOUT) doc/orpin_core_layout.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: all layout
	$(SIGNOFF) run signoff/orpin_core.toml
	$(SIGNOFF) run signoff/orpin.toml

check: test signoff

# whole circuit with its logic at the typical corner
top: all
	$(SIGNOFF) sim signoff/orpin.toml top --corner tt

clean:
	rm -rf $(BUILD)
