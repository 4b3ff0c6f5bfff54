# Taylift build

PYTHON ?= python3
RUN ?= build/runs
VENV ?= .venv
KIT ?= sky130
CELL ?= pump_stage
SIGNOFF_CONFIGS ?= pump_sky130 pump_sg13g2 fuse_sky130 fuse_sg13g2

SIZES := design/$(KIT)/$(CELL).json
SCHEMATIC := design/$(KIT)/$(CELL).spice
LAYOUT_SCRIPT := layout/$(KIT)/$(CELL).tcl
GDS := build/$(KIT)/$(CELL).gds
EXTRACTED := build/extracted/$(CELL).spice
STAMP := $(VENV)/.installed
TAYLIFT := $(VENV)/bin/taylift

.PHONY: all help pdk-guard venv netlist layout extract stage stage-schematic test signoff clean

all: netlist layout extract stage ## netlist, layout, extraction and the stage bench on the extracted netlist

help: ## list the targets
	@grep -E '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk 'BEGIN {FS = ":.*## "} {printf "  %-16s %s\n", $$1, $$2}'

pdk-guard:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "$(PDK_ROOT)/sky130A is missing; check PDK_ROOT" >&2; exit 1; }

# Install once per change of pyproject.toml
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(STAMP) ## the project's virtual environment

netlist: $(STAMP) ## render the schematic netlist from the sizes JSON
	$(TAYLIFT) netlist $(SIZES) -o $(SCHEMATIC)

layout: $(GDS) ## draw the stage in Magic

$(GDS): $(SIZES) $(LAYOUT_SCRIPT) | pdk-guard
	mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(LAYOUT_SCRIPT) < /dev/null
	test -s $@

extract: $(EXTRACTED) ## extract the layout with signoff

$(EXTRACTED): $(GDS) $(SCHEMATIC) | pdk-guard
	signoff extract signoff/pump_$(KIT).toml $(CELL)
	test -s $@

stage: $(STAMP) $(EXTRACTED) | pdk-guard ## stage bench on the extracted netlist, predicted against simulated
	$(TAYLIFT) compare $(SIZES) --netlist $(EXTRACTED) --run-dir $(RUN)

stage-schematic: $(STAMP) | pdk-guard ## stage bench on the schematic netlist (Cpar 0)
	$(TAYLIFT) compare $(SIZES) --netlist $(SCHEMATIC) --run-dir $(RUN)

test: $(STAMP) | pdk-guard ## run the tests
	$(VENV)/bin/pytest -v tests

signoff: | pdk-guard ## run signoff on every configuration
	@failed=""; \
	for name in $(SIGNOFF_CONFIGS); do \
		echo "signoff: $$name"; \
		signoff run signoff/$$name.toml || failed="$$failed $$name"; \
	done; \
	test -z "$$failed" || { echo "signoff failed:$$failed" >&2; exit 1; }

clean: ## remove build outputs and the virtual environment
	rm -rf build $(VENV) taylift.egg-info
	find taylift tests -name __pycache__ -type d -prune -exec rm -rf {} +
