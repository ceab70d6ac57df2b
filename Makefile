# ---------------------------------------------------------------------------
# Makefile  Argetta benches, tests and sign-off
# ---------------------------------------------------------------------------
SIGNOFF ?= signoff
TCLSH   ?= tclsh
CONFIG  := signoff/argetta.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= modulator

.PHONY: all modulator bench noise mismatch netlists test check signoff clean

# ---------------------------------------------------------------------------
# Modulator at typical
# ---------------------------------------------------------------------------
all: modulator

modulator:
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

# one bench at one corner, e.g. make bench BENCH=stability CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# OTA1 noise estimate at the corner the noise budget is written for; no row
# reads it yet, so signoff run leaves it out
noise:
	$(SIGNOFF) sim $(CONFIG) noise --corner ff_hot

# 200 fixed-seed mismatch samples of OTA1 at ss_cold, for the common-mode sigma
mismatch:
	$(SIGNOFF) sim $(CONFIG) integrator --corner ss_cold --samples 200 -j 8

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------
netlists: circuits/trim_dac.spice

circuits/trim_dac.spice: scripts/trim_dac.tcl
	$(TCLSH) $< > $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(TCLSH) tests/test_measure.tcl
	$(TCLSH) tests/test_netlists.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test noise signoff

clean:
	rm -rf build
