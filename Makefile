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

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ_VVP  := build/seq/corvane_seq_cosim.vvp
SEQ_SRC  := rtl/corvane_seq.sv rtl/corvane_seq_cosim.sv
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
PICTURES := $(patsubst layout/%.tcl,doc/%.png,$(wildcard layout/*.tcl))

.PHONY: all wakeup test measure signoff layout pictures mismatch300 tools clean

# ------------------------------------------------------------------------------
# Main job: the whole macro waking at typical
# ------------------------------------------------------------------------------
all: wakeup

wakeup: tools $(SEQ_VVP)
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
# Layout
# ------------------------------------------------------------------------------
# Magic reads its script, then stdin, so a script that stops early would wait
# for input. stdin is closed and the GDS removed first, so that such a run
# fails here rather than leaving an old layout behind.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl | tools
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.centroid
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || \
	    { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "make: $< wrote no $@"; exit 1; }
	@grep -E '^(centroid|$*) ' build/layout/$*.log || true

pictures: $(PICTURES)

doc/%.png: build/layout/%.gds layout/picture.py
	$(PYTHON) layout/picture.py $< $@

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
# 300 mismatch samples, each waking from power-down, at every corner
mismatch300: tools
	@for corner in tt_027C_1v80 ss_n40C_1v62 ff_125C_1v98; do \
	    $(SIGNOFF) sim signoff/corvane.toml mismatch --corner $$corner --samples 300 \
	        > build/mismatch300_$$corner.log 2>&1 || { cat build/mismatch300_$$corner.log; exit 1; }; \
	    grep '^mismatch' build/mismatch300_$$corner.log; \
	done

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
