# Guistep: build, main job and tests. `make convert` converts the nine DC levels at typical on
# transistors; `make test` builds everything and runs the project's tests and the whole sign-off.
PY       ?= python3
SIGNOFF  ?= signoff
CFG      := signoff/guistep.toml
LOGIC    := build/logic

.PHONY: all logic deps convert test unit logic-test signoff modelrange layout clean flow model-sweep model-hist crossings plots

all: logic

$(LOGIC)/gs_logic.vvp: rtl/gs_logic.sv rtl/gs_logic_cosim.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -Wall -o $@ -s gs_logic_cosim rtl/gs_logic.sv rtl/gs_logic_cosim.sv

$(LOGIC)/gs_logic_syn.spice: rtl/gs_logic.sv scripts/synth_logic.sh scripts/vlog2spice.py
	bash scripts/synth_logic.sh

logic: $(LOGIC)/gs_logic.vvp $(LOGIC)/gs_logic_syn.spice

# Python packages that the measurements and their tests import.
deps:
	$(PY) -c "import numpy, pytest" 2>/dev/null || $(PY) -m pip install -q numpy pytest

# The main job: the nine DC levels through the converter on transistors at typical. The drawn
# amplifier is simulated from its layout, so the layout is built first.
convert: logic deps layout
	$(SIGNOFF) sim $(CFG) conv_dc --corner tt

unit: deps
	$(PY) -m pytest -q tests/cases

logic-test: logic
	bash tests/cases/logic/run.sh

# Every configuration in signoff/, one after the other, each on all the machine's cores: the drawn
# amplifier's (DRC, LVS, extraction and its phase margin), then the converter's.
signoff: logic deps layout
	status=0; for config in signoff/gs_ota.toml $(CFG); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# Every MOS instance that a bench simulates, the drawn amplifier's extraction included, within the
# kit model's range; runs after signoff, which writes that extraction.
modelrange:
	$(PY) tools/modelrange.py

test: logic unit logic-test signoff modelrange

clean:
	rm -rf build

# gs_logic through the kit's stock OpenROAD flow, in build/flow; prints violations and slack.
flow:
	bash flow/run.sh build/flow

# Records too long for CI, from the real-number model: SNDR against input frequency, and the
# histogram DNL and INL of a slow ramp. PARAMS names a parameter file (the model's typical values
# without it); CLKS_NS and CLKF_NS set the clocks (400 and 12.5 for 2.5 MS/s).
PARAMS  ?=
CLKS_NS ?= 500
CLKF_NS ?= 15.625

model-sweep: deps
	$(PY) tools/model_run.py sweep $(if $(PARAMS),--params $(PARAMS)) --clks-ns $(CLKS_NS) --clkf-ns $(CLKF_NS)

model-hist: deps
	$(PY) tools/histogram.py $(if $(PARAMS),--params $(PARAMS))

# Datasheet plots. PARAMS_WORST and PARAMS_TT name the parameter files of two model bench runs (the
# worst corner's, WORST_CORNER, and typical); CONV_DC names a conv_dc run folder at tt for the residue plot,
# which is skipped without it.
PARAMS_WORST ?=
PARAMS_TT    ?=
WORST_CORNER ?= ss_cold
CONV_DC      ?=

plots: deps
	$(PY) -c "import matplotlib" 2>/dev/null || $(PY) -m pip install -q matplotlib
	@test -n "$(PARAMS_WORST)" -a -n "$(PARAMS_TT)" || { echo "plots: set PARAMS_WORST and PARAMS_TT"; exit 1; }
	$(PY) tools/plot_model.py $(PARAMS_WORST) $(PARAMS_TT) --worst-corner $(WORST_CORNER)
	$(if $(CONV_DC),$(PY) tools/plot_conv.py $(CONV_DC) 0.3 doc/residue_tt.png \
	  "Residue of the +0.3 V conversion at tt",@echo "plots: no CONV_DC, doc/residue_tt.png left as it is")

# The amplifier's layout: Magic draws each cell from its script, then the resistors get their
# implant block (Magic writes none).
LAYOUT_CELLS := gs_ota_core gs_ota_cmfb
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/rows.tcl layout/blocks.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1
	$(PY) layout/blocks.py $@

.PHONY: layout

# Each block's shortest bench at the crossings of the specification's ranges (benches/crossings.toml),
# once, outside CI: amp_ac for the amplifier and its bias, mdac_loop for its loop on the converter's own
# network, the model bench's block simulations for the amplifier, comparators, input gates and
# capacitors, and conv_dc for the whole converter.
CROSSINGS := x_ss_cold_bcs,x_ff_hot_low,x_tt_wcs,x_tt_bcs,x_ff_hot_high,x_tt_hot_high,x_ff_cold_wcs

crossings: logic deps layout
	$(SIGNOFF) sim benches/crossings.toml amp_ac mdac_loop model conv_dc --corner $(CROSSINGS) --out build/signoff/crossings
