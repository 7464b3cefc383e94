PDK_ROOT ?= /opt/pdk
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
YOSYS ?= yosys

export PDK_ROOT

.DELETE_ON_ERROR:
.PHONY: setup build logic decks check-decks typical test

# set-up: Python packages the benches, model and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

build: logic check-decks

# whole-macro decks come from their generator
decks:
	$(PYTHON) benches/write_decks.py benches

check-decks:
	mkdir -p build/decks
	$(PYTHON) benches/write_decks.py build/decks
	for deck in sine codes step startup_a startup_b; do cmp build/decks/$$deck.sp benches/$$deck.sp; done

# the whole macro at typical: the full-scale sine
typical: build
	signoff sim signoff/daptrim.toml sine --corner tt

# logic
logic: build/logic/dac_logic.spice

build/logic/dac_logic.json: rtl/dac_logic.sv logic/synth.tcl
	mkdir -p build/logic
	TMPDIR=/tmp $(YOSYS) -q -l build/logic/synth.log -c logic/synth.tcl

build/logic/dac_logic.spice: build/logic/dac_logic.json logic/spice_netlist.py
	$(PYTHON) logic/spice_netlist.py $< --cells $(STDCELL)/spice/sg13g2_stdcell.spice \
		--top dac_logic --ports CLK EN D THM THL -o $@

# tests
test: build
	$(PYTHON) -m pytest -q tests
