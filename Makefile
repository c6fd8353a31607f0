SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/aalf.toml

RANGE ?= A
CORNER ?= tt
TEMP ?=
VDD ?=

RANGES := A B
CORNERS := tt ss ff
corner_name_tt := tt
corner_name_ss := ss_cold
corner_name_ff := ff_hot

.PHONY: all help check-variables setup rtl sim test signoff mc crossings layout layout-gds layout-image kit-rules model model-parameters divider flow flow-image area plots clean

all: rtl test

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

rtl: build/rtl/aalf_divider.vvp

build/rtl/aalf_divider.vvp: rtl/aalf_divider.sv rtl/aalf_divider_cosim.sv rtl/build.sh
	bash rtl/build.sh

help:
	@echo "targets:"
	@echo "  make sim       whole-filter step on transistors, prints corner_hz and dc_gain_db"
	@echo "                 (about 8 min: T, 487 s for range A at tt alone with the drawn amplifiers, README Run time)"
	@echo "  make test      the measurement tests"
	@echo "  make signoff   signoff run, the project's sign-off"
	@echo "  make rtl       builds the divider for d_cosim"
	@echo "  make clean     removes build/"
	@echo "  make mc        fixed-seed mismatch sweeps of RANGE, results in mc/ (hours on 8 cores);"
	@echo "                 BENCHES=\"offset ripple\" reruns only those sweeps and keeps the others"
	@echo "  make crossings each block's shortest bench at the crossings, results in crossings/"
	@echo "  make layout    draws the first-integrator array and the amplifier, runs the kit's DRC, the project's"
	@echo "                 own rule script, LVS and extraction, prints each cell's area and wiring capacitance"
	@echo "                 (about 1 min)"
	@echo "  make layout-image   redraws doc/aalf_int1_array.png and doc/aalf_ota.png from the drawn cells"
	@echo "  make kit-rules the project's own check of LU.b and the wide-line spacings on the drawn cells"
	@echo "  make model     builds the SystemVerilog model, fits its step in both ranges, prints corner_hz and dc_gain_db"
	@echo "  make model-parameters   regenerates the model's default parameters from block simulations at tt"
	@echo "  make divider   the divider's self-checking bench and Icarus reset test (about 2 s)"
	@echo "  make flow      the divider through the stock OpenROAD flow, prints violations, slack and area (about 45 s)"
	@echo "  make flow-image     redraws doc/aalf_divider_layout.png from the routed divider"
	@echo "  make area      area estimates of the analog blocks from their devices"
	@echo "  make plots     the datasheet's plots in doc/ from the sign-off run in RUN, named RUN_NAME (about 5 min)"
	@echo "variables of make sim:"
	@echo "  RANGE=A|B      filter range (default A)"
	@echo "  CORNER=tt|ss|ff   tt is 1.2 V and 25 C; ss runs ss_cold (1.08 V, -20 C, worst-case rhigh and cap_cmim);"
	@echo "                 ff runs ff_hot (1.32 V, 85 C, best-case rhigh and cap_cmim) (default tt)"
	@echo "  TEMP=C         temperature from -20 to 85, in place of the corner's own"
	@echo "  VDD=V          supply from 1.08 to 1.32, in place of the corner's own"

# the variables are checked before anything is installed or built
check-variables:
	@if [[ ! " $(RANGES) " =~ " $(RANGE) " ]]; then \
	  echo "error: RANGE=$(RANGE) is unknown; allowed: $(RANGES)" >&2; exit 2; fi
	@if [[ ! " $(CORNERS) " =~ " $(CORNER) " ]]; then \
	  echo "error: CORNER=$(CORNER) is unknown; allowed: $(CORNERS)" >&2; exit 2; fi
	@$(PYTHON) -c "$$CHECK_NUMBER" TEMP "$(TEMP)" -20 85 C
	@$(PYTHON) -c "$$CHECK_NUMBER" VDD "$(VDD)" 1.08 1.32 V

define CHECK_NUMBER
import math, sys
name, text, low, high, unit = sys.argv[1:]
try:
    value = float(text) if text else 0.5 * (float(low) + float(high))
except ValueError:
    value = math.nan
if not math.isfinite(value):
    sys.exit(f"error: {name}={text} is not a number")
if not float(low) <= value <= float(high):
    sys.exit(f"error: {name}={text} is outside the allowed range {low} to {high} {unit}")
endef
export CHECK_NUMBER

# whole filter step at one corner, for example make sim RANGE=B CORNER=ss TEMP=-20
sim: check-variables setup rtl layout-gds
	signoff sim $(CONFIG) step_$(shell echo $(RANGE) | tr AB ab) --corner $(corner_name_$(CORNER)) \
	  $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl layout-gds
	signoff run $(CONFIG)

# fixed-seed mismatch beyond the sign-off run, for example make mc RANGE=B; writes mc/results_a.md or _b.md
BENCHES ?=
mc: check-variables setup rtl layout-gds
	bash mc/run.sh $(RANGE) $(BENCHES)

# each block's shortest bench at the crossings of the specification's ranges; writes crossings/results.md
crossings: setup rtl layout-gds
	bash crossings/run.sh

# drawn cells: klayout scripts, the kit's drc on one thread, then lvs and extraction in signoff
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
DRAWN := aalf_int1_array aalf_ota
KIT_DRC := $(KLAYOUT_PATH)/tech/drc/ihp-sg13g2.drc
KIT_DRC_EXTRA := $(KLAYOUT_PATH)/tech/drc/rule_decks/sg13g2_maximal.drc

layout-gds: $(DRAWN:%=build/gds/%.gds) build/merged/aalf_ota.spice

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds
	klayout -zz -r $<

# the amplifier's netlist for simulation: one device per schematic instance, merged from the fingers
# that the extraction gives, with merged set to "" since this netlist does not exist yet
build/merged/aalf_ota.spice: build/gds/aalf_ota.gds cells/aalf_ota.spice tools/merge_fingers.py
	signoff extract -D merged= --out build/signoff/aalf_ota.extract signoff/aalf_ota.toml aalf_ota
	$(PYTHON) tools/merge_fingers.py --schematic cells/aalf_ota.spice --cell aalf_ota build/extracted/aalf_ota.spice $@

layout: setup layout-gds
	@for cell in $(DRAWN); do \
	  mkdir -p build/drc/$$cell; rm -f build/drc/$$cell/*; start=$$(date +%s); \
	  for deck in $(KIT_DRC) $(KIT_DRC_EXTRA); do \
	    name=$$(basename $$deck .drc); \
	    klayout -b -r $$deck -rd input=$(CURDIR)/build/gds/$$cell.gds -rd report=$(CURDIR)/build/drc/$$cell/$$name.lyrdb \
	      -rd topcell=$$cell -rd top_cell=$$cell -rd run_mode=flat -rd threads=1 -rd thr=1 -rd no_recommended=false \
	      -rd log=$(CURDIR)/build/drc/$$cell/$$name.log >/dev/null || { echo "drc: $$name did not run on $$cell" >&2; exit 1; }; \
	  done; \
	  count=$$($(PYTHON) -c "$$COUNT_VIOLATIONS" build/drc/$$cell/*.lyrdb) || exit 1; \
	  echo "drc: $$cell, $$count violations in $$(( $$(date +%s) - start )) s, reports in build/drc/$$cell"; \
	  [ "$$count" = 0 ] || exit 1; \
	  $(PYTHON) tools/kit_rules.py build/gds/$$cell.gds $$cell || exit 1; \
	  signoff run signoff/$$cell.toml --only lvs,pex || exit 1; \
	  $(PYTHON) -c "$$PRINT_FIGURES" build/signoff/$$cell/report.json $$cell || exit 1; \
	done

# LU.b and the wide-line spacing rules, measured by the project's own script
kit-rules: setup layout-gds
	@for cell in $(DRAWN); do $(PYTHON) tools/kit_rules.py build/gds/$$cell.gds $$cell || exit 1; done

layout-image: layout-gds
	@for cell in $(DRAWN); do klayout -zz -rd cell=$$cell -r layout/image.py || exit 1; done

define COUNT_VIOLATIONS
import sys, xml.etree.ElementTree as tree
if len(sys.argv) < 3:
    sys.exit("drc: a report is missing")
count = 0
for report in sys.argv[1:]:
    root = tree.parse(report).getroot()
    if root.find("categories") is None:
        sys.exit(f"drc: {report} lists no rules")
    items = root.find("items")
    count += 0 if items is None else len(items)
print(count)
endef
export COUNT_VIOLATIONS

define PRINT_FIGURES
import json, sys
figures = json.load(open(sys.argv[1]))["figures"]
cell = sys.argv[2]
print(f"{cell} area: {figures[cell + '.area_um2']:.0f} um2")
print(f"{cell} wiring capacitance: {figures[cell + '.wiring_fF']:.0f} fF")
endef
export PRINT_FIGURES

# the SystemVerilog model's own step in both ranges, with the committed parameters
model: setup
	$(PYTHON) -m model.run --folder build/model

# regenerates model/aalf_model_parameters.svh from the tone bench's block simulations at tt
model-parameters: setup rtl layout-gds
	$(PYTHON) tools/model_parameters.py

# the divider's Icarus benches and its stock OpenROAD flow, in build/divider and build/flow
divider:
	sh benches/divider.sh

flow:
	sh flow/run.sh

flow-image: flow
	$(PYTHON) flow/image.py build/flow/results/ihp-sg13g2/aalf_divider/base/6_final.gds doc/aalf_divider_layout.png

# the committed plots name the CI run they were drawn from, so RUN_NAME must say which run RUN holds
RUN ?= build/signoff/aalf
RUN_NAME ?= the sign-off run left in $(RUN)
plots: setup layout-gds
	$(PYTHON) tools/datasheet_plots.py --run $(RUN) --run-name "$(RUN_NAME)" --out doc

area:
	$(PYTHON) tools/area_estimate.py aalf_prefilter aalf_ota aalf_cmfb aalf_int1_array aalf_int2_array aalf_phases aalf_bias

clean:
	rm -rf build
