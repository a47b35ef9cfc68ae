# MIST-QUAD: `make` runs the typical lock and plots it, `make test` is what CI runs.

PYTHON := .venv/bin/python
CONFIG := signoff/mist_quad.toml

.PHONY: all venv test unit signoff lock ring tuning clean

all: doc/img/lock_tt.png

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

test: venv unit signoff

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

lock: venv
	$(PYTHON) -m bench.loop --corner tt --folder build/run/lock_tt

doc/img/lock_tt.png: lock
	$(PYTHON) -m bench.plots lock build/run/lock_tt $@

ring: venv
	$(PYTHON) -m bench.ring --corner tt

tuning: venv
	$(PYTHON) -m bench.plots tuning build/run/tuning_tt doc/img/tuning_tt.png

clean:
	rm -rf build
