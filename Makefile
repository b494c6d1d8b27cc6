PYTHON ?= python3
SECTIONS := 10

.PHONY: all setup tank tank-check gmid layout lines test typical crossings signoff plots layout-plots sweeps clean

all: tank-check test

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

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
LAYOUT := vco_pair vco_tail vco_bank vco_varactor vco_buffer vco_wiring vco_core

layout:
	for cell in $(LAYOUT); do $(PYTHON) layout/$$cell.py --output build/gds || exit 1; done

# MACRO'S LINES
# Sign-off compares this copy with cells/vco_lines.spice, the leaf-joined top cell's line loads.
# Both extractions are capacitance only, as signoff/vco.toml simulates the leaves.
LEAVES := vco_pair vco_tail vco_bank vco_varactor vco_buffer

lines:
	signoff extract signoff/vco_core.toml vco_core --to build/lines/flat --out build/lines/logs/flat
	signoff extract signoff/vco.toml $(LEAVES) --to build/lines/leaves --out build/lines/logs/leaves
	$(PYTHON) -m lcvco.lines --flat build/lines/flat/vco_core.spice \
		--leaves $(foreach cell,$(LEAVES),build/lines/leaves/$(cell).spice) --output build/lines/vco_lines.spice

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# WHOLE CIRCUIT AT TYPICAL
typical: layout
	signoff sim signoff/vco.toml function --corner typical

# The passive crossings are sign-off corners, so this runs the band at them alone.
crossings:
	signoff sim signoff/vco.toml tuning --corner slow_cold_rclow
	signoff sim signoff/vco.toml tuning --corner fast_hot_rchigh

signoff: tank-check layout
	signoff run signoff/vco.toml

# DATASHEET FIGURES
# RUN must name the run that filled build/signoff/vco/spec, because every figure prints it.
plots: layout-plots
	test -n "$(RUN)" || { echo 'set RUN, for example RUN="signoff run signoff/vco.toml, commit abc1234"'; exit 1; }
	$(PYTHON) -m lcvco.plots --run build/signoff/vco/spec --label "$(RUN)" --output doc/plots

# The label names the commit, so draw from a clean tree.
layout-plots: layout
	git diff --quiet HEAD -- layout || { echo 'layout/ has uncommitted changes'; exit 1; }
	$(PYTHON) -m lcvco.plots --layout build/gds --label "layout/ at commit $$(git rev-parse --short HEAD)" --output doc/plots

# LONG SWEEPS, OUTSIDE CI
# Supply pushing is a second bench run at three supplies with --at, because every deck takes its
# supply from the corner's header. It holds vtune at 0.9 V, as a loop filter would, rather than at vdd/2.
# SUPPLIES must match PUSHING_SUPPLIES in lcvco/sweeps.py, which reads those three runs.
# The label names the commit, so run and draw from a clean tree.
SWEPT := lcvco benches cells layout signoff/vco.toml
SUPPLIES := 1.71,1.8,1.89

sweeps: layout
	test -z "$$(git status --porcelain -- $(SWEPT))" || { echo '$(SWEPT) must have no uncommitted changes'; exit 1; }
	git rev-parse --short HEAD > build/sweeps.commit
	signoff sim signoff/vco.toml sweeps --corner typical,slow_cold,fast_hot -j 3 --out build/sweeps
	signoff sim signoff/vco.toml pushing --corner typical --at vdd=$(SUPPLIES) -j 3 --out build/pushing
	test "$$(git rev-parse --short HEAD)" = "$$(cat build/sweeps.commit)" && test -z "$$(git status --porcelain -- $(SWEPT))" \
		|| { echo 'the commit or the tree changed during the runs'; exit 1; }
	$(PYTHON) -m lcvco.sweepplots --run build/sweeps/spec --pushing build/pushing/spec \
		--label "make sweeps on commit $$(cat build/sweeps.commit)" --output doc/plots --summary build/sweeps/summary.rst

clean:
	rm -rf build
