PYTHON ?= python3
SECTIONS := 10

.PHONY: all tank tank-check gmid layout test typical crossings signoff plots clean

all: tank-check test

# COIL LADDER
tank:
	$(PYTHON) -m lcvco.ladder --sections $(SECTIONS) --output cells/vco_tank.spice

# Sign-off compares this copy with the committed netlist.
tank-check:
	mkdir -p build/tank
	$(PYTHON) -m lcvco.ladder --sections $(SECTIONS) --output build/tank/vco_tank.spice

# GM/ID TABLES
gmid:
	$(PYTHON) -m lcvco.gmid build --corner all --output tables

# CORE LAYOUT
layout:
	$(PYTHON) layout/core.py --output build/gds

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# WHOLE CIRCUIT AT TYPICAL
typical: layout
	signoff sim signoff/vco.toml function --corner typical

# Low MIM capacitance with slow devices sets the lowest frequency, high with fast the highest.
crossings:
	signoff sim benches/crossings.toml tuning --corner slow_cold_caplow
	signoff sim benches/crossings.toml tuning --corner fast_hot_caphigh

signoff: tank-check layout
	signoff run signoff/vco.toml

# DATASHEET FIGURES
# RUN must name the run that filled build/signoff/vco/spec, because every figure prints it.
plots:
	test -n "$(RUN)" || { echo 'set RUN, for example RUN="signoff run signoff/vco.toml, commit abc1234"'; exit 1; }
	$(PYTHON) -m lcvco.plots --run build/signoff/vco/spec --label "$(RUN)" --output doc/plots

clean:
	rm -rf build
