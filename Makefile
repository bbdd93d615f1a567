# ============================================================================
# Makefile  Build, test and sign-off of orpin
# ============================================================================

PYTHON    ?= python3
NGSPICE   ?= ngspice
SIGNOFF   ?= signoff

BUILD     := build
COSIM     := $(BUILD)/cosim
COSIM_LIB := $(COSIM)/orpin_sar_cosim.so
RTL       := rtl/orpin_sar.sv rtl/orpin_sar_cosim.sv

.PHONY: all cosim netlists test signoff check top power clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/orpin.toml

check: test signoff

# whole circuit with its logic at the typical corner
top: all
	$(SIGNOFF) sim signoff/orpin.toml top --corner tt

# power-up orders, VDD ramps and recalibration at the typical corner
power: all
	$(SIGNOFF) sim signoff/orpin.toml power --corner tt

clean:
	rm -rf $(BUILD)
