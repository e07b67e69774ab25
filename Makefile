# kumo-kick: build, test and sign off the start-up chain

PYTHON ?= python3
VENV := .venv
KICK := $(VENV)/bin/kick
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KITS := sky130
TABLE_KITS := sky130 sg13g2
TABLES := $(foreach kit,$(TABLE_KITS),$(foreach corner,tt ss ff sf fs,build/tables/$(kit)/$(corner)_27.csv build/tables/$(kit)/transfer_$(corner)_27.csv))

.PHONY: all build test signoff sweep search accept bench transfer pump-accept chain-accept joint fault-predict pump-size datasheet bench-steps clean

all: build

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

build: $(VENV)/installed $(TABLES)
	for kit in $(KITS); do $(KICK) build --kit $$kit || exit 1; done

# One run builds all five corners of a kit, device and transfer tables, so they are the targets of one rule.
build/tables/%/tt_27.csv build/tables/%/ss_27.csv build/tables/%/ff_27.csv build/tables/%/sf_27.csv build/tables/%/fs_27.csv \
build/tables/%/transfer_tt_27.csv build/tables/%/transfer_ss_27.csv build/tables/%/transfer_ff_27.csv \
build/tables/%/transfer_sf_27.csv build/tables/%/transfer_fs_27.csv: kumo_kick/tables.py kumo_kick/kits.py | $(VENV)/installed
	$(KICK) tables --kit $* --workers 2

# One test process per core. A file's tests stay in one process, so that the model figures
# that its tests share are computed once.
test: build
	$(VENV)/bin/python -m pytest -q -n $$(nproc) --dist loadfile --durations=10

signoff: build
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

search: $(VENV)/installed $(TABLES)
	for kit in $(TABLE_KITS); do $(KICK) search --kit $$kit --workers $$(nproc) || exit 1; done

sweep: $(VENV)/installed
	$(KICK) sweep --kit sky130 --workers $$(nproc)

clean:
	rm -rf build

# Both run ngspice bisections at every corner of three designs per kit, one ngspice per worker.
accept: $(VENV)/installed $(TABLES)
	status=0; for kit in $(TABLE_KITS); do $(KICK) accept --kit $$kit --workers 3 || status=1; done; exit $$status

bench: $(VENV)/installed $(TABLES)
	$(KICK) bench --kit $(TABLE_KITS) --workers $$(nproc)

# The pump's transfer stages side by side in ngspice, which rewrites doc/pump_transfer.rst.
transfer: $(VENV)/installed
	$(KICK) transfer --kit $(TABLE_KITS) --workers $$(nproc)

# The ngspice cases that the pump model is held to, which rewrite doc/pump_acceptance_KIT.csv.
pump-accept: $(VENV)/installed $(TABLES)
	status=0; for kit in $(TABLE_KITS); do $(KICK) pump-accept --kit $$kit --workers $$(nproc) || status=1; done; exit $$status

# kick_ring driving kick_pump in ngspice, which rewrites doc/chain_acceptance_KIT.csv.
chain-accept: $(VENV)/installed $(TABLES)
	status=0; for kit in $(KITS); do $(KICK) chain-accept --kit $$kit --workers $$(nproc) || status=1; done; exit $$status

# Every bench with its own time step and a ten times finer one at every corner, on the extracted
# kick_ring and on the pump design's schematic, which rewrites doc/bench_steps_KIT.csv.
KIT ?= sky130
bench-steps: build
	signoff extract signoff/startup_$(KIT).toml kick_ring
	$(KICK) bench-steps --kit $(KIT) --extracted build/extracted/kick_ring.spice --workers $$(nproc)

# The buffer and the pump sized together on the chain model, which rewrites doc/joint_KIT.rst
# and the search's pick in designs/KIT_joint.toml.
joint: $(VENV)/installed $(TABLES)
	for kit in $(KITS); do $(KICK) joint --kit $$kit --workers $$(nproc) || exit 1; done

# The sizing faults predicted on the chain model with the joint sizes, which rewrites
# doc/fault_prediction_KIT.rst.
fault-predict: $(VENV)/installed $(TABLES)
	for kit in $(KITS); do $(KICK) fault-predict --kit $$kit --workers $$(nproc) || exit 1; done

# The pump sizes on the model, which rewrite doc/pump_size_KIT.rst and, where a size meets every
# figure, the [pump] tables of designs/KIT.toml, except on SKY130, whose design file holds the
# joint sizes.
pump-size: $(VENV)/installed $(TABLES)
	for kit in $(TABLE_KITS); do $(KICK) pump-size --kit $$kit --workers $$(nproc) || exit 1; done

datasheet: $(VENV)/installed
	for kit in $(TABLE_KITS); do $(KICK) datasheet --kit $$kit || exit 1; done
