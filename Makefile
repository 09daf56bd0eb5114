PYTHON ?= python3
CORNER ?= tt_1v20_27
BUILD := build

.PHONY: all deps rtl tables budget test signoff bench crossings spread clean

all: rtl

# SET-UP
deps: $(BUILD)/deps.stamp

$(BUILD)/deps.stamp: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# LOGIC
rtl: $(BUILD)/rtl/sasir_ctrl.vvp

$(BUILD)/rtl/sasir_ctrl.vvp: rtl/sasir_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# DESIGN AIDS
tables: deps
	$(PYTHON) -m sasir.tables --corner $(CORNER)

budget: deps
	$(PYTHON) -m sasir.budget

# CHECKS
test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	signoff run signoff/sasir.toml

# one bench at one corner while designing: make bench BENCH=startup CORNER=tt_1v20_27
bench: deps rtl
	signoff sim signoff/sasir.toml $(BENCH) --corner $(CORNER) --samples 0

# SWEEPS OUTSIDE CI
# make crossings [CROSSINGS=ss_1v08_125,ff_1v32_m40] [BENCHES=opamp,window]
CROSSINGS ?=
BENCHES ?=
JOBS ?= 2
crossings: deps rtl
	JOBS=$(JOBS) $(PYTHON) -m sasir.crossing sweep "$(CROSSINGS)" "$(BENCHES)"

# make spread [SEEDS=10]
SEEDS ?= 10
spread: deps rtl
	JOBS=$(JOBS) $(PYTHON) -m sasir.spread $(SEEDS) $(CORNER)

clean:
	rm -rf $(BUILD)
