PDK_ROOT ?= /opt/pdk
STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
YOSYS ?= yosys

export PDK_ROOT

.DELETE_ON_ERROR:
.PHONY: setup build logic layout pex layout-png decks check-decks typical test crossings trim-yield trim-law supply-order

# set-up: Python packages the benches, model and tests import
setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib

build: logic layout pex check-decks

# whole-macro decks come from their generator
decks:
	$(PYTHON) benches/write_decks.py benches

check-decks:
	mkdir -p build/decks
	$(PYTHON) benches/write_decks.py build/decks
	for deck in sine codes step startup_a startup_b startup_c startup_d; do cmp build/decks/$$deck.sp benches/$$deck.sp; done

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

# drawn bias core and current array (the GDS stays in build/)
layout: build/gds/bias_core.gds build/gds/current_array.gds

build/gds/bias_core.gds: layout/bias_core.py
	$(PYTHON) layout/bias_core.py $@

build/gds/current_array.gds: layout/current_array.py model/array_order.py
	$(PYTHON) layout/current_array.py $@

# the array's extraction as the whole-macro benches simulate it: Magic's, through signoff, with
# the switch wells' junctions that Magic's rules leave out and the common nodes named by site
pex: build/pex/current_array.spice

build/pex/current_array.spice: build/gds/current_array.gds cells/current_array.spice cells/unit_cell.spice layout/pex.py
	signoff extract signoff/daptrim_array.toml current_array
	$(PYTHON) layout/pex.py build/extracted/current_array.spice $@

# the committed pictures of them, made by layout/plot.py
layout-png: build/gds/bias_core.gds build/gds/current_array.gds
	$(PYTHON) layout/plot.py build/gds/bias_core.gds doc/img/bias_core_layout.png
	$(PYTHON) layout/plot.py build/gds/current_array.gds doc/img/current_array_layout.png

# tests
test: build
	$(PYTHON) -m pytest -q tests

# crossings outside the locked corners, run once by hand and recorded in doc/crossings.md:
# slow and cold at the high supply, fast and hot at the low supply, and the passives at the
# opposite extreme to the transistors (crossing.py reruns a deck that signoff sim left)
SIM = signoff sim signoff/daptrim.toml
CROSSED = build/crossings
crossings: build
	mkdir -p $(CROSSED)
	$(SIM) loop --corner ss_cold --at vdd=3.6 > $(CROSSED)/loop.ss_cold_3v6.txt
	$(SIM) loop --corner ff_cold --at temp=125 --at vdd=3.0 > $(CROSSED)/loop.ff_125c_3v0.txt
	$(SIM) driver --corner ss_cold --at vdd=3.6 --at vddd=1.32 > $(CROSSED)/driver.ss_cold_3v6.txt
	$(SIM) driver --corner ff_cold --at temp=125 --at vdd=3.0 --at vddd=1.08 > $(CROSSED)/driver.ff_125c_3v0.txt
	$(SIM) level_shifter --corner ff_cold --at temp=125 > $(CROSSED)/level_shifter.ff_125c.txt
	$(SIM) fs_trim --corner ss_cold --at vdd=3.6 --at vddd=1.32 > $(CROSSED)/fs_trim.ss_cold_3v6.txt
	$(SIM) fs_trim --corner ff_cold --at temp=125 --at vdd=3.0 --at vddd=1.08 > $(CROSSED)/fs_trim.ff_125c_3v0.txt
	for bench in loop driver level_shifter; do \
	  $(SIM) $$bench --corner ss_hot > /dev/null && \
	  $(PYTHON) benches/crossing.py build/signoff/daptrim.sim.$$bench/spec/$$bench/ss_hot/run.sp res=bcs cap=bcs \
	    > $(CROSSED)/$$bench.ss_hot_passives_bcs.txt && \
	  $(SIM) $$bench --corner ff_cold > /dev/null && \
	  $(PYTHON) benches/crossing.py build/signoff/daptrim.sim.$$bench/spec/$$bench/ff_cold/run.sp res=wcs cap=wcs \
	    > $(CROSSED)/$$bench.ff_cold_passives_wcs.txt || exit 1; \
	done
	$(SIM) fs_trim --corner ss_hot --at vdd=3.0 --at vddd=1.08 > /dev/null
	$(PYTHON) benches/crossing.py build/signoff/daptrim.sim.fs_trim/spec/fs_trim/ss_hot*/corner_trim16.sp res=bcs cap=bcs \
	  > $(CROSSED)/fs_default.ss_hot_passives_bcs.txt
	$(SIM) fs_trim --corner ff_cold --at vdd=3.6 --at vddd=1.32 > /dev/null
	$(PYTHON) benches/crossing.py build/signoff/daptrim.sim.fs_trim/spec/fs_trim/ff_cold*/corner_trim16.sp res=wcs cap=wcs \
	  > $(CROSSED)/fs_default.ff_cold_passives_wcs.txt

# start-up case c (VDDD ramping with VDDA up) at the four corners, recorded in
# doc/supply_order.md (not CI: the whole macro clocked for up to 3 us, about 30 CPU minutes a
# corner); the four corners run at once, each in its own folder
ORDER = build/supply_order
supply-order: build
	rm -rf $(ORDER) && mkdir -p $(ORDER)
	for corner in tt ss_hot ss_cold ff_cold; do \
	  ( $(SIM) supply_order --corner $$corner --out $(ORDER)/$$corner > $(ORDER)/$$corner.txt; \
	    cp $(ORDER)/$$corner/spec/supply_order/$$corner/command.log $(ORDER)/$$corner.log; \
	    cp $(ORDER)/$$corner/spec/supply_order/$$corner/startup_c.log $(ORDER)/$$corner.ngspice.log ) & \
	done; wait
	$(PYTHON) benches/supply_order.py $(ORDER) doc/supply_order.md

# full scale at every trim code at tt, 27 C, 3.3 V and 1.2 V, recorded in doc/trim_law.md (not CI:
# 32 static decks, eight at a time)
LAW = build/trim_law
trim-law: build
	$(SIM) trim_law --corner tt --out $(LAW) > $(LAW).txt
	$(PYTHON) benches/trim_law.py --report $(LAW)/spec/trim_law/tt doc/trim_law.md

# trim yield over 40 fixed-seed mismatch samples, recorded in doc/trim_yield.md (not CI:
# about 13 CPU minutes a sample, 70 minutes on 8 cores)
trim-yield: build
	signoff extract signoff/daptrim_bias.toml bias_core
	$(PYTHON) benches/trim_yield.py --samples 40 --jobs 8 --out doc/trim_yield.md --command "make trim-yield"
