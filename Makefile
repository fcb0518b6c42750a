# ctdsm build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all loop coefficients tables test pytest signoff pending clean

all: coefficients loop

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

coefficients: $(VENV)/done
	PYTHONPATH=python $(PY) -m ctdsm.loopdesign --samples 16384

# the typical loop: trim, start-up and a DC input of 0.25 FS
loop: $(VENV)/done
	signoff sim signoff/ctdsm.toml loop --corner tt --out build/loop-tt -j 1
	@grep -h "^bitstream" build/loop-tt/spec/loop/tt/command.log

# regenerate the committed gm/ID and delay tables
tables: $(VENV)/done
	$(PY) sizing/gmid.py
	$(PY) sizing/delay.py

test: pytest signoff pending

pytest: $(VENV)/done
	$(PY) -m pytest -q tests

signoff: $(VENV)/done
	@set -e; for config in $(RUNS); do echo "signoff run $$config"; signoff run $$config; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
