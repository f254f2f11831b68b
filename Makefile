# D-band receive amplifier on IHP SG13G2

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/dband_amp.toml
CORNER ?= tt

.PHONY: all setup build sim test signoff pending check budget dr1 dr2 dr3 dr4 dr5 dr6 dr7 clean

all: sim

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# nothing is compiled yet: the circuits are netlists and the measurement code is Python
build:
	$(PYTHON) -m compileall -q dband budget

sim: setup
	signoff sim $(MAIN) sparam --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: setup build test signoff pending

# gain budget from a sweep of one unit at every corner
BUDGET_RUNS = build/signoff/unit_ft.sim
budget:
	mkdir -p build/budget
	for corner in tt slow_cold slow_hot fast_cold fast_hot; do \
	  for bench in unit_ft cascode; do \
	    signoff sim budget/unit_ft.toml $$bench --corner $$corner || exit 1; \
	    grep -E '^[a-z_0-9]+ = ' $(BUDGET_RUNS).$$bench/spec/$$bench/$$corner/run.log > build/budget/$${bench%_ft}_$$corner.txt || exit 1; \
	  done; \
	done
	$(PYTHON) budget/gain_budget.py

# design review runs
dr1: budget
	signoff sim $(MAIN) sparam --corner slow_hot

dr2:
	for corner in tt slow_cold fast_hot; do signoff sim $(MAIN) sparam --corner $$corner || exit 1; done

dr3:
	signoff sim $(MAIN) imbalance --corner tt --samples 20
	rm -rf build/dr3 && mkdir -p build/dr3
	git ls-files | tar -cf - -T - | tar -xf - -C build/dr3
	sed -i 's/kh=0.25/kh=0.2/' build/dr3/circuits/dband_xfmr.spice
	cd build/dr3 && signoff sim $(MAIN) imbalance --corner tt --samples 20

dr4:
	signoff sim $(MAIN) wakeup --corner slow_cold

dr5:
	for corner in slow_cold fast_hot; do signoff sim $(MAIN) wakeup --corner $$corner --samples 20 || exit 1; done

dr6:
	for corner in tt slow_cold slow_hot fast_cold fast_hot; do \
	  signoff sim $(MAIN) bias_alone --corner $$corner || exit 1; \
	  signoff sim $(MAIN) wakeup --corner $$corner || exit 1; \
	done

dr7:
	signoff sim signoff/dband_amp.toml bias_alone --corner slow_cold

clean:
	rm -rf build
