# ----------------------------------------------------------------------------
# Makefile : views, tests and sign-off of fusedcells
# ----------------------------------------------------------------------------

SHELL       := bash
.SHELLFLAGS := -euo pipefail -c

PYTHON  ?= $(shell command -v python3.11 || command -v python3)
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# prints how long a stage took
STAGE = start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

.PHONY: all venv views signoff test unit ring-check clean

all: views

# virtual environment, pinned
$(PY): requirements.txt
	@$(STAGE) \
	$(PYTHON) -c 'import sys; sys.exit(0 if sys.version_info[:2] == (3, 11) else "python 3.11 is needed for the venv")'; \
	$(PYTHON) -m venv $(VENV); \
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt; \
	touch $(PY)

venv: $(PY)

# netlists, GDS and LEF of every cell; the committed views must equal these
views: $(PY)
	@$(STAGE) $(PY) -m fusedcells.build --out build

# every configuration is run, and a FAIL or ERROR in any of them fails the target
signoff: views
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH; it is needed to sign off"; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  $(SIGNOFF) run $$config || status=1; \
	  echo "stage signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done; \
	exit $$status

unit: $(PY)
	@$(STAGE) $(PY) -m pytest -q -p no:cacheprovider tests

# guard-ring rule on every built cell that holds its own rings
ring-check: views
	@$(STAGE) cells=$$($(PY) -m fusedcells.build --ringed); \
	[ -n "$$cells" ] || { echo "ring-check: no ringed cell was built"; exit 1; }; \
	status=0; \
	for entry in $$cells; do \
	  $(PY) -m fusedcells.checks.ring build/gds/$${entry%%=*}.gds $$entry || status=1; \
	done; \
	exit $$status

test: unit ring-check signoff

clean:
	rm -rf build
