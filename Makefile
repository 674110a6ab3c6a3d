PYTHON ?= python3
CORNER ?= tt
BUILD := build
SPIRAL := $(BUILD)/spiral/zt_spiral.spice
RTL := rtl/zt_sync.sv rtl/zt_count.sv rtl/zt_search.sv
VVP := $(BUILD)/rtl/zt_search.vvp
CONFIG := signoff/zambra_tank.toml

.PHONY: all setup spiral rtl calibrate bench check pytest signoff clean

all: spiral rtl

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

# whole circuit calibrating at one corner
calibrate: all
	signoff sim $(CONFIG) calibrate --corner $(CORNER)

# one bench at one corner while designing, e.g. make bench BENCH=swing CORNER=ss_hot
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

check: pytest signoff
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
