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

loop: netlist
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) --plot doc/plots/lock_$(CORNER)_$(FREF).png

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
