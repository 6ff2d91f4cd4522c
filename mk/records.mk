# long records of the real-number model

RECORDS := build/records

.PHONY: records

# run the model's long records at tt and write them to doc/model_records.md, named by RUN
# The signoff run gives the nominal block-run parameters, and its samples the mismatch header, which signoff
# writes only for two samples or more.
records: all $(SETUP)
	@test -n "$(RUN)" || (echo "records: name the run, e.g. RUN=\"make records on a clean clone of abc1234\""; exit 1)
	rm -rf $(RECORDS)
	mkdir -p $(RECORDS)
	date +%s > $(RECORDS)/start
	signoff sim $(CONFIG) model --corner tt --samples 2 --out $(RECORDS)/model
	$(PYTHON) scripts/model_records.py $(RECORDS)/model/spec/model $(RECORDS) $(RECORDS)/start \
		doc/model_records.md "$(RUN)"
