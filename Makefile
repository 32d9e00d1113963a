# fusee-clock: the two commands of the README, and their parts.
#   make setup   installs what the project uses (apt and pip packages)
#   make run     the main job: the oscillator at tt (trimmed code, frequency, power,
#                start-up) and a PNG of its waveform in build/plots/ (runs in build/run/)
#   make test    the tests: the sign-off of every row at every corner, the project's own
#                tests, and the pending list
PYTHON ?= python3
CONFIG := signoff/fusee_clock.toml
RUN := build/run

.PHONY: setup run test signoff unit pending bench plots

setup:
	bash .ci/setup.sh

run:
	@# signoff sim exits 1 here because row model_accuracy has no value yet (no model: see
	@# signoff/pending); the bench's own figures must be there, or the job fails.
	-signoff sim $(CONFIG) trim --corner tt --out $(RUN)/trim
	grep -E '^(code|freq_mhz|freq_error_pct|power_uw) = ' $(RUN)/trim/spec/trim/tt/command.log
	signoff sim $(CONFIG) startup --corner tt --out $(RUN)/startup
	grep -E '^(handovers|settle_us|settled_freq_mhz) = ' $(RUN)/startup/spec/startup/tt/post.log
	mkdir -p build/plots
	$(PYTHON) scripts/plot_waveform.py $(RUN)/startup/spec/startup/tt build/plots/waveform_tt.png
	@echo "waveform: build/plots/waveform_tt.png"

test: unit
	signoff run $(CONFIG); rc=$$?; $(MAKE) --no-print-directory pending; exit $$rc

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# one bench at one corner while designing: make bench B=cmp_delay C=tt
bench:
	signoff sim $(CONFIG) $(B) --corner $(or $(C),tt)

# the committed PNGs of the datasheet (doc/), from runs at tt
plots: run
	cp build/plots/waveform_tt.png doc/waveform_tt.png
