# sequencer place and route

.PHONY: flow

# route the sequencer in the stock flow and time it at the slow and fast corners
flow: $(SEQUENCER_NETLIST)
	$(PYTHON) scripts/flow_bench.py
