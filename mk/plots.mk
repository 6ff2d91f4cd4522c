# datasheet plots

RUNDIR ?= build/signoff/mmdac6
PLOTS := doc/wake.png doc/spectra.png doc/linearity.png

.PHONY: plots

# draw the datasheet's plots from a finished sign-off run, named by RUN
plots: $(SETUP)
	@test -n "$(RUN)" || (echo "plots: name the run that made RUNDIR, e.g. RUN=\"CI run of abc1234\""; exit 1)
	$(PYTHON) scripts/plots.py $(RUNDIR) "$(RUN)" doc
