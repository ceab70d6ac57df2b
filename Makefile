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

CROSSINGS        := signoff/crossings/crossings.toml
CROSSING_BENCHES := integrator settling stability switches trim clockgen comparator
CROSSING_CORNERS := ff_low_hot ss_cold_low_rc ff_hot_high_rc ff_cold_high
CROSSING_RUNS    := $(addprefix crossings-,$(CROSSING_BENCHES))
CROSSING_VALUES  := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).csv))

SWEEP_CORNERS := tt ss_cold ss_hot ff_hot
SWEEP_RUNS    := $(addprefix sweep-,$(SWEEP_CORNERS))

.PHONY: all modulator bench noise mismatch overload crossings $(CROSSING_RUNS) logic flow netlists layout plot plot-curves sndr-sweep $(SWEEP_RUNS) decimator-coefficients test check signoff clean

# ---------------------------------------------------------------------------
# Modulator at typical
# ---------------------------------------------------------------------------
all: layout modulator

modulator: layout
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

# one bench at one corner, e.g. make bench BENCH=stability CORNER=ss_cold
bench: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# OTA1 noise estimate at the corner the noise budget is written for
noise: layout
	$(SIGNOFF) sim $(CONFIG) noise --corner ff_hot

# 200 fixed-seed mismatch samples of OTA1 at ss_cold, for the common-mode sigma
mismatch: layout
	$(SIGNOFF) sim $(CONFIG) integrator --corner ss_cold --samples 200 -j 8

# transistor recovery from 1000 cycles at 1.5 times full scale, at tt
overload: layout
	$(SIGNOFF) sim signoff/overload/overload.toml overload --corner tt --out build/overload

# ---------------------------------------------------------------------------
# Short benches at crossings of the supply, temperature and passives
# ---------------------------------------------------------------------------
# Runs of one bench share a build folder, so its corners run in turn, while
# other benches may run alongside with make -j. Mismatch stays at the corners
# that the specification names for it. A run that fails, or misses a row, is
# listed after the table and fails the target.
crossings: $(CROSSING_RUNS)
	@echo "== figures at the crossings (* not met)"
	@status=0; \
	$(TCLSH) scripts/crossings.tcl $(CROSSING_VALUES) || status=1; \
	if ls build/crossings/*.failed >/dev/null 2>&1; then \
		echo "== runs that failed or missed a row"; \
		cat build/crossings/*.failed; \
		status=1; \
	fi; \
	exit $$status

$(CROSSING_RUNS): crossings-%: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		run=build/crossings/$*.$$corner; \
		rm -f $$run.csv $$run.log $$run.failed; \
		echo "== $(SIGNOFF) sim $(CROSSINGS) $* --corner $$corner --samples 0"; \
		if ! $(SIGNOFF) sim $(CROSSINGS) $* --corner $$corner --samples 0 -j 1 > $$run.log 2>&1; then \
			echo "$* $$corner, see $$run.log" > $$run.failed; \
		fi; \
		cat $$run.log; \
		cp build/signoff/crossings.sim.$*/spec/values.csv $$run.csv || exit 1; \
	done

# ---------------------------------------------------------------------------
# Calibration logic and decimation filter
# ---------------------------------------------------------------------------
# reset tests and model bench in Icarus
logic:
	$(SIGNOFF) sim $(CONFIG) logic

# stock OpenROAD flow, then timing at its slow and fast corners
flow:
	$(SIGNOFF) sim $(CONFIG) flow

# ---------------------------------------------------------------------------
# Decimation filter
# ---------------------------------------------------------------------------
# Debian's own Python, which takes python3-numpy
decimator-coefficients:
	/usr/bin/python3 scripts/decimator_design.py

# ---------------------------------------------------------------------------
# Generated netlists
# ---------------------------------------------------------------------------
netlists: circuits/trim_dac.spice

circuits/trim_dac.spice: scripts/trim_dac.tcl
	$(TCLSH) $< > $@

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# Each drawn cell has its own script, which reads its sizes from the
# schematics listed for it.
DRAWN := ota capacitor_array comparator trim_dac

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/ota.gds:             circuits/ota.spice circuits/cmfb.spice
build/layout/capacitor_array.gds: circuits/capacitor_array.spice circuits/switch.spice
build/layout/comparator.gds:      circuits/comparator.spice
build/layout/trim_dac.gds:        circuits/trim_dac.spice

build/layout/%.gds: scripts/%_layout.tcl scripts/layout_rows.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*_layout.log 2>&1 || (tail -20 build/layout/$*_layout.log; exit 1)
	test -s $@

# ---------------------------------------------------------------------------
# Datasheet curves and pictures
# ---------------------------------------------------------------------------
# The curve runs are made at tt into build/plot, one folder a bench, and the
# PNGs in doc/ are generated from them with Debian's own Python, which takes
# python3-numpy and python3-matplotlib.
PLOT_RUNS    := build/plot
PLOT_BENCHES := sndr settling stability

plot: $(DRAWN:%=doc/%_layout.png) plot-curves

plot-curves: layout sweep-tt
	@for bench in $(PLOT_BENCHES); do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out $(PLOT_RUNS)/$$bench || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) calibration --corner tt --samples 0 --out $(PLOT_RUNS)/calibration
	/usr/bin/python3 scripts/datasheet_plots.py $(PLOT_RUNS) doc

# Model SNDR against input level and the maximum stable input at each corner,
# kept in build/plot/sweep.CORNER. The corners may run alongside with make -j.
sndr-sweep: $(SWEEP_RUNS)
	@echo "== maximum stable input (dBFS) by corner"
	@for corner in $(SWEEP_CORNERS); do \
		printf '%s ' $$corner; \
		grep -h '^stable_input_dbfs = ' $(PLOT_RUNS)/sweep.$$corner/spec/sweep/$$corner/command.log || exit 1; \
	done

$(SWEEP_RUNS): sweep-%: layout
	$(SIGNOFF) sim signoff/sweep/sweep.toml sweep --corner $* --out $(PLOT_RUNS)/sweep.$*

# picture width in pixels, less for the small comparator
PICTURE_WIDTH := 600
doc/comparator_layout.png: PICTURE_WIDTH := 320

doc/%_layout.png: build/layout/%.gds scripts/layout_plot.py
	$(PYTHON) scripts/layout_plot.py $< $* $@ $(PICTURE_WIDTH)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test:
	$(TCLSH) tests/test_measure.tcl
	/usr/bin/python3 tests/test_spectrum.py
	/usr/bin/python3 tests/test_response.py
	/usr/bin/python3 tests/test_plots.py
	$(TCLSH) tests/test_crossings.tcl
	$(TCLSH) tests/test_netlists.tcl
	$(TCLSH) tests/test_logic.tcl
	$(TCLSH) tests/test_flow.tcl

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
