BASE_PYTHON ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))

.PHONY: all venv typ corners mc startup review test unit signoff cases clean

all: typ

# ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# SIMULATION
typ: venv
	signoff sim signoff/tripler.toml tripler --corner tt

corners: venv
	signoff sim signoff/tripler.toml tripler

mc: venv
	signoff sim signoff/tripler.toml mismatch --corner tt

startup: venv
	signoff sim signoff/tripler.toml startup

# Headroom at the two low-supply points and the first-run figures
review: venv
	signoff sim signoff/tripler.toml review --corner tt,ss_cold --out build/review/cold
	signoff sim signoff/tripler.toml review --corner ff_hot --at vdd=1.08 --out build/review/hot

# TESTS AND SIGN-OFF
test: unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  echo "== pending items of $$config"; cat signoff/pending; \
	done; exit $$status

# GENERATED TEST CASES
cases: venv
	$(PYTHON) tests/cases/generate.py

clean:
	rm -rf build $(VENV)
