PYTHON ?= python3
CORNER ?= tt
BUILD := build
SPIRAL := $(BUILD)/spiral/zt_spiral.spice
RTL := rtl/zt_sync.sv rtl/zt_count.sv rtl/zt_search.sv
VVP := $(BUILD)/rtl/zt_search.vvp
CONFIG := signoff/zambra_tank.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
KPEX := $(BUILD)/kpex/bin/kpex
LAYOUT := $(BUILD)/layout/zt_osc.gds
EXTRACTED := $(BUILD)/extracted/zt_osc.spice

.PHONY: all setup spiral rtl gds layout plot calibrate bench check pytest signoff clean crossings mismatch-stress \
	periods logic flow figures

all: spiral rtl layout

$(BUILD)/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

setup: $(BUILD)/.setup

# the committed ip/zt_spiral.spice must equal this fresh build (signoff checks it)
spiral: $(BUILD)/.setup
	@mkdir -p $(dir $(SPIRAL))
	$(PYTHON) model/spiral.py --write $(SPIRAL)

rtl: $(VVP)

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s zt_search -o $@ $(RTL)

# drawn core and its own extraction, capacitance only, with klayout-pex in a Python 3.13 environment
layout: $(EXTRACTED)

gds: $(LAYOUT)

$(LAYOUT): layout/zt_osc.py layout/core.py layout/bank.py
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/zt_osc.py

$(KPEX):
	python3.13 -m venv $(BUILD)/kpex
	$(BUILD)/kpex/bin/pip install --quiet klayout-pex==0.11.1

$(EXTRACTED): $(LAYOUT) ip/zt_osc.spice layout/extract.py $(KPEX)
	@mkdir -p $(dir $@)
	$(PYTHON) layout/extract.py --gds $(LAYOUT) --schematic ip/zt_osc.spice --cell zt_osc --out $@ --kpex $(KPEX)

# the committed plot of the drawn core
plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/zt_osc_layout.png 700

# whole circuit calibrating at one corner
calibrate: all
	signoff sim $(CONFIG) calibrate --corner $(CORNER)

# one bench at one corner while designing, e.g. make bench BENCH=swing CORNER=ss_hot
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# crossings outside the locked corners, run by hand
# every group runs even when an earlier one misses a row, and the target fails at the end
crossings: CROSSING_CORNERS := fast_hot_low,slow_mos_fast_passives,fast_mos_slow_passives
crossings: all
	status=0; \
	signoff sim benches/crossings.toml regulator tank buffer prescaler bias --corner $(CROSSING_CORNERS) --samples 0 -j 3 --out $(BUILD)/crossings/short || status=1; \
	signoff sim benches/crossings.toml bands swing --corner $(CROSSING_CORNERS) --samples 0 -j 3 --out $(BUILD)/crossings/bands_swing || status=1; \
	signoff sim benches/crossings.toml startup --corner $(CROSSING_CORNERS) --at q_ratio=1.0 -j 3 --out $(BUILD)/crossings/startup || status=1; \
	exit $$status

# device stress at ff_cold with full Q over 8 fixed-seed mismatch samples, run by hand
mismatch-stress: all
	signoff sim $(CONFIG) swing --corner ff_cold --at q_ratio=1.0 --samples 8 -j 2 --out $(BUILD)/mismatch_stress

pytest: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: all
	signoff run $(CONFIG)
	signoff run signoff/zt_osc.toml

check: pytest signoff
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# the model's ck_p frequency per code at every corner, copied to tests/cases for the logic bench
PERIODS_JOBS ?= 4
PERIODS_COMMAND = signoff sim $(CONFIG) model --corner tt,ss_hot,ss_cold,ff_cold -j $(PERIODS_JOBS) --out $(BUILD)/periods
# a row that misses its limit still leaves the tables; a corner whose bench failed leaves none
periods: all
	rm -rf $(BUILD)/periods
	$(PERIODS_COMMAND) || echo "periods: some model rows miss their limits, see above"
	$(PYTHON) model/tables.py --runs $(BUILD)/periods/spec/model --out tests/cases --command "$(PERIODS_COMMAND)"

# the search logic's Icarus benches and its stock flow, by hand
logic: $(BUILD)/.setup
	$(PYTHON) benches/logic/run.py

flow:
	$(PYTHON) flow/run.py

# the datasheet's curves from a whole run of signoff/zambra_tank.toml
SIGNOFF_RUN ?= $(BUILD)/signoff/zambra_tank
figures: $(BUILD)/.setup
	$(PYTHON) doc/figures.py $(SIGNOFF_RUN) doc
