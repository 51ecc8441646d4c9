# kernbalance build, tests and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold
comma := ,
space := $(subst ,, )

.PHONY: all rtl gds extracted layout-png test signoff check balance balance-full review-r4 review-r5 review-r7 review-c4 review-w3 vga-pulse crossings rail-recovery flow sar-bench model tracking datasheet-plots datasheet-png clean

all: rtl gds extracted

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Drawn blocks: each KLayout script writes its GDS from the kit's PCells.
LAYOUTS := detpair agcint
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

gds: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# The netlists that every bench simulates for the drawn blocks: Magic's
# extraction by signoff, with the parallel fingers of each device merged
# into one, which keeps every capacitance and runs as fast as the schematic.
extracted: $(LAYOUTS:%=build/extracted/%.merged.spice)

build/extracted/%.merged.spice: build/gds/%.gds circuits/%.spice layout/extract.toml layout/merge_parallel.py
	$(SIGNOFF) extract layout/extract.toml $*
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice $@

# Committed pictures of the layouts, remade by hand after a layout change
layout-png: gds
	for cell in $(LAYOUTS); do $(PYTHON) layout/picture.py build/gds/$$cell.gds doc/img/$$cell-layout.png; done

test: rtl gds extracted
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the verdict is each run's last line. The
# channel's configuration holds most of the CPU time, and the others run
# beside it so that no core idles while its last runs finish. Each report
# is printed once all have ended, in order.
signoff: rtl gds extracted
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# The main job: the balance bench at the typical corner.
balance: rtl gds extracted
	$(SIGNOFF) sim signoff/kernbalance.toml balance --corner tt

# Both ratios at both levels, three steps a level; too long for CI.
balance-full: rtl gds extracted
	$(SIGNOFF) sim signoff/kernbalance.toml balance_full --corner tt

# The trim logic through the stock OpenROAD flow, with its sign-off figures
flow:
	bash flow/run.sh

# Runs of the design review, recorded in doc/design_review.rst
review-r4: rtl gds extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml offset --corner $$corner --samples 0; done

review-r5: rtl gds extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml tia_pulse --corner $$corner; done

review-r7: rtl gds extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml vga_bw --corner $$corner; done

# Integrator ramp rate for a fixed detector difference, recorded in doc/notes.rst
review-w3: rtl gds extracted
	$(SIGNOFF) sim signoff/kernbalance.toml int_ramp --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 4 \
	  --out build/review-w3

# VGA pulse top against the 1 MHz envelope, recorded in doc/notes.rst
vga-pulse: rtl gds extracted
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml vga_pulse --corner $$corner; done

# Each block's shortest bench where the corner ranges cross, recorded in doc/notes.rst
CROSSINGS := ss_cold ff_hot ss_bcs ff_wcs
CROSSING_BENCHES := tia_loop vga_bw sub_loop int_loop offset det_swing power startup noise

crossings: rtl gds extracted
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	  --samples 0 -j 4 --out build/crossings

# Light returning at r = 0.7 with the integrator at either rail
rail-recovery: rtl gds extracted
	$(SIGNOFF) sim signoff/kernbalance.toml balance_rail --corner tt --samples 0

review-c4: rtl gds extracted
	$(SIGNOFF) sim signoff/kernbalance.toml balance_switch --corner tt --samples 0

# Self-checking trim logic testbench in Icarus
sar-bench:
	bash benches/sar_bench.sh

# The real-number model against the transistors at the four corners
model: rtl gds extracted
	$(SIGNOFF) sim signoff/kernbalance.toml model --corner $(subst $(space),$(comma),$(CORNERS)) -j 4 \
	  --out build/model

# The model over a 100-pixel line at tt: build/tracking/spec/model_tracking/tt/tracking.txt
tracking: rtl gds extracted
	$(SIGNOFF) sim signoff/kernbalance.toml model_tracking --corner tt --out build/tracking

# Datasheet curves in doc/img from four runs at tt. The balance run takes
# about 40 minutes, so it starts first and the others run beside it, at most
# three ngspice processes at once.
DATASHEET := build/datasheet

datasheet-plots: rtl gds extracted
	@status=0; \
	$(SIGNOFF) sim signoff/kernbalance.toml balance_full --corner tt -j 1 --out $(DATASHEET)/balance & balance=$$!; \
	$(SIGNOFF) sim signoff/kernbalance.toml model --corner tt -j 1 --out $(DATASHEET)/model & model=$$!; \
	$(SIGNOFF) sim signoff/kernbalance.toml model_tracking --corner tt -j 1 --out $(DATASHEET)/tracking || status=1; \
	$(SIGNOFF) sim signoff/kernbalance.toml noise_spectrum --corner tt -j 1 --out $(DATASHEET)/noise || status=1; \
	wait $$model || status=1; \
	wait $$balance || status=1; \
	if [ $$status != 0 ]; then echo "datasheet-plots: a run failed, no plots made"; exit 1; fi
	$(MAKE) --no-print-directory datasheet-png

# The plots alone, from the runs already in build/datasheet
datasheet-png:
	$(PYTHON) doc/plots.py $(DATASHEET) doc/img

clean:
	rm -rf build spec
