# power in the NRZ and RCR modes, for the datasheet

POWER_MODES_OUT := build/power_modes

.PHONY: power-modes

# run the power bench at tt with the NRZ and RCR core runs added, and print every mode's figures
# CI runs RC alone, the mode of the locked power row.
power-modes: all $(SETUP)
	rm -rf $(POWER_MODES_OUT)
	POWER_MODES="nrz rcr" signoff sim $(CONFIG) power --corner tt --samples 0 --out $(POWER_MODES_OUT)
	@grep -h "_mw = \|_uw = \|_cpu_s = \|^wall_s = " $(POWER_MODES_OUT)/spec/power/tt/command.log
