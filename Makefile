# ECG channel: tables, sizes, tests and benches

CONFIG := signoff/channel.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
BENCHES := headroom function closed_loop ota_gain band noise supply cmrr offset loop_dm loop_cm loop_boost startup overload settle

.PHONY: all venv tables sizes capacitors demo test pytest signoff plots $(BENCHES)

all: test

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $(PYTHON)

venv: $(PYTHON)

# generated sources
tables: $(PYTHON)
	$(PYTHON) design/gmid_sweep.py

sizes: $(PYTHON)
	$(PYTHON) design/sizes.py

capacitors: $(PYTHON)
	$(PYTHON) ip/cin_array.py

# the function bench at typical
demo:
	signoff sim $(CONFIG) function --corner tt | grep -E "^function tt:|^row function_tt"

test: pytest signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# each bench at every corner
$(BENCHES):
	signoff sim $(CONFIG) $@

plots: $(PYTHON)
	$(PYTHON) -m pip install --quiet --no-cache-dir matplotlib
	$(PYTHON) doc/plots.py
