PYTHON ?= python3
CORNER ?= tt
FREF ?= 3.2G
LEAVES := delay_cell band_buffer bias_vi xor_detector charge_pump rc_timer mux2 edge_shaper interpolator cml_to_cmos tspc_div4 \
	retime_flop window_delay clock_driver select_inverter
HIERARCHY := delay_line mux_tree phase_window strobe

.PHONY: all netlist loop unit signoff pending test clean

all: netlist

# the Python packages of requirements.txt, for every target that runs a bench, a tool or the tests
PYTHON_OK := build/python.ok
$(PYTHON_OK): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p $(@D)
	touch $@

# every leaf and hierarchy file in one deck, its operating point and two reference cycles
netlist: build/netlist.ok

build/netlist.ok: $(LEAVES:%=analog/%.sp) $(HIERARCHY:%=analog/%.sp) benches/loop.py benches/cosim/strobe_loop.sv \
  | $(PYTHON_OK)
	$(PYTHON) benches/loop.py --check --out build/netcheck
	touch $@

# SEED=worst (or a seed of the detector bench) puts that seed's mismatch on the detectors and pump, and
# RIPPLE=0.01 puts that 100 MHz ripple (V) on the strobe's supply and prints pp_jitter_ps in place of the lock plot;
# FORM=two-run takes the sign-off run's form at 1.6 GHz, the model's settling and a short transistor run
SEED ?=
RIPPLE ?=
FORM ?= whole
loop: netlist
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) \
	  $(if $(RIPPLE),--ripple $(RIPPLE),--plot doc/plots/lock_$(CORNER)_$(FREF).png --form $(FORM)) $(if $(SEED),--seed $(SEED))

unit: $(PYTHON_OK)
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/strobe.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: rtl-lint rtl-synth netlist unit signoff datasheet pending

# logic lint, and synthesis for the asap7 typical library of the flow
RTL_FILES := $(shell cat rtl/strobe_ctrl.f)
RTL_LIB_SOURCE = $(FLOW_HOME)/platforms/asap7/lib/NLDM
# slvt, as the flow maps the logic
RTL_LIBS := asap7sc7p5t_AO_SLVT_TT_nldm_211120 asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122 \
	asap7sc7p5t_OA_SLVT_TT_nldm_211120 asap7sc7p5t_SEQ_SLVT_TT_nldm_220123 asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120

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

# the datasheet from the last whole sign-off run's tables; a clone without one makes the run first
.PHONY: datasheet

datasheet: $(PYTHON_OK)
	test -f build/signoff/strobe/report.json || signoff run signoff/strobe.toml
	$(PYTHON) tools/datasheet.py --run build/signoff/strobe --out doc/datasheet/datasheet.md

# real-number model around the logic: the self-checking bench (one case with TEST=name), and the model bench
TEST ?=
.PHONY: model model-bench

model: $(PYTHON_OK)
	$(PYTHON) benches/logic.py --out build/logic $(if $(TEST),--case $(TEST))

model-bench: $(PYTHON_OK)
	$(PYTHON) benches/model.py --corner $(CORNER) --out build/model/$(CORNER)

# detectors and pump on the line's own taps at 3.2 GHz, nominal and over the mismatch seeds
.PHONY: detector

detector: $(PYTHON_OK)
	$(PYTHON) benches/detector.py --corner $(CORNER) --out build/detector/$(CORNER)

# the line, detectors and pump in open loop at BAND and TRIM, the line's bias held at each control of VD
BAND ?= 1
TRIM ?= 3
VD ?= -0.16,-0.14,-0.12
.PHONY: open-loop
open-loop: $(PYTHON_OK)
	$(PYTHON) benches/block/open_loop.py characterise --corner $(CORNER) --fref $(FREF) --band $(BAND) --trim $(TRIM) \
	  --vd=$(VD) --out build/open_loop/$(CORNER)_$(FREF)_band$(BAND)_trim$(TRIM)

# the same open loop with its held control stepped by a few mV at a few phases of the reference cycle against an
# unstepped run: the held gain and the lag of the line, its bias and the pump's integrator; at the lock control
# from two short held runs unless VD (one control) is given
STEP_OUT = build/open_loop_step/$(CORNER)_$(FREF)_band$(BAND)_trim$(TRIM)
.PHONY: open-loop-step
open-loop-step: $(PYTHON_OK)
	$(PYTHON) benches/block/open_loop.py step --corner $(CORNER) --fref $(FREF) --band $(BAND) --trim $(TRIM) \
	  $(if $(filter file,$(origin VD)),,--vd=$(VD)) --out $(STEP_OUT) --json $(STEP_OUT)/step.json

# the spread of the end tap's static offset at one corner and 3.2 GHz: every transistor of the loop's detectors and
# pump shifted by its own sigma, one at a time, on the open-loop deck, and the line's share from twelve named seeds
.PHONY: spread

spread: $(PYTHON_OK)
	$(PYTHON) benches/block/spread.py --corner $(CORNER) --out build/spread/$(CORNER) --jobs $(or $(JOBS),4)

# every bench at 1x and at SCALE times the wire loads, each row's figure and margin side by side; the two
# sign-off simulations take several CPU hours
SCALE ?= 2
WIRELOAD_BENCHES := bands model detector budget loop
.PHONY: wireload

wireload: $(PYTHON_OK)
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

selector: $(PYTHON_OK)
	$(PYTHON) benches/selector_walk.py --corner $(CORNER) --code $(CODE) --seeds $(SEEDS) --out build/selector/$(CORNER) \
	  --table build/selector/$(CORNER)/linearity.txt
	$(PYTHON) tools/plot_linearity.py --table build/selector/$(CORNER)/linearity.txt \
	  --out $(PLOT) --title "selector run, $(CORNER), 3.2 GHz, codes $(CODE) (schematic)"

# the selector bench's first step: the line, detectors and pump locked at 3.2 GHz with each seed's mismatch, the end
# tap's error and the line's crossing split of every seed
.PHONY: selector-lock
selector-lock: $(PYTHON_OK)
	$(PYTHON) benches/selector_lock.py --corner $(CORNER) --out build/selector_lock/$(CORNER)

# the composed bench that sign-off runs: both steps for each seed, DNL and INL composed from the paths and states
# (SEEDS as for selector, SET=wire_scale=2 for the doubled wire loads)
SET ?=
.PHONY: selector-composed
selector-composed: $(PYTHON_OK)
	$(PYTHON) benches/selector.py --corner $(CORNER) --seeds $(SEEDS) $(foreach item,$(SET),--set $(item)) \
	  --out build/selector_composed/$(CORNER)

# noise budget at one corner: the table by block and source, and the phase noise plot, which DOC_PLOT=1 puts
# in doc/plots in place of build/budget/
DOC_PLOT ?=
.PHONY: budget

budget: $(PYTHON_OK)
	$(PYTHON) benches/budget.py --corner $(CORNER) --out build/budget/$(CORNER)
	$(PYTHON) tools/plot_noise.py build/budget/$(CORNER)/budget.json \
	  --out $(if $(DOC_PLOT),doc/plots/phase_noise.png,build/budget/$(CORNER)/phase_noise.png)

# block benches at the crossings of the corners' ranges, outside CI: ss cold, ff hot at the low supply, and the
# passives of each process at the other end; each bench takes the crossing's header and cells as signoff hands
# them over, one ngspice a bench, so -j sets the cores
CROSSING_DIR ?= build/crossings
CROSSINGS := ss_m40c ff_125c_0p665v ss_passives_0p8 ff_passives_1p2
CROSSING_ss_m40c := ss --temp -40
CROSSING_ff_125c_0p665v := ff --temp 125 --vdd 0.665
CROSSING_ss_passives_0p8 := ss --set res_scale=0.8 --set cap_scale=0.8
CROSSING_ff_passives_1p2 := ff --set res_scale=1.2 --set cap_scale=1.2
CROSSING_BENCHES := bands rc pump detector
CROSSING_bands := benches/bands.py --jobs 1
CROSSING_rc := benches/block/rc.py characterise --jobs 1
CROSSING_pump := benches/block/pump.py characterise --jobs 1
CROSSING_detector := benches/detector.py --jobs 1
.PHONY: crossings

crossings: $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=$(CROSSING_DIR)/$(crossing)/%.log))
.PRECIOUS: $(CROSSING_DIR)/%/header.spice

$(CROSSING_DIR)/%/header.spice: tools/corner.py $(LEAVES:%=analog/%.sp) | $(PYTHON_OK)
	mkdir -p $(@D)
	$(PYTHON) tools/corner.py $(CROSSING_$*) --spiceinit $(@D) > $@
	cat $(LEAVES:%=analog/%.sp) > $(@D)/cells.spice

# a failed bench keeps its log as NAME.log.part
define crossing_bench
$(CROSSING_DIR)/%/$(1).log: $(CROSSING_DIR)/%/header.spice $(HIERARCHY:%=analog/%.sp)
	rm -rf $$(@D)/$(1)
	mkdir -p $$(@D)/$(1)
	SIGNOFF_DIR=$$(abspath $$(@D)/$(1)) SIGNOFF_HEADER=$$(abspath $$<) SIGNOFF_NETLIST=$$(abspath $$(@D)/cells.spice) \
	  SPICE_USERINIT_DIR=$$(abspath $$(@D)) $(PYTHON) $(CROSSING_$(1)) > $$@.part 2>&1 || { tail -n 3 $$@.part; exit 1; }
	mv $$@.part $$@
	grep -h "cpu_seconds" $$@
endef
$(foreach bench,$(CROSSING_BENCHES),$(eval $(call crossing_bench,$(bench))))

# TRIM_BAND reset values and the loop's bandwidth from the committed characterisations of tt, ss and ff, each
# corner's line, pump, rc and step bench results and its window edge in tools/trim_inputs/CORNER/
.PHONY: trim-table

trim-table: $(PYTHON_OK)
	$(PYTHON) tools/trim_table.py --inputs tools/trim_inputs --corners tt,ss,ff

# the logic through the stock OpenROAD flow, timed at the slow and fast corners with a 5% derate
.PHONY: flow

flow: $(PYTHON_OK)
	$(PYTHON) benches/flow.py
