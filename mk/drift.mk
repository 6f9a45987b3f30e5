# drift targets
.PHONY: sweep-drift sweep-drift-run drift-report

DRIFT_OUT  := build/drift/sweep
DRIFT_TREE := build/drift/tree
DRIFT_SIM  := signoff sim sweeps/drift.toml
DRIFT_RUNS := drift_span drift_cold_to_hot drift_hot_to_cold

# Ten mismatch samples at tt: codes found at 27 C held from -40 to 85 C, and codes found at one
# end of the range used at the other. Writes sweeps/results/drift.csv and prints the report.
# The lock keeps a second sweep out of the same folders.
sweep-drift:
	@mkdir -p build
	flock -n build/drift.lock $(MAKE) --no-print-directory sweep-drift-run

sweep-drift-run:
	rm -rf $(DRIFT_TREE) $(DRIFT_OUT)
	mkdir -p $(DRIFT_TREE) $(DRIFT_OUT)
# copy the tree and build it, so that edits made during the sweep don't reach it
	git ls-files -co --exclude-standard | while read -r f; do \
	  if test -f "$$f"; then cp --parents "$$f" $(DRIFT_TREE) || exit 1; fi; done
	$(MAKE) -s -C $(DRIFT_TREE) all
# record the commit and the changed sources
	python3 -c 'from measure.sweep_runs import working_commit; print(working_commit("."))' \
	  > $(DRIFT_OUT)/commit.txt
# run the three benches, two calibrations at a time, then collect every figure
	@rc=0; for b in $(DRIFT_RUNS); do \
	  echo "sweep-drift: $$b, 10 samples at tt"; \
	  (cd $(DRIFT_TREE) && $(DRIFT_SIM) $$b --corner tt --samples 10 -j 2 \
	    --out $(CURDIR)/$(DRIFT_OUT)/$$b) > $(DRIFT_OUT)/$$b.log 2>&1 || rc=1; \
	  tail -n 3 $(DRIFT_OUT)/$$b.log; \
	done; \
	python3 scripts/drift_report.py collect $(DRIFT_OUT) "$(DRIFT_SIM) BENCH --corner tt \
	  --samples 10 -j 2 (BENCH: $(DRIFT_RUNS))" || rc=1; exit $$rc

# print the report's section from sweeps/results/drift.csv
drift-report:
	python3 scripts/drift_report.py
