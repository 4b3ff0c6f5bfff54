# Taylift build

PYTHON ?= python3
RUN ?= build/runs
VENV ?= .venv
KIT ?= sky130
KITS ?= sky130 sg13g2
CELL ?= pump_stage
JOBS ?= 2
SIGNOFF_CONFIGS ?= pump_sky130 pump_sg13g2 fuse_sky130 fuse_sg13g2

SIZES := design/$(KIT)/$(CELL).json
SCHEMATIC := design/$(KIT)/$(CELL).spice
LAYOUT_SCRIPT := layout/$(KIT)/$(CELL).tcl
GDS := build/$(KIT)/$(CELL).gds
EXTRACTED := build/extracted/$(CELL).spice
STAMP := $(VENV)/.installed
TAYLIFT := $(VENV)/bin/taylift

# Hdl21 venv, with Python 3.11 named because pip under 3.13 falls back to an hdl21 source release that does not build
HDL21_PYTHON ?= python3.11
HDL21_VENV ?= .venv-hdl21
HDL21_PACKAGES := hdl21==7.0.0 sky130-hdl21==7.0.0 ihp-hdl21==7.0.0 vlsir==7.0.0 vlsirtools==7.0.0 pydantic==2.6.4
HDL21_STAMP := $(HDL21_VENV)/.installed

.PHONY: all help pdk-guard venv size netlist benches layout extract stage stage-schematic compare compare-pump record \
	devices fit-rise benchmark test signoff characterise-pump states clean

all: size netlists benches layout extract stage compare ## sizes, netlists, pump decks, stage layout and benches, and the model table

help: ## list the targets
	@grep -E '^[a-zA-Z_-]+:.*## ' $(MAKEFILE_LIST) | awk 'BEGIN {FS = ":.*## "} {printf "  %-18s %s\n", $$1, $$2}'

pdk-guard:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "$(PDK_ROOT)/sky130A is missing; check PDK_ROOT" >&2; exit 1; }

# Install once per change of pyproject.toml
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

venv: $(STAMP) ## the project's virtual environment

size: $(STAMP) ## search the sizes of both kits, or keep the committed ones when no input changed
	for kit in $(KITS); do $(TAYLIFT) size $$kit --if-changed || exit 1; done

netlist: $(STAMP) ## render the stage netlist from the sizes JSON
	$(TAYLIFT) netlist $(SIZES) -o $(SCHEMATIC)

benches: $(STAMP) ## the SKY130 pump's sign-off decks from its sizes and netlist
	$(TAYLIFT) benches design/sky130/charge_pump.json --netlist design/sky130/charge_pump.spice -o benches/sky130

# Settled benches whose runs give the stored states, and the folder of those runs
STATE_BENCHES ?= n4 n1
STATE_RUNS := build/states

states: $(STAMP) | pdk-guard ## store the settled state of each sign-off corner from runs of n4 and n1, then rewrite the decks
	signoff sim signoff/pump_sky130.toml $(STATE_BENCHES) --samples 0 -j $(JOBS) --out $(STATE_RUNS) \
		|| echo "states: signoff sim exited with $$?; taylift states reads what the runs printed"
	$(TAYLIFT) states sky130 $(STATE_RUNS) --benches $(shell echo $(STATE_BENCHES) | tr ' ' ',')
	$(MAKE) --no-print-directory benches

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
	$(TAYLIFT) stage $(SIZES) --netlist $(EXTRACTED) --run-dir $(RUN)

stage-schematic: $(STAMP) | pdk-guard ## stage bench on the schematic netlist (Cpar 0)
	$(TAYLIFT) stage $(SIZES) --netlist $(SCHEMATIC) --run-dir $(RUN)

compare: $(STAMP) | pdk-guard ## chains of 1 to 4 stages on both kits at every sign-off corner against the model
	$(TAYLIFT) compare --jobs $(JOBS) --run-dir $(RUN)

# Settled stage counts of the sign-off run; n3 and n2 run in characterisation (build/characterise/runs)
COMPARE_STAGES ?= 4,1

compare-pump: $(STAMP) ## the whole SKY130 pump's model against the figures of its last sign-off run
	$(TAYLIFT) compare-pump design/sky130/charge_pump.json --runs build/signoff/pump_sky130/spec --stages $(COMPARE_STAGES)

record: $(STAMP) | pdk-guard ## the comparison, recording the model's misses for the search's margins
	$(TAYLIFT) compare --jobs $(JOBS) --run-dir $(RUN) --record

devices: $(STAMP) | pdk-guard ## characterise the switch and MIM devices of both kits
	for kit in $(KITS); do $(TAYLIFT) characterise $$kit --jobs $(JOBS) --run-dir $(RUN) || exit 1; done

fit-rise: $(STAMP) | pdk-guard ## fit the model's start-up term of both kits to ngspice
	for kit in $(KITS); do $(TAYLIFT) fit-rise $$kit --jobs $(JOBS) --run-dir $(RUN) || exit 1; done

benchmark: $(STAMP) | pdk-guard ## time the search against one ngspice run of the n4 length
	for kit in $(KITS); do $(TAYLIFT) benchmark $$kit --run-dir $(RUN) || exit 1; done

test: $(STAMP) $(HDL21_STAMP) | pdk-guard ## run the tests
	$(VENV)/bin/pytest -v tests

signoff: | pdk-guard ## run signoff on every configuration
	@failed=""; \
	for name in $(SIGNOFF_CONFIGS); do \
		echo "signoff: $$name"; \
		signoff run signoff/$$name.toml || failed="$$failed $$name"; \
	done; \
	test -z "$$failed" || { echo "signoff failed:$$failed" >&2; exit 1; }

# Load sweep decks, as folder name and load in A, one folder per bench pair that characterise/pump_sky130.toml names
CHARACTERISE_LOADS := 100n:1e-7 300n:3e-7 1u:1e-6 3u:3e-6 10u:1e-5
# Tolerances of the tolerance study, as folder name and reltol
CHARACTERISE_TOLERANCES := 1m:1e-3 100u:1e-4
CHARACTERISE_JOBS ?= 2

characterise-pump: $(STAMP) | pdk-guard ## SKY130 pump at the corners outside sign-off, the crossings and the load sweep (hours)
	for pair in $(CHARACTERISE_LOADS); do \
		$(TAYLIFT) benches design/sky130/charge_pump.json --netlist design/sky130/charge_pump.spice --only n4,n1 \
			--load $${pair#*:} -o build/characterise/decks/load_$${pair%%:*} || exit 1; \
	done
	$(TAYLIFT) benches design/sky130/charge_pump.json --netlist design/sky130/charge_pump.spice --only mode \
		--mode-window 3e-4 --mode-runs down1_early,down3_early -o build/characterise/decks/mode_settled
	for pair in $(CHARACTERISE_TOLERANCES); do \
		$(TAYLIFT) benches design/sky130/charge_pump.json --netlist design/sky130/charge_pump.spice \
			--reltol $${pair#*:} -o build/characterise/decks/tol_$${pair%%:*} || exit 1; \
	done
	$(TAYLIFT) benches design/sky130/charge_pump.json --netlist design/sky130/charge_pump.spice --only n4 \
		--reltol 1e-6 -o build/characterise/decks/tol_1u
	$(TAYLIFT) benches design/sky130/charge_pump.json --netlist design/sky130/charge_pump.spice --only n4 \
		--stale tt:ss_cold -o build/characterise/decks/stale
	$(TAYLIFT) characterise-pump --run --jobs $(CHARACTERISE_JOBS); status=$$?; \
	$(TAYLIFT) characterise-pump --table && exit $$status

clean: ## remove build outputs and the virtual environments
	rm -rf build $(VENV) $(HDL21_VENV) taylift.egg-info
	find taylift tests -name __pycache__ -type d -prune -exec rm -rf {} +

# Hdl21 venv

.PHONY: .venv-hdl21 netlists

$(HDL21_STAMP):
	$(HDL21_PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet $(HDL21_PACKAGES)
	touch $@

.venv-hdl21: $(HDL21_STAMP) ## the Hdl21 venv of the netlist generators

netlists: $(STAMP) ## stage and chain netlists of both kits and the SKY130 pump, through Hdl21 where its venv can be made
	$(MAKE) --no-print-directory .venv-hdl21 || echo "netlists: the Hdl21 venv could not be made, so the Jinja2 templates are used"
	$(TAYLIFT) netlist design/sky130/pump_stage.json -o design/sky130/pump_stage.spice --hdl21-python $(HDL21_VENV)/bin/python
	$(TAYLIFT) netlist design/sky130/charge_pump.json --write chain --hdl21-python $(HDL21_VENV)/bin/python
	$(TAYLIFT) netlist design/sg13g2/charge_pump.json --write both --hdl21-python $(HDL21_VENV)/bin/python
	$(TAYLIFT) netlist design/sky130/charge_pump.json --write pump --hdl21-python $(HDL21_VENV)/bin/python
