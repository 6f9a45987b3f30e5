# Mismatch and noise sweeps, outside CI

SWEEP_CFG     := sweeps/characterise.toml
SWEEP_RESULTS := sweeps/results
SWEEP_BUILD   := build/sweeps
SWEEP_JOBS    ?= 2
SWEEP_CORNERS := tt,ss_cold,ss_hot,ff_cold
SWEEP_TWO     := tt,ss_cold
SWEEP_TEMPS   := temp=-40,27,85
# CI draws signoff's default samples (ngspice seeds 1, 2); seed 11 draws seeds 110001, 110002, ...
SWEEP_SEED    ?= 11

.PHONY: sweeps sweep-report sweep-dac sweep-cmp sweep-ota sweep-noise sweep-calib
.PHONY: sweep-dac-run sweep-cmp-run sweep-ota-run sweep-ota-temp-run sweep-noise-run sweep-calib-run

# run one signoff sweep and tabulate it: target, bench, signoff options, run folder, runs
# expected (collector options), other collector options, table. A failed run is kept as a failed
# row and fails the target.
define sweep
	@mkdir -p $(SWEEP_RESULTS) $(SWEEP_BUILD)
	@cmd="signoff sim $(SWEEP_CFG) $(2) $(3) -j $(SWEEP_JOBS) --out $(SWEEP_BUILD)/$(4)"; \
	echo "$(1): $$cmd"; rc=0; $$cmd || rc=$$?; \
	python3 -m measure.sweep_runs --runs $(SWEEP_BUILD)/$(4)/spec/$(2) $(5) $(6) \
	  --target $(1) --command "$$cmd" --out $(SWEEP_RESULTS)/$(7) || rc=1; \
	echo "$(1): $(SWEEP_RESULTS)/$(7) (exit $$rc)"; exit $$rc
endef

# rewrite the report after each sweep, whatever its outcome, and pass the outcome on
define and_report
	@rc=0; $(foreach t,$(1),$(MAKE) --no-print-directory $(t) || rc=1;) \
	$(MAKE) --no-print-directory sweep-report || rc=1; exit $$rc
endef

sweeps: sweep-dac sweep-cmp sweep-ota sweep-noise sweep-calib

sweep-report:
	python3 scripts/sweep_report.py $(SWEEP_RESULTS) doc/sweeps.md

sweep-dac:
	$(call and_report,sweep-dac-run)

sweep-cmp:
	$(call and_report,sweep-cmp-run)

sweep-ota:
	$(call and_report,sweep-ota-run sweep-ota-temp-run)

sweep-noise:
	$(call and_report,sweep-noise-run)

sweep-calib:
	$(call and_report,sweep-calib-run)

# trim DAC steps, with every code's current kept for the model
DAC_COLLECT := --post --data dac_steps.dat --columns i_t1 i_t2 i_tb i_d1 i_d2 --scale 1e9 \
  --columns-out $(SWEEP_RESULTS)/dac_codes.csv
sweep-dac-run:
	$(call sweep,sweep-dac,dac,--corner $(SWEEP_TWO) --samples 20 --seed $(SWEEP_SEED),dac,--samples 40,$(DAC_COLLECT),dac_steps.csv)

# comparator offset at every corner, to find its worst
sweep-cmp-run:
	$(call sweep,sweep-cmp,cmp,--corner $(SWEEP_CORNERS) --samples 20 --seed $(SWEEP_SEED),cmp,--samples 80,,cmp_offset.csv)

# opamp offset over mismatch, and the trim step over temperature at nominal
sweep-ota-run:
	$(call sweep,sweep-ota,ota,--corner $(SWEEP_TWO) --samples 20 --seed $(SWEEP_SEED),ota,--samples 40,--post,ota_offset.csv)

sweep-ota-temp-run:
	$(call sweep,sweep-ota,ota,--corner tt --at $(SWEEP_TEMPS),ota_temp,--nominal 3,--post,ota_trim_temp.csv)

# decision noise estimate, nominal, at each corner
NOISE_NOTE := an estimate from .noise (ngspice devices are silent in transient)
sweep-noise-run:
	$(call sweep,sweep-noise,noise,--corner $(SWEEP_CORNERS),noise,--nominal 4,--post --note "$(NOISE_NOTE)",noise.csv)

# the calib bench over mismatch (2 to 4 min a run); its typical-corner row adds a run without
# mismatch at each corner
sweep-calib-run: logic
	$(call sweep,sweep-calib,calib,--corner $(SWEEP_CORNERS) --samples 10 --seed $(SWEEP_SEED),calib,--samples 40 --nominal 4,--post,calib.csv)
