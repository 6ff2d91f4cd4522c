# CPU of the heaviest benches against an earlier commit

CPU_COMPARE := build/cpu_compare
OLD ?= 7e597c2

.PHONY: cpu-compare

# run images, linearity (nominal and two seeds) and power at tt in clones of OLD and HEAD, all six side by side
# The old clone's images bench starts three ngspice processes of its own, so the two clones together keep
# about as many processes as the machine has cores. The table goes to build/cpu_compare/cpu_compare.md.
cpu-compare: $(SETUP)
	rm -rf $(CPU_COMPARE)
	mkdir -p $(CPU_COMPARE)
	git clone -q . $(CPU_COMPARE)/old_tree
	git -C $(CPU_COMPARE)/old_tree checkout -q $(OLD)
	git clone -q . $(CPU_COMPARE)/new_tree
	$(MAKE) --no-print-directory -C $(CPU_COMPARE)/old_tree all
	$(MAKE) --no-print-directory -C $(CPU_COMPARE)/new_tree all
	$(PYTHON) scripts/cpu_compare.py $(CPU_COMPARE)/old_tree $(CPU_COMPARE)/new_tree $(CPU_COMPARE)
