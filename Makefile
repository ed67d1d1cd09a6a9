# Outpost-Rail build and checks

CONFIG := signoff/outpost_rail.toml
BENCHES := function codes feedback trim loop loadstep dropout psrr iq startup
SIM := build/signoff/outpost_rail.sim

.PHONY: all netlists check-netlists test results signoff ci crossings clean

all: netlists

# regenerate the divider and mux netlists
netlists:
	python3 cells/gen_feedback.py

# fail when the committed netlists differ from their generator's output
check-netlists: netlists
	git diff --exit-code -- cells/ldo_divider.spice cells/ldo_mux.spice

test:
	python3 -m pytest -q tests

# every bench at the typical corner, then the results table
results:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do cat $(SIM).$$bench/spec/table.md; echo; done

signoff:
	signoff run $(CONFIG)

# block benches at the crossing corners, outside CI; results are recorded in doc/
CROSSINGS := x_ss_cold_bcs x_ff_hot_low x_ff_hot_wcs x_ff_cold_wcs x_ss_hot_high
crossings:
	@for corner in $(CROSSINGS); do \
	  for bench in function feedback loop dropout mode_change; do \
	    echo "== $$bench at $$corner"; \
	    signoff sim review/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

ci: check-netlists test
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build
