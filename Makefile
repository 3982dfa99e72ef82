# snoozelock MDLL: every job of the project. `make loop` is the main job, `make test` runs the tests.
# Python runs in a venv of the checkout (build/venv) with the packages of requirements.txt; the sign-off's command
# benches find it first on PATH.
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# sign-off's bench runs at once: the loop, match, model and ring benches each run up to three ngspice processes (one
# thread each), the others one. Half the cores (four on 8) beside the drawn cells' two: in the clean-clone CI run of
# commit b32b5c6 a third of the cores (three) kept the machine's load near 3.5 of 8 for most of its 64 minutes.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); j=$$(( (n + 1) / 2 )); [ $$j -ge 1 ] || j=1; echo $$j)

.PHONY: help venv tables layout layout-png extracted loop model detcurve logic flow pfd crossings pytest signoff test lock clean \
        plots datasheet

help:
	@echo "make loop     the whole transistor loop at tt on the embedded defaults (figures, build/run/loop_tt/lock.png)"
	@echo "make model    the model bench at tt: blocks measured, the loop model run (figures)"
	@echo "make detcurve the model bench with the detector's curve at N = 8 (RR-3), CORNER=tt|ss|ff"
	@echo "make test     pytest, then 'signoff run' whole on each configuration in signoff/"
	@echo "make logic    the logic bench: cocotb cases of rtl/ around the model, and the reset test"
	@echo "make flow     rtl/ through the kit's stock OpenROAD flow on sky130hd, slow and fast (build/flow; figures)"
	@echo "make crossings  the ring's range at all 20 crossings of supply, temperature, process, passives"
	@echo "make pfd      the PFD bench at tt, ss, ff at once (pd_wide at +-30 and +-100 ps; about 30 minutes)"
	@echo "make tables   gm/ID and delay tables of the kit's devices (build/tables)"
	@echo "make layout   the drawn cells from layout/*.tcl in Magic (build/layout/CELL.gds)"
	@echo "make layout-png  a PNG of each drawn cell (docs/plots/layout_CELL.png)"
	@echo "make plots RUN=build/signoff LABEL='...'  the datasheet's plots from a sign-off run's folders"
	@echo "make datasheet RUN=build/signoff LABEL='...'  those plots, then docs/datasheet.md's figures"
	@echo "make extracted   the drawn cells' extracted netlists (build/extracted/CELL.spice), which every bench run"
	@echo "                 outside sign-off simulates (benches/spice.py)"

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

tables: venv
	$(PY) benches/tables.py

# The drawn cells: each layout/CELL.tcl is one Magic script that places the kit's device generators and draws every
# wire; run in build/layout (the generators write their subcells there), it writes build/layout/CELL.gds. Neither the
# .mag nor the GDS is committed. Magic's log is build/layout/CELL.log.
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS  := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $@ was not written (build/layout/$*.log)"; exit 1; }

# a small PNG of each drawn cell (KLayout's Python module, layout/png.py); committed under docs/plots
layout-png: layout
	@for g in $(LAYOUTS); do c=$$(basename $$g .gds); \
	  $${PYTHON_EXE:-python3} layout/png.py $$g docs/plots/layout_$$c.png || exit 1; done

# the drawn cells' netlists as sign-off simulates them (Magic's extraction, capacitance only; `signoff extract`);
# benches/spice.py reads them for every run outside sign-off (make loop, make model, the model fault's own test)
EXTRACTED := $(patsubst layout/%.tcl,build/extracted/%.spice,$(wildcard layout/*.tcl))
extracted: $(EXTRACTED)

build/extracted/%.spice: build/layout/%.gds analog/%.spice signoff/ringcells.toml
	signoff extract signoff/ringcells.toml $* > build/layout/$*.extract.log 2>&1 \
	  || { tail -20 build/layout/$*.extract.log; exit 1; }
	@test -s $@ && touch $@ || { echo "extracted: $@ was not written (build/layout/$*.extract.log)"; exit 1; }

loop: venv extracted
	$(PY) benches/run.py loop --corner tt --plot build/run/loop_tt/lock.png

model: venv extracted
	$(PY) benches/model_bench.py --corner tt

# the model bench with the detector's curve at N = 8 (its run 3 over -110 to +220 ps, RR-3: printed, not the model's),
# outside sign-off: at ff its session at N = 8 took 14.4 minutes against N = 7's 7.9 without it, the bench 32.7 in all
# (design run build/run/model_ff of the range work);
# CORNER=tt|ss|ff, in build/run/detcurve_CORNER
CORNER ?= tt
detcurve: venv extracted
	$(PY) benches/model_bench.py --corner $(CORNER) --det-curve --dir build/run/detcurve_$(CORNER)

# the logic bench: cocotb cases of rtl/ on Icarus around the model, and the reset test (figures failures,
# unknown_outputs; signoff's bench logic runs the same script)
logic: venv
	$(PY) tb/run_logic.py

# the logic's flow: rtl/ through the kit's stock OpenROAD flow on sky130hd at its slow and fast corners with a 5 %
# derate (flow/config.mk, flow/constraint.sdc), in build/flow on NUM_CORES cores (2 unless set); prints
# drc_violations, setup_slack_ns, hold_slack_ns from the flow's reports (signoff's bench flow runs the same script)
flow:
	python3 flow/run.py

# the ring's range at all 20 crossings of supply, temperature, process and passives (benches/crossings.py: the
# range bench at each, two at a time, in build/run/crossings; about 40 minutes on 8 cores); exits non-zero on a
# missed row or a failed run. CI holds the crossings that bound the range (signoff/crossings.toml).
crossings: venv extracted
	@mkdir -p build/run; rc=0; $(PY) benches/crossings.py --jobs 2 > build/run/crossings.txt || rc=$$?; \
	cat build/run/crossings.txt; exit $$rc

# the PFD bench (benches/pfd_overlap.sp through benches/pfd_bench.py) at the three corners at once, each in
# build/run/pfd_<corner>: pd_wide 0 at +-30 ps and 1 at +-100 ps, every flop at reset with loop_en low; exits non-zero
# when any corner fails. About 30 minutes (three decks of twelve PFDs), so it is a make target, not a pytest case.
pfd: venv
	@mkdir -p build/run; rc=0; pids=""; \
	for c in tt ss ff; do $(PY) benches/pfd_bench.py --corner $$c > build/run/pfd_$$c.log 2>&1 & pids="$$pids $$!"; done; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in tt ss ff; do echo "== $$c"; grep -E '^(wide_|thr_|FAIL)' build/run/pfd_$$c.log; done; exit $$rc

pytest: venv
	$(PY) -m pytest -q tests

# Each configuration in signoff/, whole, all at once (their verdicts are each one's own last line; only SIGNOFF PASS
# is signed off). The drawn cells' configuration runs one-process decks (its mux bench about 10 minutes a corner), so
# it runs beside the loop's on RINGCELLS_JOBS runs instead of after it: in the clean-clone CI run of commit 8d616b3
# the two in turn would have taken about 69 + 25 minutes. Each run's output is written to build/signoff/NAME.log and
# streamed with its name in front; the exit status is the worst of the runs'.
# The crossings' configuration (the range bench, three ngspice processes a run) runs one crossing at a time
# (CROSSINGS_JOBS), and starts once the drawn cells' run has ended (its verdict file written): all three at once made
# the loop's benches wait for cores, and the loop bench at ff reached its 30-minute time-out (the CI run of commit
# 85d1ef4: 100 minutes in all; docs/failures.md); four crossings at once beside the others and a three-process
# design run filled the machine's 23 GB (the range work's run, stopped).
RINGCELLS_JOBS ?= 2
CROSSINGS_JOBS ?= 1
signoff: venv layout extracted
	@rm -f build/signoff/*.rc; pids=""; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  j=$(SIGNOFF_JOBS); [ "$$n" = ringcells ] && j=$(RINGCELLS_JOBS); [ "$$n" = crossings ] && j=$(CROSSINGS_JOBS); \
	  ( if [ "$$n" = crossings ] && [ -f signoff/ringcells.toml ]; then \
	      while [ ! -f build/signoff/ringcells.rc ]; do sleep 10; done; fi; \
	    start=$$(date +%s); mkdir -p build/signoff; \
	    { signoff run -j $$j $$c; echo $$? > build/signoff/$$n.rc; } 2>&1 | tee build/signoff/$$n.log | sed -u "s/^/[$$n] /"; \
	    echo "time: $$c took $$(( $$(date +%s) - start )) s" ) & pids="$$pids $$!"; \
	done; \
	for p in $$pids; do wait $$p; done; rc=0; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); r=$$(cat build/signoff/$$n.rc 2>/dev/null || echo 2); \
	  echo "verdict of $$c (exit $$r): $$(tail -1 build/signoff/$$n.log 2>/dev/null)"; \
	  [ "$$r" -le "$$rc" ] || rc=$$r; done; \
	exit $$rc

test: pytest signoff

# The datasheet's plots and figures from one sign-off run's folders: RUN holds a folder a configuration (mdll,
# ringcells, crossings) as `make test` leaves them; LABEL names the run in every plot's title, in each PNG's Source text and in
# every line of the datasheet (e.g. LABEL="clean-clone CI of 1a2b3c4"). A missing or garbled input fails the target.
# The drawn cells' PNGs are drawn from build/layout (the GDS that the run signed off, `make layout`).
RUN   ?= build/signoff
LABEL ?= sign-off run $(RUN)
plots: venv layout
	$(PY) docs/plot_bands.py docs/plots/ring_bands.png $(RUN)/mdll "$(LABEL), mdll, benches ring and model"
	$(PY) docs/plot_lock.py docs/plots/lock_tt.png $(RUN)/mdll tt "$(LABEL), mdll, bench loop at tt"
	$(PY) model/plot_phase_noise.py $(RUN)/mdll/spec/model/tt/noise.json docs/plots/phase_noise_tt.png \
	  "$(LABEL), mdll, bench model at tt"
	@for g in $(LAYOUTS); do c=$$(basename $$g .gds); \
	  $${PYTHON_EXE:-python3} layout/png.py $$g docs/plots/layout_$$c.png \
	    "$(LABEL): $$g from layout/$$c.tcl" || exit 1; done

datasheet: plots
	$(PY) docs/datasheet.py "$(LABEL)" $(RUN)

lock:
	signoff lock

clean:
	rm -rf build
