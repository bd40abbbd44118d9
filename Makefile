# abelia-tank
PYTHON ?= python3
L ?= 3.73n
F ?= 2.44e9

COSIM := build/cosim/abelia_cal_cosim.so

.PHONY: all coil coil-check cosim logic typical corners mc crossings ramps layout pictures extract model datasheet noise-without-tail-capacitor capacitance-only low-q-coil flow test clean

all: coil-check cosim

# coil model: sweep the width at constant L, write the lumped coil
coil:
	$(PYTHON) -m coilmodel --inductance $(L) --frequency $(F) --output analog/abelia_coil.spice

# the committed coil, rebuilt for signoff's [[rebuilt]] comparison
coil-check:
	mkdir -p build/coil
	$(PYTHON) -m coilmodel --inductance 3.73n --frequency 2.44e9 --output build/coil/abelia_coil.spice

# calibration logic under ngspice d_cosim
cosim: $(COSIM)

$(COSIM): rtl/abelia_cal.sv sim/abelia_cal_cosim.v
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- ../../sim/abelia_cal_cosim.v ../../rtl/abelia_cal.sv

# calibration logic in Icarus: the testbench around the model and the reset test, in build/logic
SEARCH_TOP := build/logic/abelia_cal_model_search.vvp

logic: $(SEARCH_TOP)
	bash sim/run_logic.sh

# one search from reset around the model, for the calibrate bench
$(SEARCH_TOP): sim/abelia_cal_model_search.sv rtl/abelia_cal.sv model/abelia_vco_model.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

# whole circuit from reset with the 64-cycle window, at tt
typical: cosim
	signoff sim signoff/abelia.toml selfcal --corner tt

# every bench at the three corners, nominal devices, one run folder each; figures in build/corners/*.log
JOBS ?= $(shell nproc)
CORNER_BENCHES := selfcal search model calibrate settle carries clock_input noise power span startup divider bank bypass coil
corners: cosim extract
	rm -rf build/corners
	mkdir -p build/corners
	for bench in $(CORNER_BENCHES); do for corner in tt ss_cold ff_hot; do echo $$bench $$corner; done; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/abelia.toml $$0 --corner $$1 --samples 0 \
	    --out build/corners/$$0-$$1 > build/corners/$$0-$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	grep -h "^[a-z_]* [a-z_]*: " build/corners/*.log

# carries under mismatch, 200 samples at tt
mc: extract
	signoff sim signoff/abelia.toml carries --corner tt --samples 200 --out build/mc

# each block's shortest bench at the specification's crossings, once, outside CI; the coil is
# passive, so it takes the R and C crossings only
CROSSING_BENCHES := coil span startup bypass settle bank clock_input divider
crossings: extract
	rm -rf build/crossings
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  if [ $$bench != coil ]; then echo "$$bench ff_hot vdd=1.62"; echo "$$bench ss_cold vdd=1.98"; fi; \
	  echo "$$bench ss_cold_lowrc -"; echo "$$bench ff_hot_highrc -"; done | \
	  xargs -P $(JOBS) -n 3 sh -c 'at=""; [ "$$2" = - ] || at="--at $$2"; \
	    signoff sim benches/crossings.toml $$0 --corner $$1 $$at --samples 0 -D tag=$$0-$$1 \
	    --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1 $$2: exit $$?"'
	grep -h "^[a-z_]* [a-z_]*.*: " build/crossings/*.log

# the whole circuit from a supply ramp at ss_cold and ff_hot, once, outside CI
ramps: cosim extract
	for corner in ss_cold ff_hot; do \
	  signoff sim benches/crossings.toml ramp --corner $$corner -D tag=ramp-$$corner \
	    --out build/ramps/$$corner > build/ramps-$$corner.log 2>&1 & \
	done; wait
	grep -h "^ramp" build/ramps-*.log

# drawn core and bank
layout:
	$(PYTHON) layout/draw_core.py --out build/layout

# their pictures in doc/
pictures: layout
	for cell in abelia_core abelia_bank; do \
	  klayout -zz -r layout/snapshot.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

# netlists of the drawn cells with their wiring capacitance, in build/extracted; the reduced ones
# also carry the layout script's estimate of the contact, via and bus resistance
extract: layout
	signoff extract signoff/abelia_layout.toml
	for cell in abelia_core abelia_bank; do \
	  $(PYTHON) layout/reduce_extracted.py build/extracted/$$cell.spice build/extracted/$$cell.reduced.spice \
	    --series build/layout/$$cell.resistance || exit 1; \
	done

# the model's fit and its agreement with the transistors at the three corners; each corner's
# fitted parameters become the logic bench's table in tests/cases
model: cosim extract
	rm -rf build/model
	mkdir -p build/model
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/abelia.toml model --corner $$corner --samples 0 --out build/model/$$corner \
	    > build/model/$$corner.log 2>&1 & \
	done; wait
	grep -h "^model " build/model/*.log
	for corner in tt ss_cold ff_hot; do \
	  cp build/model/$$corner/spec/model/$$corner/model.params tests/cases/model_$$corner.params || exit 1; \
	done

# datasheet curves: the model bench at the three corners, noise at tt and start-up at ss_cold
DATASHEET_RUNS := model:tt model:ss_cold model:ff_hot noise:tt startup:ss_cold
datasheet: cosim extract
	rm -rf build/datasheet
	mkdir -p build/datasheet
	for run in $(DATASHEET_RUNS); do echo $$run | tr : ' '; done | \
	  xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/abelia.toml $$0 --corner $$1 --samples 0 \
	    --out build/datasheet/$$0-$$1 > build/datasheet/$$0-$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	$(PYTHON) doc/plots.py --out doc --spec $(foreach run,$(DATASHEET_RUNS),build/datasheet/$(subst :,-,$(run))/spec)

# a copy of the tree in $(1)/tree, with the drawn cells' layout and extraction, for the runs below
define copy_tree
	rm -rf $(1)
	mkdir -p $(1)/tree
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(1)/tree
	mkdir -p $(1)/tree/build
	cp -r build/layout build/extracted $(1)/tree/build/
endef

# noise bench on a copy of the tree without the tail capacitor, at every corner and at ff_hot
# with 1.62 V; the figures are in build/without_tail_capacitor/*.log
WITHOUT_CAPACITOR := build/without_tail_capacitor
noise-without-tail-capacitor: extract
	$(call copy_tree,$(WITHOUT_CAPACITOR))
	grep -q '^xct tail vss' $(WITHOUT_CAPACITOR)/tree/analog/abelia_tail.spice
	sed -i '/^xct tail vss/d' $(WITHOUT_CAPACITOR)/tree/analog/abelia_tail.spice
	cd $(WITHOUT_CAPACITOR)/tree && for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/abelia.toml noise --corner $$corner --out build/signoff/$$corner \
	    > ../$$corner.log 2>&1 || exit 1; done
	cd $(WITHOUT_CAPACITOR)/tree && signoff sim signoff/abelia.toml noise --corner ff_hot --at vdd=1.62 \
	  --out build/signoff/ff_hot_1v62 > ../ff_hot_1v62.log 2>&1
	grep -h "pn_1mhz_dbc\|f_tail" $(WITHOUT_CAPACITOR)/*.log

# span and noise at tt and ss_cold, and the bank at the three corners, on the reduced netlists without the
# lumped contact, via and bus resistance, beside the signed-off runs that carry it; figures in
# build/capacitance_only/*.log
CAPACITANCE_ONLY := build/capacitance_only
capacitance-only: extract
	$(call copy_tree,$(CAPACITANCE_ONLY))
	for cell in abelia_core abelia_bank; do \
	  $(PYTHON) layout/reduce_extracted.py build/extracted/$$cell.spice \
	    $(CAPACITANCE_ONLY)/tree/build/extracted/$$cell.reduced.spice || exit 1; \
	done
	cd $(CAPACITANCE_ONLY)/tree && for run in span:tt span:ss_cold noise:tt noise:ss_cold bank:tt bank:ss_cold bank:ff_hot; do \
	  echo $$run | tr : ' '; done | \
	  xargs -P 4 -n 2 sh -c 'signoff sim signoff/abelia.toml $$0 --corner $$1 --out build/signoff/$$0-$$1 \
	    > ../$$0-$$1.log 2>&1; echo "$$0 $$1: exit $$?"'
	grep -h "^span \|^bank \|pn_1mhz_dbc\|q_tank" $(CAPACITANCE_ONLY)/*.log

# the band at ss_cold and ss_cold_lowrc with the coil's Rs raised from 4.651 to 7.712 ohm (Q about 5.5,
# an estimate of current crowding in the inner turns); figures in build/low_q_coil/*.log
LOW_Q_COIL := build/low_q_coil
low-q-coil: extract
	$(call copy_tree,$(LOW_Q_COIL))
	grep -q '^Rs mid b 4.651 ' $(LOW_Q_COIL)/tree/analog/abelia_coil.spice
	sed -i 's/^Rs mid b 4.651 /Rs mid b 7.712 /' $(LOW_Q_COIL)/tree/analog/abelia_coil.spice
	cd $(LOW_Q_COIL)/tree && (signoff sim signoff/abelia.toml coil --corner tt --out build/signoff/coil > ../coil.log 2>&1 & \
	  signoff sim signoff/abelia.toml span --corner ss_cold --out build/signoff/ss_cold > ../span-ss_cold.log 2>&1 & \
	  signoff sim benches/crossings.toml span --corner ss_cold_lowrc --out build/signoff/ss_cold_lowrc \
	    > ../span-ss_cold_lowrc.log 2>&1 & wait)
	grep -h "^coil \|^span " $(LOW_Q_COIL)/*.log

# calibration logic through the stock OpenROAD flow, timed at the slow and fast corners; figures on
# stdout, run folder build/flow
flow:
	$(PYTHON) flow/flow.py

# The unit tests and the drawn blocks' configuration run beside the macro's, the latter at a lower
# priority, so that it takes its cores mostly once the macro's other runs have ended and selfcal, the
# longest, runs alone. signoff starts the macro's runs in the order of the locked rows, which puts
# selfcal behind the carries. The target fails if any of the three fails.
test: all extract
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & unit=$$!; \
	nice -n 10 signoff run -j 3 signoff/abelia_layout.toml > build/signoff_layout.log 2>&1 & layout=$$!; \
	signoff run signoff/abelia.toml > build/signoff_macro.log 2>&1; macro=$$?; \
	wait $$unit; tests=$$?; wait $$layout; drawn=$$?; \
	cat build/pytest.log; echo; cat build/signoff_layout.log; echo; cat build/signoff_macro.log; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	[ $$tests = 0 ] && [ $$drawn = 0 ] && [ $$macro = 0 ]

clean:
	rm -rf build
