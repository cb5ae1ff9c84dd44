# JORDAC build and simulation targets. Simulations run through signoff sim, which supplies
# the kit models, corner and parameters.

CORNER   ?= tt
SIGNOFF  ?= signoff
CONFIG   := signoff/jordac.toml
JOBS     ?= 4
PYTHON   ?= python3

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_name = $(or $(corner_$(CORNER)),$(error CORNER is tt, ss or ff))

at_args = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
sim = $(SIGNOFF) sim $(CONFIG) $(1) --corner $(corner_name) $(at_args) --out build/sim/$(1) -j $(JOBS)

COSIM := build/cosim/jordac_cosim.vvp build/cosim/tran_codes.vvp
VENV  := build/venv

# The testbenches' post scripts call python3, so the project's environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cosim tran dnl loop startup noise ota element clkgen test signoff \
        layout extract spectrum model datasheet logic flow clean

all: venv cosim

# PYTHON ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC FOR D_COSIM
cosim: $(COSIM)

build/cosim/jordac_cosim.vvp: rtl/jordac_cosim.sv rtl/jordac_logic.sv rtl/jordac_order.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Irtl -s jordac_cosim -o $@ rtl/jordac_cosim.sv rtl/jordac_logic.sv

build/cosim/tran_codes.vvp: benches/tran_codes.sv rtl/jordac_cosim.sv rtl/jordac_logic.sv rtl/jordac_order.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Irtl -s tran_codes -o $@ benches/tran_codes.sv rtl/jordac_cosim.sv rtl/jordac_logic.sv

rtl/jordac_order.svh: python/jordac/floorplan.py
	cd python && $(PYTHON) -m jordac.floorplan

# BENCHES
tran: venv cosim
	$(call sim,tran)

dnl: venv
ifeq ($(EXTRACTED),1)
	@echo "dnl: EXTRACTED=1 needs the drawn and extracted array, which is not built yet" >&2; exit 1
else
	$(call sim,dnl)
endif

loop startup noise ota element clkgen: venv
	$(call sim,$@)

# TESTS AND SIGN-OFF
test: venv
	PYTHONPATH=python $(VENV)/bin/python -m pytest -q tests

signoff: venv cosim
	$(SIGNOFF) run $(CONFIG)

# NOT BUILT YET
layout extract:
	@echo "$@: the drawn array is not built yet" >&2; exit 1

spectrum model:
	@echo "$@: the real-number model is not built yet" >&2; exit 1

datasheet:
	@echo "datasheet: the datasheet generator is not built yet" >&2; exit 1

logic flow:
	@echo "$@: the logic testbench and the OpenROAD flow are not built yet" >&2; exit 1

clean:
	rm -rf build
