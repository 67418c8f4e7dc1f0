# Teak-Buffer

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim tables pytest signoff test clean

# follower step at typical, with its plot
sim:
	signoff sim signoff/teak_buffer.toml step --corner tt
	$(PYTHON) tools/plot_step.py build/signoff/teak_buffer.sim.step/spec/step/tt/step_out.txt build/step_tt.png

# gm/ID and intrinsic-gain tables
tables:
	$(PYTHON) -m tools.gmid.sweep --out build/gmid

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

test: tables pytest signoff

clean:
	rm -rf build
