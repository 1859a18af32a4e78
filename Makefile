# Agatrickle: modulator benches, measurement tests and sign-off

CONFIG := signoff/agatrickle.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VDD ?=
TEMP ?=
VIN ?=
PYTHON ?= python3
SIGNOFF ?= signoff

# An empty VDD or TEMP keeps the corner's own (tt: 1.2 V, 27 C). An empty VIN runs the deck's
# +0.4 V and, at tt, the -0.6 V run of the negative row beside it. A VIN of its own is still
# judged against the rows' limits, so a missed row there only means another input.
AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(VIN),--at vin=$(VIN))

.PHONY: all setup tb mc pytest test pending clean

all: test

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

# WHOLE MODULATOR
tb: setup
	$(SIGNOFF) sim $(CONFIG) tb --corner $(CORNER) $(AT)

# COMPARATOR MISMATCH, BEFORE AND AFTER TRIM
mc: setup
	$(SIGNOFF) sim $(CONFIG) trim --corner slow --at temp=27 --samples 40

# TESTS AND SIGN-OFF
pytest: setup
	$(PYTHON) -m pytest -q tests

test: pytest
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending, the rows not yet met and the parts not yet built:"
	@cat signoff/pending

clean:
	rm -rf build spec
