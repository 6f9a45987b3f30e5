# saffron-gain VGA: build, main job, tests and sign-off.
#   make            build everything that is built from source (the logic's simulation and cells)
#   make main       the main job: the top cell vga calibrating and amplifying at typical
#   make check      build, `signoff run` on each configuration, the project's tests, the pending list
#   make test       the project's own tests only
SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all main check test test-measure signoff pending clean
all: logic bench-drive model

include mk/logic.mk
include mk/sweeps.mk
include mk/crossings.mk
include mk/drift.mk
include mk/layout.mk
include mk/model.mk
include mk/flow.mk
include mk/datasheet.mk

main: all
	signoff sim signoff/vga.toml calib --corner tt --samples 0

test-measure:
	python3 -m unittest discover -s tests/measure -t . 2>&1 | tee build/test-measure.log; \
	  test $${PIPESTATUS[0]} -eq 0

test: all test-measure test-logic

signoff: all
	@rc=0; for c in $(CONFIGS); do signoff run $$c || rc=1; done; exit $$rc

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending

check: all
	scripts/check.sh $(CONFIGS)

clean:
	rm -rf build
