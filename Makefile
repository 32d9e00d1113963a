# fusee-clock: the two commands of the README, and their parts.
#   make setup   installs what the project uses (apt and pip packages)
#   make run     the main job: the oscillator at tt (trimmed code, frequency, power,
#                start-up) and a PNG of its waveform in build/plots/ (runs in build/run/)
#   make test    the tests: the sign-off of every row at every corner, the project's own
#                tests, and the pending list
PYTHON ?= python3
CONFIG := signoff/fusee_clock.toml
RUN := build/run
WIRED := fc_rdac fc_bias fc_ramp fc_cmp fc_rdly fc_latch
WIRE := $(WIRED:%=build/wire/%.spice)
DRAWN := fc_cmp fc_latch fc_ramp
GDS := $(DRAWN:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CONFIGS := $(CONFIG) $(DRAWN:%=signoff/%.toml)

.PHONY: setup run test signoff unit pending bench datasheet logic flow wire layout layout-png crossings FORCE

setup:
	bash .ci/setup.sh

run: wire layout
	signoff sim $(CONFIG) trim --corner tt --out $(RUN)/trim
	grep -E '^(code|model_freq_mhz|freq_mhz|freq_error_pct|model_error_pct|power_uw) = ' $(RUN)/trim/spec/trim/tt/command.log
	signoff sim $(CONFIG) startup --corner tt --out $(RUN)/startup
	grep -E '^(handovers|settle_us|settled_freq_mhz) = ' $(RUN)/startup/spec/startup/tt/post.log
	mkdir -p build/plots
	$(PYTHON) scripts/plot_waveform.py $(RUN)/startup/spec/startup/tt build/plots/waveform_tt.png
	@echo "waveform: build/plots/waveform_tt.png"

test: wire layout unit
	rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; \
		$(MAKE) --no-print-directory pending; exit $$rc

unit:
	$(PYTHON) -m pytest -q tests

signoff: wire layout
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

# one bench at one corner while designing: make bench B=cmp_delay C=tt
bench: wire layout
	signoff sim $(CONFIG) $(B) --corner $(or $(C),tt)

# simulation copies of the leaf cells with their estimated wire loads (the leaf files,
# which LVS reads, stay free of them)
wire: $(WIRE)

build/wire/%.spice: spice/%.spice spice/wire/%.loads scripts/wire_netlist.py
	$(PYTHON) scripts/wire_netlist.py $*

# the drawn cells, one KLayout script each (the GDS is never committed)
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/common.py
	$(KLAYOUT) -r layout/$*.py

# the committed layout PNGs
layout-png: $(GDS)
	for c in $(DRAWN); do $(KLAYOUT) -rd cell=$$c -r layout/png.py || exit 1; done

# each block's shortest bench at the crossings of the specification's ranges beyond the
# locked corners (outside CI): make -j2 crossings; logs in build/crossings/CORNER/BENCH.log
CROSSINGS := fast_hot_low_supply slow_hot_low_supply slow_cold_fast_passives fast_hot_slow_passives
CROSSING_BENCHES := bias_startup cmp_delay latch_handover rdac_tc span startup
CROSSING_LOGS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),build/crossings/$(c)/$(b).log))

crossings: $(CROSSING_LOGS)
	@grep -h -e '^[a-z_]* [a-z_]*: ' -e '^row ' -e '^exit ' $(CROSSING_LOGS) | tee build/crossings/summary.txt

# a bench that fails or misses a row is recorded in its log, and the others still run
build/crossings/%.log: FORCE $(WIRE) $(GDS)
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
		--samples 0 -j 1 --out build/crossings/$* > $@ 2>&1; echo "exit $$? $*" >> $@

FORCE:

# the range and span benches' mismatch samples under two seeds besides CI's, at every corner
# (outside CI): make -j3 seeds; logs in build/seeds/SEED/CORNER/BENCH.log, the worst figures
# and the samples without a value in build/seeds/summary.md
SEEDS := 5 6
SEED_SAMPLES := 20
SEED_LOGS := $(foreach s,$(SEEDS),$(foreach c,tt slow_cold fast_hot,$(foreach b,range span,build/seeds/$(s)/$(c)/$(b).log)))

.PHONY: seeds
seeds: $(SEED_LOGS)
	$(PYTHON) benches/seeds_summary.py --samples $(SEED_SAMPLES) $(SEED_LOGS) > build/seeds/summary.md; \
		rc=$$?; cat build/seeds/summary.md; exit $$rc

# as in crossings, a run that fails is recorded in its log, and the others still run
build/seeds/%.log: FORCE $(WIRE) $(GDS)
	@mkdir -p $(@D)
	signoff sim $(CONFIG) $(word 3,$(subst /, ,$*)) --corner $(word 2,$(subst /, ,$*)) \
		--seed $(word 1,$(subst /, ,$*)) --samples $(SEED_SAMPLES) -j 1 --out build/seeds/$* \
		> $@ 2>&1; echo "exit $$? $*" >> $@

# the committed PNGs of the datasheet (doc/): the curves from the last signoff run of the
# oscillator (make signoff or make test) and from the model of both ranges at each corner,
# and the start-up waveform at tt from that run
datasheet: wire layout
	for c in tt slow_cold fast_hot; do \
		signoff sim $(CONFIG) model_ranges --corner $$c --out build/datasheet/$$c || exit 1; done
	$(PYTHON) scripts/datasheet_plots.py --run build/signoff/fusee_clock/spec --ranges build/datasheet --out doc
	$(PYTHON) scripts/plot_waveform.py build/signoff/fusee_clock/spec/startup/tt doc/waveform_tt.png

# the trim-search RTL's own bench while designing (Icarus cases, reset test, Verilator lint)
logic:
	$(PYTHON) benches/logic.py

# the trim-search block through the kit's ORFS on 2 cores, about 5 minutes (in build/flow/)
flow:
	$(PYTHON) benches/flow.py
