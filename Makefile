# mmdac6 build and checks

CONFIG := signoff/mmdac6.toml
BENCH ?= linearity
CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)
SETUP := build/setup.stamp
SEQUENCER_NETLIST := build/sequencer/mmdac6_sequencer.spice
REDUCED_ARRAY := build/layout/unit_array_reduced.spice
TYPICAL_BENCHES := images power wake linearity powerdown supply stability model noise
TYPICAL_LOGS := $(TYPICAL_BENCHES:%=build/typical/%.log)

.PHONY: all setup sequencer bench model-parameters typical check test results clean

all: sequencer layout $(REDUCED_ARRAY)

include mk/layout.mk
include mk/flow.mk
include mk/plots.mk
include mk/crossings.mk
include mk/records.mk
include mk/power.mk
include mk/high_tone.mk
include mk/cpu_compare.mk

# extract the drawn array and join its fingers for the macro's transient benches
$(REDUCED_ARRAY): $(LAYOUT_GDS) scripts/reduce_extraction.py signoff/unit_array.toml
	signoff extract signoff/unit_array.toml unit_array
	$(PYTHON) scripts/reduce_extraction.py build/extracted/unit_array.spice $@

# install the Python packages that the scripts and tests import
setup: $(SETUP)

$(SETUP): requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# synthesise the sequencer to kit cells
sequencer: $(SEQUENCER_NETLIST)

$(SEQUENCER_NETLIST): rtl/mmdac6_sequencer.sv scripts/synth_sequencer.sh
	bash scripts/synth_sequencer.sh

# run one bench at one corner
bench: all $(SETUP)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# write the real-number model's parameters at one corner from its block runs
model-parameters: all $(SETUP)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)
	cp build/model/$(CORNER)/spec/model/$(CORNER)/mmdac6_model_parameters.svh build/model/$(CORNER)/
	@echo "model parameters at $(CORNER): build/model/$(CORNER)/mmdac6_model_parameters.svh"

# run every bench of the macro at the typical corner, side by side, and print their figures
# A row that is not met makes signoff sim exit non-zero; its verdict stays in the bench's log.
# Only signoff run signs off.
typical: all $(SETUP)
	rm -rf build/typical
	$(MAKE) --no-print-directory -j$(JOBS) $(TYPICAL_LOGS)
	$(PYTHON) scripts/results_table.py print "make typical" \
		$(TYPICAL_BENCHES:%=build/signoff/mmdac6.sim.%/spec/values.csv)
	@grep -h "^== " $(TYPICAL_LOGS)

build/typical/%.log:
	@mkdir -p build/typical
	@echo "== $* at tt started"
	@start=$$(date +%s); \
	signoff sim $(CONFIG) $* --corner tt --samples 0 > $@ 2>&1; status=$$?; \
	echo "== $* at tt: exit $$status after $$(( $$(date +%s) - start )) s" | tee -a $@

# run the whole sign-off on every configuration
check: all $(SETUP)
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# run the project's own tests
test: $(SETUP)
	$(PYTHON) -m pytest -q tests
	bash tests/sequencer/run.sh

# regenerate the README's table of results from the last sign-off run, named by RUN
results: $(SETUP)
	$(PYTHON) scripts/results_table.py readme README.md "$(RUN)" \
		build/signoff/mmdac6/spec/values.csv build/signoff/unit_array/spec/values.csv
	$(PYTHON) scripts/results_table.py datasheet doc/datasheet.md "$(RUN)" \
		build/signoff/mmdac6/spec/values.csv build/signoff/unit_array/spec/values.csv

clean:
	rm -rf build spec
