# Teak-Buffer

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim plots tables layout pytest signoff test crossings headroom pdleak offset300 clean

# follower step at typical, with its plot
sim: layout
	signoff sim signoff/teak_buffer.toml step --corner tt
	$(PYTHON) tools/plots.py step build/signoff/teak_buffer.sim.step/spec/step/tt/step_out.txt build/step_tt.png

# plots for the datasheet, from typical runs, the loop on the extracted core, and the drawn blocks
plots: sim
	signoff sim signoff/teak_buffer.toml loop --corner tt
	$(PYTHON) tools/plots.py loop build/signoff/teak_buffer.sim.loop/spec/loop/tt/loop_mid.txt doc/loop_tt.png
	cp build/step_tt.png doc/step_tt.png
	$(PYTHON) tools/plots.py layout build/gds/teak_ota.gds doc/layout_teak_ota.png
	$(PYTHON) tools/plots.py layout build/gds/teak_cs.gds doc/layout_teak_cs.png

# gm/ID and intrinsic-gain tables
tables:
	$(PYTHON) -m tools.gmid.sweep --out build/gmid

# drawn blocks, into build/gds/
LAYOUTS := layout/teak_ota.py layout/teak_cs.py
layout:
	@mkdir -p build/gds
	@for script in $(LAYOUTS); do \
		echo "== $$script"; \
		$(PYTHON) $$script build/gds/$$(basename $$script .py).gds || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole, then the open list
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: tables layout pytest signoff

# crossings outside CI; results go into notes/crossings.md by hand
CROSSINGS := ss_rclow_hot ff_rchigh_cold ff_hot_lv ff_hot_hv sf_hot_hv sf_tt fs_tt
crossings:
	@mkdir -p build
	@status=0; for corner in $(CROSSINGS); do \
		for bench in loop step startup wake pd; do \
			signoff sim crossings/teak_buffer.toml $$bench --corner $$corner || status=1; \
		done; \
	done > build/crossings.log 2>&1; cat build/crossings.log; exit $$status

# least margin over Vdsat, schematic, outside CI; results go into notes/crossings.md by hand
HEADROOM := tt ss_hot ss_cold ff_cold ss_rclow_hot ff_hot_lv
headroom:
	@status=0; for corner in $(HEADROOM); do \
		signoff sim crossings/teak_buffer.toml headroom --corner $$corner --schematic || status=1; \
		grep -h "least margin" build/signoff/teak_buffer_crossings.sim.headroom/spec/headroom/$$corner/run.log || status=1; \
	done; exit $$status

# power-down output leakage with out forced, outside CI; recorded in the datasheet
pdleak:
	@status=0; for corner in tt ff_hot_hv; do \
		signoff sim crossings/teak_buffer.toml pdleak --corner $$corner || status=1; \
	done; exit $$status

# offset sigma from 300 fixed-seed samples, outside CI; recorded in the datasheet
offset300:
	signoff sim signoff/teak_buffer.toml offset --corner tt --samples 300

clean:
	rm -rf build
