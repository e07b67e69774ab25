# kumo-kick: build, test and sign off the start-up chain

PYTHON ?= python3
VENV := .venv
KICK := $(VENV)/bin/kick
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KITS := sky130

.PHONY: all build test signoff sweep clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

build: $(VENV)/installed
	for kit in $(KITS); do $(KICK) build --kit $$kit || exit 1; done

test: build
	$(VENV)/bin/python -m pytest -q

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

sweep: $(VENV)/installed
	$(KICK) sweep --kit sky130 --workers $$(nproc)

clean:
	rm -rf build
