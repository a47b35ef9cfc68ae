# MIST-QUAD: `make` runs the typical lock and plots it, `make test` is what CI runs.

PYTHON := .venv/bin/python
CONFIG := signoff/mist_quad.toml
CORNER ?= tt

.PHONY: all venv limiter test unit signoff lock lock_step loop loop_pair crossings ring tuning flow latch_sweep presets mux_load path_lag clean

all: doc/img/lock_tt.png

venv: .venv/stamp

.venv/stamp: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# Newton limiting for the kit's OSDI model, preloaded into the loop, ring, start-up and model ring decks
limiter: build/osdi_limit.so

build/osdi_limit.so: bench/osdi_limit.c
	mkdir -p build
	$(CC) -O2 -Wall -fPIC -shared -o $@ $< -ldl

test: venv limiter unit signoff

unit: venv limiter
	$(PYTHON) -m pytest -q tests

# The tool starts every bench point at once, and their simulations wait in one queue for the machine's
# cores, the loop's first (bench/spice.py, core_slot), so no more simulations run at once than there are
# cores and the loop's long chains never wait for a point to start (design notes, The queue for cores).
CORES := $(shell nproc)
SIGNOFF_JOBS := 64

signoff: venv limiter
	MIST_QUAD_CORES=$(CORES) signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

# the whole loop at tt, outside CI; lock_step adds the 20 ps reference step and 16 cycles
lock: venv limiter
	$(PYTHON) -m bench.loop --whole --corner tt --folder build/run/lock_tt

lock_step: venv limiter
	$(PYTHON) -m bench.loop --whole --step --corner tt --folder build/run/lock_step_tt

# the loop bench's two shorter runs at one corner, as CI runs them
loop: venv limiter
	$(PYTHON) -m bench.loop --corner $(CORNER) --folder build/run/loop_$(CORNER)

# the same with a second transistor run side by side at the other code where the settling run's rule toggled,
# and the 15 ps step after the first run's held cycles
loop_pair: venv limiter
	$(PYTHON) -m bench.loop --pair --transistor-step --corner $(CORNER) --folder build/run/loop_pair_$(CORNER)

doc/img/settle_tt.png:
	$(MAKE) loop CORNER=tt
	$(PYTHON) -m bench.plots settle build/run/loop_tt $@

doc/img/lock_tt.png: lock
	$(PYTHON) -m bench.plots lock build/run/lock_tt $@

ring: venv limiter
	$(PYTHON) -m bench.ring --corner tt

tuning: venv
	$(PYTHON) -m bench.plots tuning build/run/tuning_tt doc/img/tuning_tt.png

flow: venv
	$(PYTHON) -m bench.flow --folder build/run/flow

doc/img/logic_routed.png: flow
	klayout -zz -rd gds=build/run/flow/results/asap7/mist_quad_ctrl/base/6_final.gds -rd png=$@ -r flow/render_layout.py

# each block's shortest bench once at the four crossing corners, outside CI
crossings: venv limiter
	$(PYTHON) -m bench.crossings build/run/crossings/table.md --folder build/run/crossings

latch_sweep: venv limiter
	$(PYTHON) -m bench.latch_sweep doc/latch_sweep.md --scope ends --folder build/run/latch_sweep

# stage 1's load on s4n and refp with the select window toggling against held low, at ss and ff
mux_load: venv limiter
	for corner in ss ff; do $(PYTHON) -m bench.ring_mux --corner $$corner --folder build/run/mux_load_$$corner || exit 1; done

# ref behind refp and fb behind s4n, node by node, with the window held low and toggling
path_lag: venv limiter
	for corner in tt ss ff; do $(PYTHON) -m bench.path_lag --corner $$corner --folder build/run/path_lag_$$corner || exit 1; done

# the loop bench's preset codes, from the band search on the model fitted at each corner
presets: venv limiter
	for corner in tt ss ff; do $(PYTHON) -m bench.model --corner $$corner --folder build/run/model_$$corner || exit 1; done
	$(PYTHON) -m bench.presets build/run/model_tt build/run/model_ss build/run/model_ff

clean:
	rm -rf build
