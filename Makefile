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

.PHONY: all setup rtl sim test signoff mc crossings layout model clean

all: rtl test

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

rtl: build/rtl/aalf_divider.vvp

build/rtl/aalf_divider.vvp: rtl/aalf_divider.sv rtl/aalf_divider_cosim.sv rtl/build.sh
	bash rtl/build.sh

# whole filter step at one corner, for example make sim RANGE=B CORNER=ss TEMP=-20
sim: setup rtl
	@if [[ ! " $(RANGES) " =~ " $(RANGE) " ]]; then \
	  echo "error: RANGE=$(RANGE) is unknown; allowed: $(RANGES)" >&2; exit 2; fi
	@if [[ ! " $(CORNERS) " =~ " $(CORNER) " ]]; then \
	  echo "error: CORNER=$(CORNER) is unknown; allowed: $(CORNERS)" >&2; exit 2; fi
	@if [[ -n "$(TEMP)" ]] && ! $(PYTHON) -c 'import sys; t = float(sys.argv[1]); sys.exit(not -20 <= t <= 85)' "$(TEMP)" 2>/dev/null; then \
	  echo "error: TEMP=$(TEMP) is outside the allowed range -20 to 85 C" >&2; exit 2; fi
	@if [[ -n "$(VDD)" ]] && ! $(PYTHON) -c 'import sys; v = float(sys.argv[1]); sys.exit(not 1.08 <= v <= 1.32)' "$(VDD)" 2>/dev/null; then \
	  echo "error: VDD=$(VDD) is outside the allowed range 1.08 to 1.32 V" >&2; exit 2; fi
	signoff sim $(CONFIG) step_$(shell echo $(RANGE) | tr AB ab) --corner $(corner_name_$(CORNER)) \
	  $(if $(TEMP),--at temp=$(TEMP)) $(if $(VDD),--at vdd=$(VDD))

test: setup rtl
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG)

# fixed-seed mismatch beyond the sign-off run, for example make mc RANGE=B; writes mc/results_a.md or _b.md
mc: setup rtl
	@if [[ ! " $(RANGES) " =~ " $(RANGE) " ]]; then \
	  echo "error: RANGE=$(RANGE) is unknown; allowed: $(RANGES)" >&2; exit 2; fi
	bash mc/run.sh $(RANGE)

# each block's shortest bench at the crossings of the specification's ranges; writes crossings/results.md
crossings: setup rtl
	bash crossings/run.sh

layout model:
	@echo "error: make $@ is not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
