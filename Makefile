BASE_PYTHON ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all venv typ corners mc startup review model-check sweep-pin crossings phase-noise layout drc lvs pex test unit signoff cases datasheet clean

all: typ

# ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# SIMULATION
typ: venv layout
	signoff sim signoff/tripler.toml tripler --corner tt

corners: venv layout
	signoff sim signoff/tripler.toml tripler

mc: venv layout
	signoff sim signoff/tripler.toml mismatch --corner tt

startup: venv layout
	signoff sim signoff/tripler.toml startup

# Headroom at the two low-supply points and the first-run figures
review: venv layout
	signoff sim signoff/tripler.toml review --corner tt,ss_cold --out build/review/cold
	signoff sim signoff/tripler.toml review --corner ff_hot --at vdd=1.08 --out build/review/hot

# Model fitted from block runs and compared with the transistors at every corner
model-check: venv layout
	signoff sim signoff/tripler.toml model

# LO-level sweep on the model outside CI, recorded in doc/sweep-pin.md, .csv and .png.
# The record is written even when a corner fails, and the target then fails.
sweep-pin: venv layout
	@status=0; \
	signoff sim benches/sweep_pin.toml sweep_pin -j 3 --out build/sweep_pin || status=1; \
	$(PYTHON) -m lotrim.sweep record build/sweep_pin || status=1; \
	exit $$status

# Range crossings outside CI, recorded in doc/crossings.md
crossings: venv layout
	$(PYTHON) -m lotrim.crossings

# Added phase-noise estimate outside CI, recorded in doc/phase-noise.md and doc/phase-noise.csv.
# The record is written even when a corner fails, and the target then fails.
phase-noise: venv layout
	@status=0; \
	signoff sim benches/phase_noise.toml phase_noise -j 2 --out build/phase_noise || status=1; \
	$(PYTHON) -m lotrim.phase_noise record build/phase_noise || status=1; \
	exit $$status

# LAYOUT
# Writes build/layout/core_path.gds and doc/core_path.png.
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core_path.py

drc: layout
	signoff run signoff/core_path.toml --only drc

lvs: layout
	signoff run signoff/core_path.toml --only lvs

pex: layout
	signoff run signoff/core_path.toml --only pex

# TESTS AND SIGN-OFF
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

# The tripler's configuration holds most of the runs. It runs ten at once, so that its ten
# mismatch samples, the longest runs, go side by side rather than in two waves on eight cores.
# The small configurations run beside it on one core each, and their reports follow its own.
MAIN_CONFIG := signoff/tripler.toml
MAIN_JOBS := 10
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))

signoff: venv layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
	  signoff run -j 1 $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run -j $(MAIN_JOBS) $(MAIN_CONFIG)"; signoff run -j $(MAIN_JOBS) $(MAIN_CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do \
	  echo "== signoff run -j 1 $$config"; cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "== pending items"; cat signoff/pending; exit $$status

# DATASHEET
# doc/datasheet.md and its plots, from the configuration folders of the last sign-off run
SIGNOFF_OUT ?= build/signoff
SIGNOFF_ABOUT ?= the last make signoff

datasheet: venv
	@for config in $(basename $(notdir $(CONFIGS))); do \
	  test -f $(SIGNOFF_OUT)/$$config/report.json || { echo "$(SIGNOFF_OUT)/$$config holds no sign-off run: run make signoff first"; exit 1; }; \
	done
	$(PYTHON) -m lotrim.datasheet --signoff $(SIGNOFF_OUT) --about "$(SIGNOFF_ABOUT)"

# GENERATED TEST CASES
cases: venv
	$(PYTHON) tests/cases/generate.py

clean:
	rm -rf build $(VENV)
