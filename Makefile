# ==============================================================================
# Makefile -- apus-pump build, benches and sign-off
# ==============================================================================

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all function test unit signoff rules gmid otanoise clean

# ------------------------------------------------------------------------------
# Main job: the whole pump at typical
# ------------------------------------------------------------------------------
all: function

function:
	$(SIGNOFF) sim signoff/cp.toml function --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@cat signoff/pending
	@status=0; for config in $(RUNS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Own rule checks on the core layout
# ------------------------------------------------------------------------------
rules:
	$(TCLSH) meas/rules.tcl --gds build/layout/cp_core.gds --cell cp_core

# ------------------------------------------------------------------------------
# Sizing charts and noise corner
# ------------------------------------------------------------------------------
gmid:
	$(TCLSH) meas/gmid.tcl

otanoise:
	$(TCLSH) meas/otanoise.tcl tt
	$(TCLSH) meas/otanoise.tcl ss_hot

clean:
	rm -rf build
