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

.PHONY: all venv views signoff test unit ring-check pump-schematic clean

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

# The pump rows on the block's schematic, 20 samples at each corner.  Its
# 63 runs of about 100 s each do not fit CI, so the schematic is attached
# to a copy of the configuration here and not in signoff/fastlock_cp.toml.
pump-schematic: views
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@sed 's|^schematic = ""$$|schematic = "netlists/fastlock_cp.spice"|' signoff/fastlock_cp.toml > build/pump_schematic.toml
	@grep -q '^schematic = "netlists/fastlock_cp.spice"$$' build/pump_schematic.toml || { echo "pump-schematic: no cell without a schematic"; exit 1; }
	@printf '\n[[bench]]\nname    = "pump"\ndeck    = "benches/pump.sp"\nminutes = 10\n' >> build/pump_schematic.toml
	@for corner in tt ss ff; do \
	  $(SIGNOFF) sim build/pump_schematic.toml pump --schematic --corner $$corner --samples 20 | tee build/pump_schematic_$$corner.txt || exit 1; \
	  rm -rf build/pump_schematic_$$corner; cp -r build/signoff/pump_schematic.sim.pump build/pump_schematic_$$corner; \
	done

clean:
	rm -rf build
