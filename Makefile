# snoozelock MDLL: every job of the project. `make loop` is the main job, `make test` runs the tests.
# Python runs in a venv of the checkout (build/venv) with the packages of requirements.txt; the sign-off's command
# benches find it first on PATH.
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: help venv tables loop model logic pytest signoff test lock clean

help:
	@echo "make loop     the whole transistor loop at tt on the embedded defaults (figures, build/run/loop_tt/lock.png)"
	@echo "make model    the model bench at tt: blocks measured, the loop model run (figures)"
	@echo "make test     pytest, then 'signoff run' whole on each configuration in signoff/"
	@echo "make logic    the logic bench: cocotb cases of rtl/ around the model, and the reset test"
	@echo "make tables   gm/ID and delay tables of the kit's devices (build/tables)"

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

tables: venv
	$(PY) benches/tables.py

loop: venv
	$(PY) benches/run.py loop --corner tt --plot build/run/loop_tt/lock.png

model: venv
	$(PY) benches/model_bench.py --corner tt

# the logic bench: cocotb cases of rtl/ on Icarus around the model, and the reset test (figures failures,
# unknown_outputs; signoff's bench logic runs the same script)
logic: venv
	$(PY) tb/run_logic.py

pytest: venv
	$(PY) -m pytest -q tests

# Each configuration in signoff/, whole; the last line of each is the verdict (only SIGNOFF PASS is signed off).
signoff: venv
	@for c in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$c; rc=$$?; \
	  echo "time: $$c took $$(( $$(date +%s) - start )) s"; \
	  [ $$rc -eq 0 ] || exit $$rc; \
	done

test: pytest signoff

lock:
	signoff lock

clean:
	rm -rf build
