# ECG channel: tables, sizes, layout, tests and benches

CONFIG := signoff/channel.toml
VENV := build/venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LEAVES := ota booster_p booster_n cmfb
BENCHES := function closed_loop ota_gain band noise supply cmrr offset loop_dm loop_cm loop_boost startup overload settle thd hp_switch element_supply wells follower_offset

.PHONY: all venv tables sizes capacitors layout layout-images demo test pytest signoff plots records crossings headroom model $(BENCHES)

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

layout: $(PYTHON)
	$(PYTHON) layout/draw.py

# pictures of the drawn leaves for the datasheet, from the GDS
layout-images: layout
	$(KLAYOUT_PYTHON) layout/render.py $(LEAVES)

# the function bench at typical, on the drawn leaves
demo: layout
	signoff sim $(CONFIG) function --corner tt | grep -E "^function tt:|^row function_tt"

test: pytest layout signoff

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff:
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# each bench at every corner
$(BENCHES):
	signoff sim $(CONFIG) $@

headroom:
	signoff sim signoff/headroom.toml headroom

# each block's shortest bench at the crossings of the ranges, into doc/crossings.csv (not in CI)
crossings:
	python3 crossings/run.py

# the model bench at every corner, then its long records into doc/records.csv (not in CI); signoff
# sim exits 1 when a row is missed, and records.py fails on any missing or garbled file of the run
model: $(PYTHON)
	-signoff sim $(CONFIG) model

records: model
	$(PYTHON) model/records.py

# datasheet plots: band and function through signoff sim, the model's runs and records, the layout
plots: records layout-images
	$(PYTHON) doc/plots.py
