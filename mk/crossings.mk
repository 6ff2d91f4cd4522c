# crossings of the specification's ranges, outside CI

CROSSINGS_CONFIG := signoff/crossings/mmdac6_crossings.toml
CROSSINGS_CORNERS := ss_cold_high,ff_hot_low,ss_passives_fast,ff_passives_slow
CROSSINGS_BENCHES := stability supply fullscale timing powerdown model

.PHONY: crossings

# run each block's shortest bench once at every crossing and record the table, named by RUN
crossings: all $(SETUP)
	@test -n "$(RUN)" || (echo "crossings: name the run, e.g. RUN=\"make crossings on abc1234\""; exit 1)
	-signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 \
		--out build/crossings > build/crossings.log 2>&1
	$(PYTHON) scripts/results_table.py print "$(RUN)" build/crossings/spec/values.csv > doc/crossings.md
	@tail -n 3 build/crossings.log
