# Agatrickle: modulator benches, measurement tests and sign-off

CONFIG := signoff/agatrickle.toml
CORNER ?= tt
VDD ?=
TEMP ?=
VIN ?=
PYTHON ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := integrator comparator

# An empty VDD or TEMP keeps the corner's own (tt: 1.2 V, 27 C). An empty VIN runs the deck's
# +0.4 V and, at tt, the -0.6 V run of the negative row beside it. A VIN of its own is still
# judged against the rows' limits, so a missed row there only means another input.
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vin=$(VIN))

.PHONY: all setup tb sndr logic flow trim trim-transistors mc mc-loop crossings layout pex pytest signoff test times pending clean

all: test

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

# WHOLE MODULATOR
tb: setup
	$(SIGNOFF) sim $(CONFIG) tb --corner $(CORNER) $(AT)

# MODEL SNDR AT ONE CORNER
# The loop fit and the comparator noise estimate at the corner, then the model's amplitude sweep.
# The spectrum at the peak and the SNDR against amplitude are left in build/sndr-CORNER.
sndr: setup layout
	$(SIGNOFF) sim $(CONFIG) sndr --corner $(CORNER) $(AT) --out build/sndr-$(CORNER)
	@cp build/sndr-$(CORNER)/spec/sndr/$(CORNER)*/spectrum.png build/sndr-$(CORNER)/spectrum.png
	@cp build/sndr-$(CORNER)/spec/sndr/$(CORNER)*/sndr.png build/sndr-$(CORNER)/sndr.png
	@echo "plots in build/sndr-$(CORNER)"

# DECIMATOR
# Icarus runs of the RTL around the model, then the stock OpenROAD flow into build/flow.
logic: setup
	$(SIGNOFF) sim $(CONFIG) logic --corner tt

flow: setup
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# PRODUCTION TRIM ON THE MODEL
# The trim procedure on the model and the decimator RTL for 40 seeded comparator offsets. Another
# fit goes in a file of its own (TRIM_PARAMETERS) or in options such as TRIM_OPTIONS="--beta 0.996".
# Misses are printed sample by sample and counted, and do not stop the target.
TRIM_PARAMETERS ?= runs/trim_slow.toml
TRIM_OPTIONS ?=

trim: setup
	$(PYTHON) -m agatrickle.production_trim $(TRIM_PARAMETERS) $(TRIM_OPTIONS)

# PRODUCTION TRIM ON TRANSISTORS, OUTSIDE CI
# The same procedure on the whole modulator for a few mismatch samples at slow and 27 C, one job a
# sample, each reading two runs side by side. The log and each sample's figures are left in build/.
TRIM_SAMPLES ?= 3

trim-transistors: setup layout
	@mkdir -p build
	@status=0; $(SIGNOFF) sim runs/trim_transistors.toml trim_transistors --corner slow --at temp=27 \
		--samples $(TRIM_SAMPLES) -j $(TRIM_SAMPLES) --out build/trim_transistors > build/trim_transistors.log 2>&1 || status=1; \
	for log in build/trim_transistors/spec/trim_transistors/*/command.log; do \
		echo "$$log" >> build/trim_transistors.log; grep " = " $$log >> build/trim_transistors.log; \
	done; cat build/trim_transistors.log; exit $$status

# COMPARATOR MISMATCH, BEFORE AND AFTER TRIM
mc: setup
	$(SIGNOFF) sim $(CONFIG) trim --corner slow --at temp=27 --samples 40

# LOOP OFFSET UNDER MISMATCH
# Eight samples of the step bench at slow, then the first two again with both tolerances
# in one process, so that reltol 1e-5 and 1e-6 see the same draw.
mc-loop: setup
	$(SIGNOFF) sim $(CONFIG) step --corner slow --samples 8
	$(SIGNOFF) sim $(CONFIG) step_fine --corner slow --samples 2

# CROSSINGS OF THE RANGES, OUTSIDE CI
# Each run has its own folder under build/crossings, so they can run side by side.
CROSSINGS := slow:temp=85 fast:vdd=1.08 fast:temp=-20 ss_bcs: ff_wcs:
CROSSING_BENCHES := clocks sampling step hold resolve
JOBS ?= 4

crossings: setup
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for crossing in $(CROSSINGS); do echo $$bench $$crossing; done; done | \
	xargs -P $(JOBS) -L 1 sh -c 'corner=$${1%%:*}; at=$${1#*:}; name=$$0-$$corner$${at:+-$$at}; \
		$(SIGNOFF) sim runs/crossings.toml $$0 --corner $$corner $${at:+--at $$at} --out build/crossings/$$name \
		> build/crossings/$$name.log 2>&1 || { echo "$$name failed"; exit 255; }'
	@grep -h "^[a-z_]* [a-z_0-9]*:" build/crossings/*.log

# DRAWN CORE
# Magic runs each script in build/layout and writes CELL.gds there. Magic leaves EXTBlock and nSD
# out of rhigh, so the integrator's GDS gets them from a KLayout step.
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

build/layout/integrator.gds: layout/integrator.tcl layout/resistor_layers.py
	@mkdir -p build/layout
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/resistor_layers.py $@

# SIGN-OFF RUNS SIDE BY SIDE
# Each configuration writes its own log, printed whole once every run has ended, and its CPU
# time. signoff sizes its jobs to all cores, so runs side by side share them. The configurations
# of the second list run at a lower priority and take the cores that the others leave idle.
define side_by_side
	@mkdir -p build/logs
	@for config in $(1); do \
		case " $(2) " in *" $$config "*) niceness=10 ;; *) niceness=0 ;; esac; \
		{ nice -n $$niceness /usr/bin/time -o build/logs/$$config.time -f "%U %S %e" \
			$(SIGNOFF) run signoff/$$config.toml > build/logs/$$config.log 2>&1; \
		  echo $$? > build/logs/$$config.status; } & \
	done; wait; \
	status=0; for config in $(1); do cat build/logs/$$config.log; test "$$(cat build/logs/$$config.status)" = 0 || status=1; done; \
	exit $$status
endef

# EXTRACTED CORE, EACH DRAWN CELL ON ITS OWN ROW
pex: layout
	$(call side_by_side,$(DRAWN))

# TESTS AND SIGN-OFF
pytest: setup
	$(PYTHON) -m pytest -q tests

# The modulator's tb runs are the longest. The drawn cells' own benches hold one cell each and are
# short (Agatrickle, Run times). The comparator's configuration stays at the lower priority.
signoff: layout
	$(call side_by_side,agatrickle $(DRAWN),comparator)

test: pytest layout
	@status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory times pending; exit $$status

# CPU seconds of each whole configuration, and the wall and CPU seconds of each simulation run of
# the last signoff runs. A run's wall time comes from its folder's first and last file, and its CPU
# time from the cpu_seconds line that agatrickle/cpu.py adds to its log (ngspice for a deck, the
# command and its children for a command bench). A run without that line prints "none".
times:
	@echo "CPU and wall seconds of each configuration:"
	@for log in build/logs/*.time; do \
		awk -v name=$$(basename $$log .time) 'NF == 3 { printf "%6.0f CPU  %6.0f wall  %s\n", $$1 + $$2, $$3, name }' $$log; \
	done
	@echo "wall and CPU seconds of each run (configuration, bench, corner):"
	@for run in build/signoff/*/spec/*/*/; do \
		first=$$(stat -c %Y $$run*.cmd | sort -n | head -1); last=$$(stat -c %Y $$run* | sort -n | tail -1); \
		cpu=$$(cat $$run/run.log $$run/command.log 2>/dev/null | sed -n 's/^cpu_seconds = \([0-9.]*\)$$/\1/p' | tail -1); \
		echo "$$run" | awk -F/ -v seconds=$$((last - first)) -v cpu="$${cpu:-none}" \
			'{ printf "%6d wall  %8s CPU  %s %s %s\n", seconds, cpu, $$3, $$5, $$6 }'; \
	done

pending:
	@echo "signoff/pending, the rows not yet met and the parts not yet built:"
	@cat signoff/pending

clean:
	rm -rf build spec
