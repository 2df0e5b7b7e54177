PYTHON ?= python3.11
VENV := .venv
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SOURCES := $(wildcard kazprim/*.py kazprim/primitives/*.py kazprim/blocks/*.py)
DEVICE_CELLS := pair_abba pair_abba_pmos pair_abba_shared cross_pair tgate_pair inverter inverter_matched mirror moscap

.PHONY: all test study spread energy thesis compare crossings balance floorplan clean

CONVENTIONAL_BENCHES := $(patsubst kazprim/benches/%.sp,build/benches/conventional/%.sp,$(wildcard kazprim/benches/*.sp))

all: $(VENV)/ready build/netlist/.done build/gds/.done $(CONVENTIONAL_BENCHES)

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

build/netlist/.done: $(VENV)/ready $(SOURCES)
	$(VENV)/bin/python -m kazprim.make_netlists build/netlist
	touch $@

# The kit's PCell library writes each preprocessed module to one fixed name in TMPDIR and deletes
# it after loading, so two layout runs at once, such as two faults of one sign-off run, collide.
build/gds/.done: $(SOURCES)
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) -r kazprim/make_layouts.py -rd out=build/gds; \
		status=$$?; rm -rf $$scratch; exit $$status
	touch $@

# The conventional block runs the comparator's own decks with its name in place of the boosted one's.
build/benches/conventional/%.sp: kazprim/benches/%.sp
	mkdir -p $(@D)
	sed 's/boosted_comparator/conventional_comparator/g' $< > $@

test: all
	signoff extract signoff/primitives.toml pair_abba moscap
	signoff extract signoff/comparator.toml boosted_comparator
	signoff extract signoff/conventional.toml conventional_comparator
	$(VENV)/bin/python -m pytest -q tests
	$(VENV)/bin/python -m kazprim.checks.kit_lvs $(DEVICE_CELLS)
	$(VENV)/bin/python -m kazprim.checks.ring build/gds/guard_ring.gds guard_ring
	$(VENV)/bin/python -m kazprim.checks.ring build/gds/guard_ring_nwell.gds guard_ring_nwell --nwell
	$(VENV)/bin/python -m kazprim.checks.ring build/gds/pair_abba.gds pair_abba --shared
	$(VENV)/bin/python -m kazprim.checks.geometry --reference build/gds
	$(VENV)/bin/python -m kazprim.checks.geometry --blocks build/gds
	$(VENV)/bin/python -m kazprim.checks.capacitance --budget doc/offset_budget.md \
		--limits signoff/comparator.limits.toml build/extracted/boosted_comparator.spice
	$(VENV)/bin/python -m kazprim.checks.wiring --budget kazprim/blocks/wiring_budget.toml \
		--pending signoff/pending build/extracted/boosted_comparator.spice
	$(VENV)/bin/python -m kazprim.checks.capacitance --budget doc/conventional.md \
		--limits signoff/conventional.limits.toml build/extracted/conventional_comparator.spice DIP:DIN LP:LN
	$(VENV)/bin/python -m kazprim.checks.rules build/gds/*.gds
	signoff run signoff/primitives.toml
	signoff run signoff/comparator.toml
	signoff run signoff/conventional.toml

# The offset budget takes about 20 minutes with 5 runs at once, so it is not part of make test.
study: all
	$(VENV)/bin/python -m kazprim.study.offset_budget doc/offset_budget.md

# The extraction spread runs outside CI. It extracts the comparator five times and runs about a
# hundred offset searches, two at a time unless --workers says otherwise.
spread: all
	$(VENV)/bin/python -m kazprim.study.extraction_spread doc/extraction_spread.md

# The energy split runs outside CI and saves its run as LABEL, e.g. make energy LABEL='final sizes'.
energy: all
	signoff extract signoff/comparator.toml boosted_comparator
	$(VENV)/bin/python -m kazprim.study.energy_split doc/energy_split.md --label "$(LABEL)"

# The thesis study runs outside CI, WORKERS ngspice runs at once.
WORKERS ?= 2
thesis: all
	signoff extract signoff/comparator.toml boosted_comparator
	$(VENV)/bin/python -m kazprim.study.thesis doc/thesis_study.md --workers $(WORKERS)

# The comparison reads the sign-off values that make test leaves in build/signoff.
compare: all
	signoff extract signoff/comparator.toml boosted_comparator
	signoff extract signoff/conventional.toml conventional_comparator
	$(VENV)/bin/python -m kazprim.study.conventional doc/conventional.md --workers $(WORKERS)

crossings: all
	signoff extract signoff/comparator.toml boosted_comparator
	signoff extract signoff/conventional.toml conventional_comparator
	signoff extract signoff/primitives.toml pair_abba mirror moscap
	$(VENV)/bin/python -m kazprim.study.crossings doc/crossings.md --workers $(WORKERS)

balance: all
	$(VENV)/bin/python -m kazprim.study.group_balance doc/group_balance.md

floorplan: all
	$(VENV)/bin/python -m kazprim.views.floorplan build/gds/boosted_comparator.gds doc/floorplan.png

clean:
	rm -rf build
