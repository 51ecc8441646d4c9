# kernbalance build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all rtl test signoff check balance balance-full review-r4 review-r5 review-r7 review-c4 clean

all: rtl

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the verdict is each run's last line.
signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# The main job: the balance bench at the typical corner.
balance: rtl
	$(SIGNOFF) sim signoff/kernbalance.toml balance --corner tt

# Both ratios at both levels, three steps a level; too long for CI.
balance-full: rtl
	$(SIGNOFF) sim signoff/kernbalance.toml balance_full --corner tt

# Runs of the design review, recorded in doc/design_review.rst
review-r4: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml offset --corner $$corner --samples 0; done

review-r5: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml tia_pulse --corner $$corner; done

review-r7: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml vga_bw --corner $$corner; done

# VGA pulse top against the 1 MHz envelope, recorded in doc/notes.rst
vga-pulse: rtl
	for corner in $(CORNERS); do $(SIGNOFF) sim signoff/kernbalance.toml vga_pulse --corner $$corner; done

review-c4: rtl
	$(SIGNOFF) sim signoff/kernbalance.toml balance_switch --corner tt --samples 0

clean:
	rm -rf build spec
