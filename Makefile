PYTHON ?= python3
CORNER ?= tt
FREF ?= 3.2G
LEAVES := delay_cell bias_vi xor_detector charge_pump rc_timer mux2 edge_shaper interpolator cml_to_cmos tspc_div4 \
	retime_flop window_delay clock_driver select_inverter
HIERARCHY := delay_line mux_tree phase_window strobe

.PHONY: all netlist loop unit signoff pending test clean

all: netlist

# every leaf and hierarchy file in one deck, its operating point and two reference cycles
netlist: build/netlist.ok

build/netlist.ok: $(LEAVES:%=analog/%.sp) $(HIERARCHY:%=analog/%.sp) benches/loop.py benches/cosim/strobe_loop.sv
	$(PYTHON) benches/loop.py --check --out build/netcheck
	touch $@

# SEED=worst (or a seed of the detector bench) puts that seed's mismatch on the detectors and pump
SEED ?=
loop: netlist
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) --plot doc/plots/lock_$(CORNER)_$(FREF).png \
	  $(if $(SEED),--seed $(SEED))

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/strobe.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: rtl-lint rtl-synth netlist unit signoff pending

# logic lint, and synthesis for the asap7 typical library of the flow
RTL_FILES := $(shell cat rtl/strobe_ctrl.f)
RTL_LIB_SOURCE = $(FLOW_HOME)/platforms/asap7/lib/NLDM
RTL_LIBS := asap7sc7p5t_AO_RVT_TT_nldm_211120 asap7sc7p5t_INVBUF_RVT_TT_nldm_220122 \
	asap7sc7p5t_OA_RVT_TT_nldm_211120 asap7sc7p5t_SEQ_RVT_TT_nldm_220123 asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120

.PHONY: rtl-lint rtl-synth

rtl-lint: $(RTL_FILES)
	verilator --lint-only -Wall --top-module strobe_ctrl -f rtl/strobe_ctrl.f

# the libraries are unpacked into build/ at every run, never into the repository
rtl-synth: $(RTL_FILES) rtl/synth.tcl
	rm -rf build/rtl
	mkdir -p build/rtl/lib
	for lib in $(RTL_LIBS); do \
	  if [ -f $(RTL_LIB_SOURCE)/$$lib.lib.gz ]; then gunzip -c $(RTL_LIB_SOURCE)/$$lib.lib.gz > build/rtl/lib/$$lib.lib || exit 1; \
	  else cp $(RTL_LIB_SOURCE)/$$lib.lib build/rtl/lib/ || exit 1; fi; \
	done
	TMPDIR=/tmp RTL_LIB_DIR=build/rtl/lib RTL_BUILD_DIR=build/rtl yosys -q -l build/rtl/synth.log -c rtl/synth.tcl

clean:
	rm -rf build

# real-number model around the logic: the self-checking bench (one case with TEST=name), and the model bench
TEST ?=
.PHONY: model model-bench

model:
	$(PYTHON) benches/logic.py --out build/logic $(if $(TEST),--case $(TEST))

model-bench:
	$(PYTHON) benches/model.py --corner $(CORNER) --out build/model/$(CORNER)

# detectors and pump on the line's own taps at 3.2 GHz, nominal and over the mismatch seeds
.PHONY: detector

detector:
	$(PYTHON) benches/detector.py --corner $(CORNER) --out build/detector/$(CORNER)

# every bench at 1x and at SCALE times the wire loads, each row's figure and margin side by side; the two
# sign-off simulations take several CPU hours
SCALE ?= 2
WIRELOAD_BENCHES := bands model detector budget loop
.PHONY: wireload

wireload:
	signoff sim signoff/strobe.toml $(WIRELOAD_BENCHES) -j 8 --out build/wireload/x1
	signoff sim signoff/strobe.toml $(WIRELOAD_BENCHES) -j 8 --at wire_scale=$(SCALE) --out build/wireload/x$(SCALE)
	$(PYTHON) tools/wireload.py build/wireload/x1/spec/values.csv build/wireload/x$(SCALE)/spec/values.csv \
	  --scale $(SCALE) | tee build/wireload/margins.md

# DNL and INL over the codes at 3.2 GHz with mismatch seeds; CODE=a:b runs a sub-range while designing,
# and PLOT=doc/plots/NAME.png puts the plot there in place of build/selector/
CODE ?= 0:127
SEEDS ?= one two three
PLOT ?= build/selector/$(CORNER)/linearity.png
.PHONY: selector

selector:
	$(PYTHON) benches/selector.py --corner $(CORNER) --code $(CODE) --seeds $(SEEDS) --out build/selector/$(CORNER) \
	  --table build/selector/$(CORNER)/linearity.txt
	$(PYTHON) tools/plot_linearity.py --table build/selector/$(CORNER)/linearity.txt \
	  --out $(PLOT) --title "selector run, $(CORNER), 3.2 GHz, codes $(CODE) (schematic)"

# noise budget at one corner: the table by block and source, and the phase noise plot, which DOC_PLOT=1 puts
# in doc/plots in place of build/budget/
DOC_PLOT ?=
.PHONY: budget

budget:
	$(PYTHON) benches/budget.py --corner $(CORNER) --out build/budget/$(CORNER)
	$(PYTHON) tools/plot_noise.py build/budget/$(CORNER)/budget.json \
	  --out $(if $(DOC_PLOT),doc/plots/phase_noise.png,build/budget/$(CORNER)/phase_noise.png)
