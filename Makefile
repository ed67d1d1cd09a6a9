# Outpost-Rail build and checks

CONFIG := signoff/outpost_rail.toml
BENCHES := function codes feedback trim loop loadstep dropout psrr iq startup wake_sleep line noise pin_levels shutdown
SIM := build/signoff/outpost_rail.sim

.PHONY: all venv netlists layout layout-png check-netlists test model results signoff ci crossings mismatch-corners events curves clean

# Python steps run from a virtual environment under build/, so that a distribution's
# externally managed python3 needs no packages of its own. Its bin/ leads PATH, so the
# python3 of signoff's command benches is the same interpreter.
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: netlists layout

# make the virtual environment and install what the checks import
venv: $(VENV)/ready

$(VENV)/ready:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check pytest numpy
	touch $@

# regenerate the divider and mux netlists
netlists: venv
	$(PYTHON) cells/gen_feedback.py

# draw ldo_core from the kit's PCells; the PNG beside the script is committed
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ldo_core.py

layout: build/gds/ldo_core.gds layout/ldo_core.png

build/gds/ldo_core.gds: layout/ldo_core.py
	$(KLAYOUT) -rd out=$@

layout/ldo_core.png: layout/ldo_core.py
	$(KLAYOUT) -rd out=build/gds/ldo_core.gds -rd png=$@

layout-png:
	$(KLAYOUT) -rd out=build/gds/ldo_core.gds -rd png=layout/ldo_core.png

# fail when the committed netlists differ from their generator's output
check-netlists: netlists
	git diff --exit-code -- cells/ldo_divider.spice cells/ldo_mux.spice

test: venv
	$(PYTHON) -m pytest -q tests

# real-number model: lint, then its self-checking testbench in Icarus
model:
	verilator --lint-only -Wall --top-module outpost_rail model/outpost_rail.sv
	mkdir -p build/model
	iverilog -g2012 -o build/model/tb_outpost_rail.vvp model/outpost_rail.sv model/tb_outpost_rail.sv
	cd build/model && vvp -n tb_outpost_rail.vvp

# every bench at the typical corner, then the results table
results: venv
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@for bench in $(BENCHES); do cat $(SIM).$$bench/spec/table.md; echo; done

signoff: venv build/gds/ldo_core.gds
	signoff run signoff/ldo_core.toml
	signoff run $(CONFIG)

# block benches at the crossing corners, outside CI; results are recorded in doc/
CROSSINGS := x_ss_cold_bcs x_ff_hot_low x_ff_hot_wcs x_ff_cold_wcs x_ss_hot_high
crossings: venv build/gds/ldo_core.gds
	@for corner in $(CROSSINGS); do \
	  for bench in function feedback loop dropout mode_change; do \
	    echo "== $$bench at $$corner"; \
	    signoff sim review/crossings.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

# phase margin over the 12 mismatch samples at the two cold corners, outside CI; recorded in doc/
mismatch-corners: venv build/gds/ldo_core.gds
	signoff sim $(CONFIG) loop --corner ss_cold,ff_cold --samples 12 --out build/signoff/mismatch_corners

# NC above VIN on an enable fall and a supply fall (schematic core, for the junction currents),
# supply ramps from 0 V and brown-outs with EN tied to VIN; outside CI, recorded in
# doc/quiet_gate_supply.rst
EVENTS := signoff sim doc/curves/curves.toml -j 4
events: venv build/gds/ldo_core.gds
	$(EVENTS) nc_junction --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at range=0,1 --at iload=0.05 --at esr=0.01 --at event=0 --out build/events/nc_enable
	$(EVENTS) nc_junction --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at range=0,1 --at iload=1e-4 --at esr=0.01 --at event=1 --out build/events/nc_supply
	$(EVENTS) supply_ramp --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at range=0,1 --at iload=1e-4 --at esr=0.01 --at tramp=1e-5,1e-4 --out build/events/supply_ramp
	$(EVENTS) brownout --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at range=0,1 --at iload=1e-4 --at esr=0.01 --out build/events/brownout

# datasheet curves on the extracted core, outside CI; PNGs and figures.csv in doc/curves/
CURVES := doc/curves/curves.toml
CURVE_SIM := signoff sim $(CURVES) -j 3
curves: venv build/gds/ldo_core.gds
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib
	$(CURVE_SIM) curve_load --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at range=0,1 --out build/curves/curve_load
	$(CURVE_SIM) curve_loop --corner tt --at range=0 --at iload=1e-3,5e-2 --at esr=0.01,0.3 --out build/curves/curve_loop
	$(CURVE_SIM) curve_psrr --corner tt --at range=0,1 --at vdd=2.7,3.6 --out build/curves/curve_psrr
	$(CURVE_SIM) curve_loadstep --corner tt --at range=0,1 --at esr=0.01,0.3 --out build/curves/curve_loadstep
	$(CURVE_SIM) curve_startup --corner tt --at range=0,1 --at iload=1e-4,5e-2 --out build/curves/curve_startup
	$(CURVE_SIM) curve_inrush --corner tt,ff_cold --at vdd=3.6 --at range=0,1 --at iload=1e-4,5e-2 --out build/curves/curve_inrush
	$(CURVE_SIM) curve_noise --corner tt --at range=0,1 --out build/curves/curve_noise
	$(CURVE_SIM) curve_short --corner tt,ff_cold,ff_hot --at vdd=3.6 --at range=0,1 --out build/curves/curve_short
	$(CURVE_SIM) curve_wake_sleep --corner tt --at range=0,1 --at iload=1e-4 --at esr=0.01,0.3 --out build/curves/curve_wake_sleep
	$(CURVE_SIM) curve_line --corner tt --at range=0,1 --at iload=1e-4,5e-2 --at esr=0.01 --out build/curves/curve_line
	$(CURVE_SIM) curve_ground_split --schematic --corner tt --at range=0,1 --out build/curves/curve_ground_split
	$(CURVE_SIM) curve_discharge --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at range=0,1 --out build/curves/curve_discharge
	$(CURVE_SIM) curve_range --corner tt --at range=0 --at iload=1e-4,1e-3,5e-2 --out build/curves/curve_range
	signoff sim $(CONFIG) model --corner tt --out build/curves/model
	$(PYTHON) doc/curves/plot_curves.py

ci: venv check-netlists test model build/gds/ldo_core.gds
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	signoff run signoff/ldo_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
