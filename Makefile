# ------------------------------------------------------------------------------
# Makefile -- Corvane reference macro
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
IVERILOG ?= iverilog
TCLSH    ?= tclsh
MAGIC    ?= magic
PYTHON   ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
PDK_ROOT ?= /opt/pdk
CORNER   ?= tt_027C_1v80
JOBS     ?= 2

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_VVP  := build/seq/corvane_seq_cosim.vvp
SEQ_SRC  := rtl/corvane_seq.sv rtl/corvane_seq_cosim.sv
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
PICTURES := $(patsubst layout/%.tcl,doc/%.png,$(wildcard layout/*.tcl))

.PHONY: all wakeup flow test measure signoff layout pictures plots mismatch300 startup_offsets \
        crossings trimlines slowslew fastslew count creep_filtered linearity mismatch_sources tools \
        clean

# ------------------------------------------------------------------------------
# Main job: the whole macro waking at typical
# ------------------------------------------------------------------------------
all: wakeup

wakeup: tools $(SEQ_VVP) layout
	$(SIGNOFF) sim signoff/corvane.toml wakeup --corner $(CORNER) > build/wakeup.log 2>&1 || \
	    { cat build/wakeup.log; exit 1; }
	@grep -E '^(wakeup|row)' build/wakeup.log
	@grep -q '^wakeup .*ptat_code=8: .*vref_v=' build/wakeup.log || \
	    { echo "make: the wake-up run printed no VREF"; exit 1; }

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------
$(SEQ_VVP): $(SEQ_SRC) | tools
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s corvane_seq_cosim $(SEQ_SRC)

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------
flow: tools
	SIGNOFF_DIR=build/flow $(TCLSH) flow/run.tcl

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# Magic reads its script, then stdin, so a script that stops early would wait
# for input. stdin is closed and the GDS removed first, so that such a run
# fails here rather than leaving an old layout behind.
layout: $(LAYOUTS) build/lvs/corvane.spice

build/layout/%.gds: layout/%.tcl tcl/layout_rows.tcl | tools
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.centroid
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || \
	    { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "make: $< wrote no $@"; exit 1; }
	@grep -E '^(centroid|$*) ' build/layout/$*.log || true

# The top cell reads the drawn leaves.
build/layout/corvane.gds: $(filter-out build/layout/corvane.gds,$(LAYOUTS))

# LVS of the top cell compares it with design/corvane.spice less the estimated
# wire loads, which stand in the simulations for the straps that it draws.
build/lvs/corvane.spice: design/corvane.spice
	@mkdir -p $(dir $@)
	grep -v '^CW_' $< > $@

pictures: $(PICTURES)

doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

# ------------------------------------------------------------------------------
# Datasheet plots and characteristics from one sign-off run
# ------------------------------------------------------------------------------
# SPEC is the run's spec folder (build/signoff/corvane/spec after signoff run)
# and RUN the name that the plots and the table give it.
plots:
	@test -n "$(SPEC)" || { echo "make: plots needs SPEC, the spec folder of a sign-off run"; exit 1; }
	@test -n "$(RUN)" || { echo "make: plots needs RUN, a name for that run"; exit 1; }
	$(TCLSH) doc/plots.tcl $(SPEC) "$(RUN)"
	$(TCLSH) doc/characteristics.tcl $(SPEC) "$(RUN)"
	$(TCLSH) doc/run_times.tcl $(SPEC) "$(RUN)"

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test: measure signoff

measure: tools $(SEQ_VVP)
	$(TCLSH) tests/run.tcl

signoff: tools $(SEQ_VVP) layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Long runs, outside CI
# ------------------------------------------------------------------------------
# Each run leaves its logs and a summary under build/runs and its edited
# copies of the project under build/cases. The OTA is named through the two
# variables below alone, so that they follow a rework of its netlist.
#   OTA_INPUT     OTA instance in design/corvane.spice and the net on its INP
#   SECOND_STAGE  leaf, parameter and devices of the second-stage current source
#   OFFSET_MV     forced OTA offset, empty to take SIGMAS times the mismatch sigma
OTA_INPUT    ?= XOTA TAPB
SECOND_STAGE ?= corvane_ota w XM10
SIGMAS       ?= 3
OFFSET_MV    ?=
LONG_RUNS    := $(TCLSH) runs/long_runs.tcl

# 300 mismatch samples, each waking from power-down, at tt and ss
mismatch300: tools
	@mkdir -p build/runs
	@for corner in tt_027C_1v80 ss_n40C_1v62; do \
	    $(SIGNOFF) sim signoff/corvane.toml mismatch --corner $$corner --samples 300 -j $(JOBS) \
	        --out build/runs/mismatch300/$$corner > build/runs/mismatch300_$$corner.log 2>&1 || \
	        { cat build/runs/mismatch300_$$corner.log; exit 1; }; \
	    grep '^mismatch' build/runs/mismatch300_$$corner.log; \
	done

# the mismatch of each block alone, on the schematic
mismatch_sources: tools $(SEQ_VVP)
	$(LONG_RUNS) mismatch_sources jobs=$(JOBS) signoff=$(SIGNOFF)

# start-up with the OTA offset forced to plus and minus SIGMAS sigma
startup_offsets: tools $(SEQ_VVP)
	$(LONG_RUNS) startup_offsets jobs=$(JOBS) signoff=$(SIGNOFF) ota_input="$(OTA_INPUT)" \
	    sigmas=$(SIGMAS) offset_mv=$(OFFSET_MV)

# wake-up, loop and power-down at the crossing corners of runs/long.toml
crossings: tools $(SEQ_VVP)
	$(LONG_RUNS) crossings jobs=$(JOBS) signoff=$(SIGNOFF)

# line regulation at the extreme PTAT and output codes
trimlines: tools
	$(LONG_RUNS) trimlines jobs=$(JOBS) signoff=$(SIGNOFF)

# wake-up at ss with the second-stage current scaled
slowslew: tools $(SEQ_VVP)
	$(LONG_RUNS) slew factor=0.75 jobs=$(JOBS) signoff=$(SIGNOFF) second_stage="$(SECOND_STAGE)"

fastslew: tools $(SEQ_VVP)
	$(LONG_RUNS) slew factor=1.25 jobs=$(JOBS) signoff=$(SIGNOFF) second_stage="$(SECOND_STAGE)"

# VREF against its final value at READY for COUNT 0 to 8
count: tools $(SEQ_VVP)
	$(LONG_RUNS) count jobs=$(JOBS) signoff=$(SIGNOFF)

# the creep bench with LOWNOISE high at every corner, a listed miss at ss
creep_filtered: tools $(SEQ_VVP) layout
	$(SIGNOFF) sim signoff/corvane.toml creep --corner tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98 \
	    --at lownoise=1 --out build/runs/creep_filtered

# all 128 trim codes across temperature from the model, into doc/linearity.rst
linearity: tools layout
	$(TCLSH) runs/linearity.tcl $(SIGNOFF)

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------
tools:
	@mkdir -p build
	@for tool in $(SIGNOFF) $(NGSPICE) $(IVERILOG) $(TCLSH) $(MAGIC); do \
	    command -v $$tool > /dev/null || { echo "make: $$tool is not installed"; exit 1; }; \
	done
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || \
	    { echo "make: no sky130A models under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@test -f "$$(dirname $$(command -v $(NGSPICE)))/../lib/ngspice/ivlng.so" || \
	    { echo "make: ngspice has no ivlng.so beside it for d_cosim"; exit 1; }

clean:
	rm -rf build
