# D-band receive amplifier on IHP SG13G2

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/dband_amp.toml
CORNER ?= tt

.PHONY: all setup build sim test signoff pending check budget coils crossings oplog dr1 dr2 dr3 dr4 dr5 dr6 dr7 clean

all: sim

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }

# the circuits are netlists and the measurement code is Python; the core's GDS is drawn here
build: layout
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

CORNERS = tt slow_cold slow_hot fast_cold fast_hot

# one bench run that prints its figures; a missed row is a result here, a run with no figures fails
SIM = sh -c 'mkdir -p build && signoff sim "$$@" > build/sim.log 2>&1; cat build/sim.log; grep -Eq "^$$2 [^:]*: [a-z_0-9]+=[-0-9.]" build/sim.log' sim
CROSSINGS = slow_cold fast_hot_low slow_devices_fast_passives fast_devices_slow_passives

# A copy of the tracked tree and the drawn core with one default of the coil model changed ($(1)
# folder, $(2) sed expression); the copy must differ, so a sed that no longer matches stops the target.
define variant
rm -rf $(1) && mkdir -p $(1)/build && git ls-files | tar -cf - -T - | tar -xf - -C $(1) && cp -r build/gds $(1)/build/ && sed -i "$(2)" $(1)/circuits/dband_xfmr.spice && ! cmp -s circuits/dband_xfmr.spice $(1)/circuits/dband_xfmr.spice
endef

# sparam at every corner with every coil inductance 5 percent low and 5 percent high
coils: layout
	mkdir -p build/coils_runs && : > build/coils_runs/results.txt
	for scale in 0.95 1.05; do \
	  { $(call variant,build/coils_$$scale,s/ lscale=1 / lscale=$$scale /); } || exit 1; \
	  for corner in $(CORNERS); do \
	    (cd build/coils_$$scale && signoff sim $(MAIN) sparam --corner $$corner) > build/coils_runs/run.log 2>&1; \
	    grep -q "^sparam $$corner: s21_db=" build/coils_runs/run.log || { cat build/coils_runs/run.log; exit 1; }; \
	    grep -E "^sparam|^row" build/coils_runs/run.log | sed "s/^/lscale $$scale /" | tee -a build/coils_runs/results.txt; \
	  done; \
	done

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings:
	mkdir -p build/crossings && : > build/crossings/results.txt
	for corner in $(CROSSINGS); do \
	  for bench in bias_alone sparam sparam_off wakeup cmkick; do \
	    signoff sim budget/crossings.toml $$bench --corner $$corner > build/crossings/run.log 2>&1; \
	    grep -q "^$$bench $$corner: [a-z_0-9]*=[-0-9]" build/crossings/run.log || { cat build/crossings/run.log; exit 1; }; \
	    grep -E "^$$bench |^row" build/crossings/run.log | tee -a build/crossings/results.txt; \
	  done; \
	done

# Every operating point of the last signoff run converged: a NaN from the HBT temperature limiter
# must be followed by completed gmin stepping, a kit resistor's vmax warning may come only from
# the Newton steps before that stepping completes, and no run may fall back to a transient one.
oplog:
	@logs=$$(for config in $(CONFIGS); do name=$$(basename $$config .toml); test -d build/signoff/$$name && find build/signoff/$$name -name run.log; done); \
	test -n "$$logs" || { echo "oplog: no run logs of signoff run under build/signoff"; exit 1; }; \
	bad=0; for log in $$logs; do \
	  if grep -qiE "transient op|gmin stepping failed|source stepping failed|timestep too small" $$log; then echo "$$log: operating point did not converge"; bad=1; fi; \
	  if grep -q "received NaN" $$log && ! grep -q "Dynamic gmin stepping completed" $$log; then echo "$$log: NaN with no completed gmin stepping"; bad=1; fi; \
	  if ! awk '/vmax/ {open = 1} /Dynamic gmin stepping completed/ {open = 0} /No. of Data Rows/ && open {exit 1}' $$log; then echo "$$log: vmax warning in an operating point that gmin stepping did not finish"; bad=1; fi; \
	done; \
	echo "oplog: $$(echo $$logs | wc -w) run logs, $$(grep -l 'received NaN' $$logs | wc -l) with the limiter's NaN and $$(grep -l vmax $$logs | wc -l) with rppd vmax warnings, each settled by completed gmin stepping"; \
	exit $$bad

# gain budget from a sweep of one unit at every corner
BUDGET_RUNS = build/signoff/unit_ft.sim
budget:
	mkdir -p build/budget
	for corner in $(CORNERS); do \
	  for bench in unit_ft cascode; do \
	    signoff sim budget/unit_ft.toml $$bench --corner $$corner || exit 1; \
	    grep -E '^[a-z_0-9]+ = ' $(BUDGET_RUNS).$$bench/spec/$$bench/$$corner/run.log > build/budget/$${bench%_ft}_$$corner.txt || exit 1; \
	  done; \
	done
	$(PYTHON) budget/gain_budget.py

# design review runs
dr1: budget
	$(SIM) $(MAIN) sparam --corner slow_hot

dr2:
	for corner in tt slow_cold fast_hot; do $(SIM) $(MAIN) sparam --corner $$corner || exit 1; done

dr3: layout
	for corner in $(CORNERS); do $(SIM) $(MAIN) imbalance --corner $$corner --samples 20 || exit 1; done
	$(call variant,build/dr3,s/ cscale=1$$/ cscale=1.5/)
	cd build/dr3 && for corner in $(CORNERS); do $(SIM) $(MAIN) imbalance --corner $$corner --samples 20 || exit 1; done

dr4:
	$(SIM) $(MAIN) wakeup --corner slow_cold

dr5:
	for corner in slow_cold fast_hot; do $(SIM) $(MAIN) wakeup --corner $$corner --samples 20 || exit 1; done

dr6:
	for corner in $(CORNERS); do \
	  $(SIM) $(MAIN) bias_alone --corner $$corner || exit 1; \
	  $(SIM) $(MAIN) wakeup --corner $$corner || exit 1; \
	done

dr7:
	$(SIM) $(MAIN) bias_alone --corner slow_cold

clean:
	rm -rf build

# drawn core into build/gds, and the picture of it that doc/ keeps
.PHONY: layout layout-png
layout:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dband_core.py -rd output=build/gds/dband_core.gds

layout-png: layout
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dband_core.py -rd gds=build/gds/dband_core.gds -rd png=doc/dband_core_layout.png
