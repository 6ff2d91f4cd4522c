# mmdac6 build and checks

CONFIG := signoff/mmdac6.toml
BENCH ?= linearity
CORNER ?= tt
PYTHON ?= python3
SEQUENCER_NETLIST := build/sequencer/mmdac6_sequencer.spice
TYPICAL_BENCHES := stability supply linearity images powerdown wake power

.PHONY: all sequencer bench typical check test results clean

all: sequencer

# synthesise the sequencer to kit cells
sequencer: $(SEQUENCER_NETLIST)

$(SEQUENCER_NETLIST): rtl/mmdac6_sequencer.sv scripts/synth_sequencer.sh
	bash scripts/synth_sequencer.sh

# run one bench at one corner
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# run every bench of the macro at the typical corner, nominal devices
# A row that is still pending makes signoff sim exit non-zero, so every bench runs and
# the rows' verdicts are in its output. Only signoff run signs off.
typical: all
	@for bench in $(TYPICAL_BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || echo "== $$bench: a row is not met, see above"; \
	done

# run the whole sign-off on every configuration
check: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# run the project's own tests
test: all
	$(PYTHON) -m pytest -q tests
	bash tests/sequencer/run.sh

# regenerate the README's table of results from the last run, named by RUN
results:
	$(PYTHON) scripts/results_table.py build/signoff/mmdac6/spec/values.csv README.md "$(RUN)"

clean:
	rm -rf build spec
