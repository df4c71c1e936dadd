# 8-bit SAR ADC on SKY130
# Tools: ngspice, Icarus Verilog, Yosys and signoff on PATH, the kit in $PDK_ROOT, and the
# OpenROAD flow scripts in $FLOW_HOME for the logic's layout.

export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/sar_adc.toml

.PHONY: all venv cosim guard cdac threshold threshold-layout threshold-png core core-png bias-layout bias-png comparator-layout comparator-png test signoff ci convert flow sampler-sweep crossings datasheet-plots clean

all: venv logic cosim guard cdac threshold core threshold-layout bias-layout comparator-layout

include logic/logic.mk

# Python for the benches and tests
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# RTL of the logic for d_cosim in the long benches
cosim: build/logic/sar_logic_cosim.vvp

build/logic/sar_logic_cosim.vvp: benches/sar_logic_cosim.sv rtl/sar_logic.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ benches/sar_logic_cosim.sv rtl/sar_logic.sv

# Time-step guards of the benches whose decisions and logic must be right
GUARDS := build/benches/guard_convert.spice build/benches/guard_convert_rtl.spice build/benches/guard_decision.spice \
	build/benches/guard_power.spice \
	build/benches/guard_comparator.spice build/benches/guard_latch.spice
guard: $(GUARDS)

build/benches/guard_convert.spice: scripts/gen_guard.py Makefile
	$(PYTHON_BASE) scripts/gen_guard.py --period 12 --first 4 --count 8 --clock-first 0.5 --clock-count 12 $@

# The same frames with the logic as RTL through d_cosim, which has no flip-flops to guard at CLK
build/benches/guard_convert_rtl.spice: scripts/gen_guard.py Makefile
	$(PYTHON_BASE) scripts/gen_guard.py --period 12 --first 4 --count 8 $@

build/benches/guard_decision.spice: scripts/gen_guard.py Makefile
	$(PYTHON_BASE) scripts/gen_guard.py --period 2 --first 1 --count 1 $@

build/benches/guard_power.spice: scripts/gen_guard.py Makefile
	$(PYTHON_BASE) scripts/gen_guard.py --period 100 --first 5 --count 8 --clock-first 0.5 --clock-count 22 $@

# Comparator block benches: CMPCLK rises at every whole microsecond, with 50 ps steps after it
build/benches/guard_comparator.spice: scripts/gen_guard.py Makefile
	$(PYTHON_BASE) scripts/gen_guard.py --period 1 --first 0 --count 1 --decision-spacing 0.05 $@

# The comparator bench's trip search: one decision at 1 us, guarded for 40 ns, because the drawn
# latch can take over 20 ns to resolve an input at its trip point
build/benches/guard_latch.spice: scripts/gen_guard.py Makefile
	$(PYTHON_BASE) scripts/gen_guard.py --period 2 --first 1 --count 1 --decision-end 40 $@

# The DAC netlist is committed; this checks that it is what its generator types out.
cdac: build/cdac/sar_cdac.spice
	cmp build/cdac/sar_cdac.spice spice/sar_cdac.spice

build/cdac/sar_cdac.spice: scripts/gen_cdac.py
	mkdir -p build/cdac
	$(PYTHON_BASE) scripts/gen_cdac.py $@

# The threshold ladder is committed too, with the same check.
threshold: build/threshold/sar_threshold.spice
	cmp build/threshold/sar_threshold.spice spice/sar_threshold.spice

build/threshold/sar_threshold.spice: scripts/gen_threshold.py
	mkdir -p build/threshold
	$(PYTHON_BASE) scripts/gen_threshold.py -o $@

# Drawn core: the Magic script places the kit's device generators and writes the GDS.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
core: build/core/sar_core.gds

# Magic exits 0 even when the script stops on an error, so the GDS is removed first and checked after.
build/core/sar_core.gds: layout/sar_core.tcl
	rm -rf build/core
	mkdir -p build/core
	$(MAGIC) layout/sar_core.tcl < /dev/null > build/core/magic.log 2>&1
	@grep -q "Generating output for cell sar_core" build/core/magic.log && test -s $@ || (cat build/core/magic.log; rm -f $@; exit 1)

# Picture of the core for doc/layout.md, outside CI
core-png: build/core/sar_core.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/core/sar_core.gds -rd png=doc/sar_core.png

# Drawn bias, made the same way as the core
bias-layout: build/layout/bias/sar_bias.gds

build/layout/bias/sar_bias.gds: layout/sar_bias.tcl
	rm -rf build/layout/bias
	mkdir -p build/layout/bias
	$(MAGIC) layout/sar_bias.tcl < /dev/null > build/layout/bias/magic.log 2>&1
	@grep -q "Generating output for cell sar_bias" build/layout/bias/magic.log && test -s $@ || (cat build/layout/bias/magic.log; rm -f $@; exit 1)

bias-png: build/layout/bias/sar_bias.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/bias/sar_bias.gds -rd png=doc/sar_bias.png
# Drawn threshold ladder, made and checked the same way as the core
threshold-layout: build/layout/threshold/sar_threshold.gds

build/layout/threshold/sar_threshold.gds: layout/sar_threshold.tcl
	rm -rf build/layout/threshold
	mkdir -p build/layout/threshold
	$(MAGIC) layout/sar_threshold.tcl < /dev/null > build/layout/threshold/magic.log 2>&1
	@grep -q "Generating output for cell sar_threshold" build/layout/threshold/magic.log && test -s $@ || (cat build/layout/threshold/magic.log; rm -f $@; exit 1)

# Picture of the ladder for doc/layout.md, outside CI
threshold-png: build/layout/threshold/sar_threshold.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/threshold/sar_threshold.gds -rd png=doc/sar_threshold.png

# Drawn comparator (preamp and latch as one cell), made and checked the same way as the core
comparator-layout: build/layout/comparator/sar_comparator.gds

build/layout/comparator/sar_comparator.gds: layout/sar_comparator.tcl
	rm -rf build/layout/comparator
	mkdir -p build/layout/comparator
	$(MAGIC) layout/sar_comparator.tcl < /dev/null > build/layout/comparator/magic.log 2>&1
	@grep -q "Generating output for cell sar_comparator" build/layout/comparator/magic.log && test -s $@ || (cat build/layout/comparator/magic.log; rm -f $@; exit 1)

# Picture of the comparator for doc/layout.md, outside CI
comparator-png: build/layout/comparator/sar_comparator.gds
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/comparator/sar_comparator.gds -rd png=doc/sar_comparator.png

test: venv logic cosim
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# What CI runs; the pending list is printed whatever the verdict
# The converter's sign-off keeps two simulations going at a time. They share the memory bus, and
# on the machine that CI was timed on, eight at once cost each about twice the CPU time of one
# alone and four about 1.5 times, while CI is held to its CPU time more than to its wall time.
ci: all test
	status=0; for block in core bias threshold comparator; do signoff run signoff/sar_$$block.toml || status=1; done; \
	SARBENCH_THREADS=1 signoff run -j 2 $(CONFIG) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Convert the eight test inputs at typical and print the codes
convert: all
	signoff sim $(CONFIG) convert_tt --corner tt

# Layout of the logic through the OpenROAD flow, with its violations and slacks (NUM_CORES sets the threads)
flow: venv
	signoff sim $(CONFIG) flow --corner tt

# Sampler gate resistance at ss_cold and hold leakage at ff_hot, outside CI
sampler-sweep: all
	signoff sim benches/characterisation.toml sampler_sweep --corner ss_cold
	signoff sim benches/characterisation.toml sampler_sweep --corner ff_hot

# Shortest bench of each block at the crossings, outside CI, two runs at a time.
# The table goes to build/crossings/table.md, and a budget missed there fails the target.
CROSSING_BENCHES ?= sampler_sweep threshold startup bias_branch hold comparator cmloop_ac

crossings: all
	corners=$$($(PYTHON) -m sarbench.crossings --corners) || exit 1; \
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corners -j 2 --out build/crossings/run; \
	status=$$?; \
	$(PYTHON) -m sarbench.crossings build/crossings/run/spec build/crossings/table.md || status=1; \
	exit $$status

# Datasheet plots from the model records of the last signoff run, outside CI
MODEL_SPEC ?= build/signoff/sar_adc/spec
datasheet-plots: venv
	$(PYTHON) scripts/datasheet_plots.py $(MODEL_SPEC) doc

clean:
	rm -rf build
