# ---------------------------------------------------------------------------
# Makefile  Argetta benches, tests and sign-off
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
TCLSH   ?= tclsh
MAGIC   ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= $(PYTHON_EXE)
CONFIG  := signoff/argetta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= modulator

.PHONY: all modulator bench noise mismatch netlists layout plot test check signoff clean

# ---------------------------------------------------------------------------
# Modulator at typical
# ---------------------------------------------------------------------------
all: layout modulator

modulator: layout
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

# one bench at one corner, e.g. make bench BENCH=stability CORNER=ss_cold
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# OTA1 noise estimate at the corner the noise budget is written for; no row
# reads it yet, so signoff run leaves it out
noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner ff_hot

# 200 fixed-seed mismatch samples of OTA1 at ss_cold, for the common-mode sigma
mismatch: layout
	$(SIGNOFF) sim $(CONFIG) integrator --corner ss_cold --samples 200 -j 8

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------
netlists: circuits/trim_dac.spice

circuits/trim_dac.spice: scripts/trim_dac.tcl
	$(TCLSH) $< > $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
layout: build/layout/ota.gds

build/layout/ota.gds: scripts/ota_layout.tcl circuits/ota.spice circuits/cmfb.spice
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/ota_layout.log 2>&1 || (tail -20 build/layout/ota_layout.log; exit 1)
	test -s $@

# committed picture of the layout
plot: doc/ota_layout.png

doc/ota_layout.png: build/layout/ota.gds scripts/layout_plot.py
	$(PYTHON) scripts/layout_plot.py $< ota $@ 600

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_netlists.tcl

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test noise signoff

clean:
	rm -rf build
