# ==============================================================================
# Makefile -- apus-pump build, benches and sign-off
# ==============================================================================

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(wildcard signoff/*.toml)
RUNS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all function test unit signoff layout rules extract picture gmid otanoise \
        model-test linearity ripple records plots step-check settle-check seeds crossings \
        clean

# ------------------------------------------------------------------------------
# Main job: the whole pump at typical
# ------------------------------------------------------------------------------
all: function

# Every bench simulates the extracted core, so the main job draws and
# extracts it first.
function: extract
	$(SIGNOFF) sim signoff/cp.toml function --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# The unit tests and the model's check bench (about 5 minutes on one core)
# run beside the sign-off, and their log is printed after it.
test: layout rules extract
	@mkdir -p build/logs
	@status=0; \
	$(MAKE) -k --no-print-directory unit model-test > build/logs/unit.log 2>&1 & unit=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$unit || status=1; \
	echo "== make unit model-test (build/logs/unit.log)"; cat build/logs/unit.log; \
	exit $$status

unit:
	$(TCLSH) tests/all.tcl

# The other configurations run beside cp, which keeps most cores busy, and
# their logs are printed after it.
SIDE := $(filter-out signoff/cp.toml,$(RUNS))

signoff:
	@cat signoff/pending
	@mkdir -p build/logs
	@status=0; pids=""; \
	for config in $(SIDE); do \
	    $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(SIGNOFF) run signoff/cp.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

# ------------------------------------------------------------------------------
# Core layout and its centroid table
# ------------------------------------------------------------------------------
MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout:
	mkdir -p build/layout
	rm -f build/layout/cp_core.gds build/layout/cp_core.placement
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/cp_core.tcl > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	test -s build/layout/cp_core.gds
	$(TCLSH) layout/centroid.tcl build/layout/cp_core.placement > build/layout/cp_core.centroids
	cat build/layout/cp_core.centroids

extract: layout
	$(SIGNOFF) extract signoff/cp_core.toml cp_core
	$(TCLSH) layout/merge.tcl cells/cp_core.spice build/extracted/cp_core.spice \
	    build/extracted/cp_core_merged.spice
	$(TCLSH) meas/coupling.tcl build/extracted/cp_core.spice

picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/cp_core.gds doc/cp_core_layout.png

# ------------------------------------------------------------------------------
# Own rule checks on the core layout
# ------------------------------------------------------------------------------
rules: layout
	$(TCLSH) meas/rules.tcl --gds build/layout/cp_core.gds --cell cp_core

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------
IVERILOG ?= iverilog
VVP      ?= vvp
TABLES   ?= tests/cases/model
RECORD   ?= build/model
MODEL    := model/cp_model_pkg.sv model/cp_steer_timing.sv model/cp_pump_model.sv model/cp_lf_model.sv \
            model/cp_model.sv model/cp_pulse_source.sv

# Icarus has no option that turns warnings into errors, so the log must be empty
model-test:
	mkdir -p build/model
	$(IVERILOG) -g2012 -Wall -s cp_model_check -o build/model/check.vvp $(MODEL) \
	    model/cp_model_check.sv > build/model/check.log 2>&1 || { cat build/model/check.log; exit 1; }
	@if test -s build/model/check.log; then cat build/model/check.log; exit 1; fi
	$(VVP) -n build/model/check.vvp

linearity:
	mkdir -p $(RECORD)
	$(IVERILOG) -g2012 -Wall -s linearity_tb -o $(RECORD)/linearity.vvp $(MODEL) \
	    model/linearity_tb.sv
	$(VVP) -n $(RECORD)/linearity.vvp +tables=$(TABLES) +out=$(RECORD)/linearity.txt
	$(TCLSH) meas/linearity.tcl $(RECORD)/linearity.txt | tee $(RECORD)/slopes.txt

ripple:
	mkdir -p $(RECORD)
	$(IVERILOG) -g2012 -Wall -s ripple_tb -o $(RECORD)/ripple.vvp $(MODEL) model/ripple_tb.sv
	$(VVP) -n $(RECORD)/ripple.vvp +tables=$(TABLES) +out=$(RECORD)/ripple.txt
	cat $(RECORD)/ripple.txt

# ------------------------------------------------------------------------------
# Records and datasheet plots from fresh runs
# ------------------------------------------------------------------------------
# The model bench at every corner leaves its tables and its transistor points
# in its run folder. The records run the model on those tables.
CORNERS := tt ss_cold ss_hot ff_hot ss_hot_bcs
RUNS_MODEL := build/signoff/cp.sim.model/spec/model
RUNS_NOISE := build/signoff/cp.sim.noise/spec/noise/tt

records:
	$(SIGNOFF) sim signoff/cp.toml model
	for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory linearity ripple TABLES=$(RUNS_MODEL)/$$corner/tables \
	        RECORD=build/model/$$corner || exit 1; \
	done

plots: records picture
	$(SIGNOFF) sim signoff/cp.toml noise --corner tt
	$(TCLSH) doc/plots.tcl --out doc \
	    $(foreach corner,$(CORNERS),--currents $(corner)=$(RUNS_MODEL)/$(corner)/tables/currents.tbl) \
	    $(foreach point,0.40 0.55 0.70,--noise $(point)=$(RUNS_NOISE)/noise_$(point).txt) \
	    --model build/model/tt/linearity.txt --transistors $(RUNS_MODEL)/tt/transistor_points.txt

# The qnet centre runs at 5 ps against 2.5 ps, at typical
step-check: extract
	$(SIGNOFF) sim benches/step.toml qnet_step --corner tt

# The qnet deck's runs for 26 cycles, cycles 9 to 14 against 21 to 26, at the
# slow cold corner
settle-check: extract
	$(SIGNOFF) sim benches/settle.toml qnet_settle --corner ss_cold

# Every bench at the crossings of benches/crossings.toml, and the table of
# doc/design_review.rst, section 4, made from that run. signoff sim exits
# with an error when a row misses, which some rows do at the crossings, so
# the table is written in any case and shows a run that gave no value.
CROSSINGS := ss_cold_bcs ff_lowv ff_lowv_wcs ff_hot_wcs
BENCHES   := function recovery dummy mismatch dummy_mismatch noise dummy_noise qnet idd \
             stability startup model
comma     := ,
empty     :=
space     := $(empty) $(empty)
crossings: extract
	-$(SIGNOFF) sim -j 7 --out build/signoff/crossings benches/crossings.toml $(BENCHES) \
	    --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0
	$(TCLSH) doc/crossings.tcl build/signoff/crossings/spec/values.csv $(CROSSINGS) \
	    > doc/crossings_table.rst

# Charge per cycle of the qnet deck's equal pulses over 30 fixed-seed
# mismatch samples, at typical (review case Z3)
seeds: extract
	$(SIGNOFF) sim benches/seeds.toml qnet_seeds --corner tt --samples 30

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
