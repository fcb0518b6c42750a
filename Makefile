# ctdsm build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(sort $(wildcard signoff/*.toml))
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all loop coefficients tables crossings layout layout-png test started pytest signoff pending cost clean

all: coefficients loop

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

coefficients: $(VENV)/done
	PYTHONPATH=python $(PY) -m ctdsm.loopdesign

# the typical loop: trim, start-up and a DC input of 0.25 FS
loop: layout
	signoff sim signoff/ctdsm.toml loop --corner tt --out build/loop-tt -j 1
	@grep -h "^bitstream" build/loop-tt/spec/loop/tt/command.log

# the drawn core's three leaves into build/gds, and the committed picture of them
layout: $(VENV)/done
	$(PY) layout/flrz_core.py

layout-png: layout
	$(PY) layout/picture.py doc/flrz_core_layout.png

# regenerate the committed gm/ID and delay tables
tables: $(VENV)/done
	$(PY) sizing/gmid.py
	$(PY) sizing/delay.py

# each block's shortest bench at the crossings of the ranges, one worker a run, outside CI
CROSSING_CORNERS := ss_cold_low_rc ss_cold_high_vdd ss_hot_low_vdd ff_hot_low_vdd_high_rc ff_hot_low_vdd_low_rc \
	ff_cold_high_rc sf_cold_low_vdd fs_hot_low_vdd
CROSSING_BENCHES := stab1 stab2 noise trim duty quantizer bias
crossings: $(VENV)/done layout
	rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	xargs -P 8 -n 2 sh -c 'echo "crossing: $$0 at $$1"; signoff sim signoff/crossings/ctdsm.toml $$0 --corner $$1 \
	--samples 0 --out build/crossings/$$0-$$1 -j 1 > build/crossings/$$0-$$1.log 2>&1 || echo "crossing: $$0 at $$1 failed"'
	PYTHONPATH=python $(PY) -m ctdsm.crossings build/crossings doc/crossings.md

test: started pytest signoff pending cost

# the start of make test, for the wall time in the cost table
started:
	@mkdir -p build && date +%s > build/test-started

pytest: $(VENV)/done
	$(PY) -m pytest -q tests

# The configurations run side by side: the first prints as it runs, the others into build/signoff/NAME.log.
FIRST := $(firstword $(RUNS))
OTHERS := $(wordlist 2,$(words $(RUNS)),$(RUNS))
signoff: layout
	@mkdir -p build/signoff
	@for config in $(OTHERS); do name=$$(basename $$config .toml); \
	(signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.status) & done; \
	echo "signoff run $(FIRST)"; signoff run $(FIRST); failed=$$?; wait; \
	for config in $(OTHERS); do name=$$(basename $$config .toml); echo "signoff run $$config"; \
	cat build/signoff/$$name.log; [ "$$(cat build/signoff/$$name.status)" = 0 ] || failed=1; done; exit $$failed

# core-minutes of each item of the last sign-off, from its run folders
cost: $(VENV)/done
	@started=$$(cat build/test-started 2>/dev/null || echo 0); now=$$(date +%s); \
	PYTHONPATH=python $(PY) -m ctdsm.cost $(foreach config,$(RUNS),build/signoff/$(basename $(notdir $(config)))) \
	$$([ $$started -gt 0 ] && echo --wall $$((now - started)))

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep . || echo "none"

clean:
	rm -rf build

# the pulse width at every trim code for the datasheet, one worker a corner, outside CI
.PHONY: widths
WIDTH_CORNERS := tt slow fast
widths: $(VENV)/done layout
	rm -rf build/datasheet/widths-* && mkdir -p build/datasheet
	@for corner in $(WIDTH_CORNERS); do echo $$corner; done | xargs -P 3 -I CORNER sh -c 'echo "widths: CORNER"; \
	signoff sim signoff/datasheet/ctdsm.toml widths --corner CORNER --samples 0 --out build/datasheet/widths-CORNER \
	-j 1 > build/datasheet/widths-CORNER.log 2>&1 || { echo "widths: CORNER failed, see build/datasheet/widths-CORNER.log"; exit 1; }'
	$(PY) doc/plots/widths.py build/datasheet doc/pulse_width_vs_code.png

# trim_sar's search bench and reset test, and the stock OpenROAD flow, each run once
.PHONY: logic flow flow-png

logic: $(VENV)/done layout
	signoff sim signoff/ctdsm.toml logic --out build/logic -j 1

flow: $(VENV)/done
	signoff sim signoff/ctdsm.toml flow --out build/flow -j 1

# the committed picture of the routed block, drawn with KLayout's Python module
flow-png: flow
	$(PYTHON_EXE) benches/flow.py --picture build/flow/spec/flow/tt doc/trim_sar_layout.png

# the model's spectrum and SNDR against level, from the model bench's folders of the last sign-off run
.PHONY: model-plots
MODEL_RUNS ?= build/signoff/ctdsm/spec/model
MODEL_RUN ?= the last signoff run
model-plots: $(VENV)/done
	$(PY) doc/plots/model.py $(MODEL_RUNS) doc --run "$(MODEL_RUN)"
