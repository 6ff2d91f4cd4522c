# Flow bench cases

These reports were written by OpenROAD in the stock flow of the sequencer. `route_clean.json` is the metrics of a clean detailed route. `route_four.json` and `route_four_drc.rpt` come from a run stopped after the router's second iteration (DETAILED_ROUTE_END_ITERATION = 1), which left four spacing violations. `sta_slow.rpt` and `sta_fast.rpt` are the worst slacks that `flow/sta.tcl` wrote at each corner.
