# distia build

CELLS := bias_gm inbias cgstage ota capfb pseudores buffer settle
BENCHES := ac noise swing swing_bcs idle pulse loop startup rd recovery settle settle_light power_down
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SUBCIRCUITS := $(CELLS:%=build/cells/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Python packages go into a virtual environment under build/, because a
# distribution's own python3 refuses pip. Its bin folder leads PATH, so the
# benches' post scripts and the model bench run with its interpreter too.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PACKAGES := numpy pytest klayout==0.30.12
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlist layout pictures plots rules sim test unit signoff crossings swing_max recovery_crossings chopper_trial gain_range_trial op_mismatch clean

all: netlist

# Make the virtual environment once
venv: $(PYTHON)

$(PYTHON):
	@echo "venv $(VENV)"
	@python3 -m venv $(VENV)
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

netlist: $(NETLISTS) $(SUBCIRCUITS)

# Netlist one schematic. xschem needs a .xschem folder in HOME, so give it one of its own.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/home/.xschem build/netlist
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1 \
	  || { cat build/netlist/$*.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# Uncomment the subcircuit lines for the block decks
build/cells/%.spice: build/netlist/%.spice
	@mkdir -p build/cells
	@sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@

# Copy bias_gm with its start-up drain open, for benches/blocks/bias_gm_nostart.sp
build/cells/bias_gm_nostart.spice: build/cells/bias_gm.spice
	sed 's/^XMSTART VBP /XMSTART OPEN /' $< > $@

# Type out the capacitor array and the pseudo-resistor stack
xschem/capfb.sch: xschem/capfb.py | $(PYTHON)
	$(PYTHON) xschem/capfb.py $@

xschem/pseudores.sch: xschem/pseudores.py | $(PYTHON)
	$(PYTHON) xschem/pseudores.py $@

# Draw each block that has a layout script. layout/draw.py holds the helpers
# that the input stage and the OTA share.
DRAWN := cgstage ota capfb
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(LAYOUTS)

build/gds/cgstage.gds build/gds/ota.gds: layout/draw.py

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	@echo "layout $*"
	@KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $< -rd output=$@ > build/gds/$*.log 2>&1 \
	  || { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "klayout wrote no layout for $*"; exit 1; }

# Draw a PNG of each layout into doc/, generated and committed
pictures: layout
	@for gds in $(LAYOUTS); do \
	  cell=$$(basename $$gds .gds); \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r scripts/layout_png.py -rd gds=$$gds \
	    -rd lyp=$(KLAYOUT_PATH)/tech/sg13g2.lyp -rd png=doc/layout_$$cell.png -rd width=700 || exit 1; \
	done

# Draw the datasheet's plots into doc/ from the records of the last signoff run and of make swing_max
plots: pictures $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plots.py

# Measure the latch-up tie distance and the wide-line spacing on each drawn block
rules: layout $(PYTHON)
	@status=0; for gds in $(LAYOUTS); do \
	  echo "== rules $$gds"; $(PYTHON) scripts/layout_rules.py $$gds || status=1; \
	done; exit $$status

# Run every bench at tt and print the results table
sim: netlist layout $(PYTHON)
	@missed=""; for bench in $(BENCHES); do \
	  echo "== bench $$bench at tt"; \
	  signoff sim signoff/distia.toml $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "== benches with a missed or failed row:$$missed"; exit 1; fi; \
	echo "== every bench met its rows at tt"

# Run each block's shortest deck at the crossings outside CI
crossings: netlist $(PYTHON)
	$(PYTHON) scripts/crossings

# Raise the output swing at 1.08 V until THD reaches 1 %
swing_max: netlist $(PYTHON)
	$(PYTHON) scripts/swing_max

# Run the recovery bench at the crossings
recovery_crossings: netlist $(PYTHON)
	$(PYTHON) scripts/recovery_crossings

# Run the ac bench on the 8 mismatch samples at ss_cold and print each one's FB - DL and convergence
op_mismatch: netlist layout $(PYTHON)
	$(PYTHON) scripts/op_mismatch

# Run the chopped OTA's decision run on mismatch samples at ff_hot and ss_cold
chopper_trial: netlist
	scripts/chopper_trial 4

# Run the second gain range's trial at 1.08 V for several counts of moved C2 units
gain_range_trial: netlist $(PYTHON)
	$(PYTHON) scripts/gain_range_trial

# Run the measurement tests, then the sign-off on every configuration
test: netlist unit rules signoff

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: netlist layout $(PYTHON)
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
