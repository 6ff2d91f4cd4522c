# NRZ record of the images bench at a tone near 190 MHz

HIGH_TONE := build/high_tone
HIGH_TONE_CORNERS := tt ss_cold

.PHONY: high-tone

# run the NRZ record alone with 59 cycles in 128 samples (184.4 MHz) at tt and ss_cold, side by side
# Its second harmonic aliases to 31.25 MHz. The figures go into the datasheet by hand, with the run named.
# signoff sim exits non-zero here because the image rows are not measured and the 45 dBc row is not meant
# for this tone, so the target checks that each corner printed its figures instead.
high-tone: all $(SETUP)
	rm -rf $(HIGH_TONE)
	mkdir -p $(HIGH_TONE)
	pids=""; for corner in $(HIGH_TONE_CORNERS); do \
		MMDAC6_TONE_CYCLES=59 MMDAC6_MODES=nrz signoff sim $(CONFIG) images --corner $$corner --samples 0 \
			--out $(HIGH_TONE)/$$corner > $(HIGH_TONE)/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done; \
	status=0; for corner in $(HIGH_TONE_CORNERS); do \
		grep -h "^images $$corner: .*nrz_sfdr_dbc=" $(HIGH_TONE)/$$corner.log || { echo "high-tone: no figures at $$corner"; status=1; }; \
	done; exit $$status
