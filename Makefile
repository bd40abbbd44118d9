# abelia-tank
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
L ?= 3.73n
F ?= 2.44e9

COSIM := build/cosim/abelia_cal_cosim.so

.PHONY: all coil coil-check cosim typical layout extract test clean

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

# whole circuit from reset with the 64-cycle window, at tt
typical: cosim
	signoff sim signoff/abelia.toml selfcal --corner tt

# drawn core and bank, and their pictures in doc/
layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py --out build/layout
	for cell in abelia_core abelia_bank; do \
	  klayout -zz -r layout/snapshot.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

# netlists of the drawn cells with their wiring capacitance, in build/extracted
extract: layout
	signoff extract signoff/abelia_layout.toml
	for cell in abelia_core abelia_bank; do \
	  $(PYTHON) layout/reduce_extracted.py build/extracted/$$cell.spice build/extracted/$$cell.reduced.spice || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/abelia.toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
