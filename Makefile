PYTHON ?= python3
SECTIONS := 10

.PHONY: all tank tank-check gmid test typical signoff clean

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

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# WHOLE CIRCUIT AT TYPICAL
typical:
	signoff sim signoff/vco.toml function --corner typical
	signoff sim signoff/vco.toml tuning --corner typical

signoff: tank-check
	signoff run signoff/vco.toml

clean:
	rm -rf build
