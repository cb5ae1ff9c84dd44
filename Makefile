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
sim = $(SIGNOFF) sim $(CONFIG) $(1) --corner $(corner_name) $(at_args) --samples $(or $(SAMPLES),0) --out build/sim/$(1) -j $(JOBS)

COSIM := build/cosim/jordac_cosim.vvp build/cosim/tran_codes.vvp

# Make expands prerequisites as it reads them, so the layout's names come before any rule that needs them.
PDK_ROOT ?= /opt/pdk
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
ARRAY_LAYOUT := build/layout/jordac_array.gds build/layout/jordac_unit.spice
BLOCK_LAYOUTS := build/layout/jordac_ota.gds build/layout/jordac_bias.gds build/layout/jordac_clkgen.gds build/layout/jordac_element.gds
LAYOUT := $(ARRAY_LAYOUT) $(BLOCK_LAYOUTS)
VENV  := build/venv

# The testbenches' post scripts call python3, so the project's environment goes first.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv cosim tran dnl loop startup noise ota element clkgen array test signoff \
        layout extract spectrum model datasheet logic flow clean crossings drift multitone kick

all: venv cosim layout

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
tran: venv cosim $(LAYOUT)
	$(call sim,tran) $(if $(filter 0,$(EXTRACTED)),--schematic)

# tran and dnl simulate the extracted array; EXTRACTED=0 holds them to the schematic.
dnl: venv $(LAYOUT)
	$(call sim,dnl) $(if $(filter 0,$(EXTRACTED)),--schematic)

loop startup noise ota: venv $(LAYOUT)
	$(call sim,$@)

element clkgen: venv
	$(call sim,$@)

# TESTS AND SIGN-OFF
test: venv $(LAYOUT)
	PYTHONPATH=python $(VENV)/bin/python -m pytest -q tests

signoff: venv cosim $(LAYOUT)
	$(SIGNOFF) run $(CONFIG)

# CROSSED CORNERS
# Each block bench once at every crossing of benches/crossings.toml, outside CI. Every run
# leaves a log with its date, CPU time and exit code, and the table counts a run without
# them as failed. The deck is copied beside its log, so the table names the version that ran.
# The log takes the time of that copy, so an input edited during a run leaves the run stale.
CROSSINGS        := ss_high_vdd ff_low_vdd ss_rc_low ff_rc_high sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := ota element clkgen startup loop
CROSSING_JOBS    ?= 2
crossing_logs    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(corner)/$(bench).log))
space            := $(subst ,, )
comma            := ,

crossings: venv
	$(MAKE) --no-print-directory -j $(CROSSING_JOBS) $(crossing_logs)
	PYTHONPATH=python $(PYTHON) -m jordac.crossings build/crossings \
	  --corners $(subst $(space),$(comma),$(CROSSINGS)) --benches $(subst $(space),$(comma),$(CROSSING_BENCHES))

define crossing_run
build/crossings/$(1)/$(2).log: benches/$(2).sp benches/crossings.toml signoff/jordac.toml signoff/jordac.limits.toml \
                               $(wildcard cells/*.spice build/layout/*.gds) | venv
	@mkdir -p $$(@D)
	cp benches/$(2).sp $$(@D)/$(2).sp
	{ date -u +'date %Y-%m-%d %H:%M'; \
	  /usr/bin/time -f 'cpu_s %U %S' $(SIGNOFF) sim benches/crossings.toml $(2) --corner $(1) \
	    --out $$(@D)/$(2) -j 1 2>&1; echo "exit $$$$?"; } > $$@.part
	mv $$@.part $$@
	touch -r $$(@D)/$(2).sp $$@
endef
$(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),$(eval $(call crossing_run,$(corner),$(bench)))))

# DRAWN BLOCKS
# Magic draws each block from the kit's generators and checks its own DRC. The array script also
# extracts a lone unit for the own-plate figure. Capacitance only is extracted, through signoff.
layout: $(LAYOUT)

$(BLOCK_LAYOUTS): build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@grep "^DRC errors: 0$$" build/layout/$*.log || { grep "^DRC" build/layout/$*.log; exit 1; }

$(ARRAY_LAYOUT) &: layout/jordac_array.tcl rtl/jordac_order.svh
	@mkdir -p build/layout
	$(MAGIC) layout/jordac_array.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@grep "^DRC errors: 0$$" build/layout/magic.log || { grep "^DRC" build/layout/magic.log; exit 1; }

extract: venv $(LAYOUT)
	$(SIGNOFF) extract signoff/jordac_array.toml jordac_array
	PYTHONPATH=python $(PYTHON) -m jordac.extraction build/extracted/jordac_array.spice build/layout/jordac_unit.spice

array: venv $(LAYOUT)
	$(SIGNOFF) sim signoff/jordac_array.toml array --corner $(corner_name) --out build/sim/array -j $(JOBS)

# MODEL
# The model testbench at one corner: block runs, the model in Icarus and one transistor dnl record.
# Both model targets simulate the extracted array; EXTRACTED=0 holds them to the schematic.
model_view := $(if $(filter 0,$(EXTRACTED)),schematic,extracted)

model: venv $(LAYOUT)
	$(call sim,model) $(if $(filter 0,$(EXTRACTED)),--schematic)

# Long coherent records on the model at every corner, each with its own corner's parameters, outside CI.
# Every run leaves a log with its date, view and exit code, and doc/spectrum.md records failed runs too.
SPECTRUM_CORNERS := tt ss_cold ff_hot

spectrum: venv $(LAYOUT)
	@mkdir -p build/spectrum
	for corner in $(SPECTRUM_CORNERS); do \
	  { date -u +'date %Y-%m-%d %H:%M'; echo "view $(model_view)"; \
	    $(SIGNOFF) sim benches/spectrum.toml spectrum --corner $$corner $(if $(filter 0,$(EXTRACTED)),--schematic) \
	      --out build/spectrum/$$corner -j 1 2>&1; \
	    echo "exit $$?"; } > build/spectrum/$$corner.log; \
	done
	PYTHONPATH=python $(PYTHON) -m jordac.spectrum_record build/spectrum $(SPECTRUM_CORNERS) > build/spectrum/spectrum.md
	cp build/spectrum/spectrum.md doc/spectrum.md

# LOGIC
logic:
	bash benches/logic.sh

# The kit's stock OpenROAD flow on sky130hd, timed at its slow and fast corners.
flow:
	bash flow/run.sh

# DRIFT
# Leakage into VG at tt and ff_hot, each at 37 C and 85 C, and the reset interval that it sets.
drift: venv $(LAYOUT)
	$(SIGNOFF) sim $(CONFIG) drift --corner tt --out build/sim/drift/tt
	$(SIGNOFF) sim $(CONFIG) drift --corner ff_hot --out build/sim/drift/ff_hot
	PYTHONPATH=python $(VENV)/bin/python -m jordac.drift build/sim/drift/tt/spec/drift/tt build/sim/drift/ff_hot/spec/drift/ff_hot

# START-UP KICK
# The kick testbench over 20 mismatch draws at three corners, on the schematic OTA and bias.
KICK_CORNERS := tt ss_cold ff_hot
kick: venv
	@mkdir -p build/sim/kick
	for corner in $(KICK_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) kick --corner $$corner --schematic --samples 20 --out build/sim/kick/$$corner -j $(JOBS) \
	    > build/sim/kick/$$corner.log 2>&1 || { tail -20 build/sim/kick/$$corner.log; exit 1; }; \
	done
	PYTHONPATH=python $(VENV)/bin/python -m jordac.kick_summary $(foreach corner,$(KICK_CORNERS),build/sim/kick/$(corner))

# DATASHEET
# From the last signoff run of each configuration, doc/spectrum.md and the drift runs.
datasheet: drift $(LAYOUT)
	PYTHONPATH=python $(VENV)/bin/python -m jordac.datasheet build/signoff build/sim/drift doc

clean:
	rm -rf build

# MULTITONE
# The 256 multi-tone codes on the model and on the transistor core at tt, outside CI. The core runs in
# segments, MULTITONE_JOBS at a time. The log holds the run's date, commit and exit code, and
# doc/multitone.md records a failed run too.
MULTITONE_JOBS ?= 4

benches/multitone_codes.txt: python/jordac/multitone.py | venv
	PYTHONPATH=python $(VENV)/bin/python -m jordac.multitone

multitone: venv $(LAYOUT) benches/multitone_codes.txt
	@mkdir -p build/multitone
	{ date -u +'date %Y-%m-%d %H:%M'; \
	  echo "commit $$(git rev-parse --short HEAD)$$(git status --porcelain --untracked-files=no | grep -q . && echo ' with uncommitted changes')"; \
	  MULTITONE_JOBS=$(MULTITONE_JOBS) /usr/bin/time -f 'cpu_s %U %S' \
	    $(SIGNOFF) sim benches/multitone.toml multitone --corner tt --out build/multitone/tt -j 1 2>&1; \
	  echo "exit $$?"; } > build/multitone/tt.log
	PYTHONPATH=python $(VENV)/bin/python -m jordac.multitone_record build/multitone tt > build/multitone/multitone.md
	cp build/multitone/multitone.md doc/multitone.md
	@grep -q "^exit 0$$" build/multitone/tt.log
