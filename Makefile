PYTHON ?= python3
CORNER ?= tt
FREF ?= 3.2G
LEAVES := delay_cell bias_vi xor_detector charge_pump rc_timer mux2 interpolator cml_to_cmos tspc_div4 retime_flop window_delay
HIERARCHY := delay_line mux_tree phase_window strobe

.PHONY: all netlist loop bringup unit signoff pending test clean

all: netlist

# every leaf and hierarchy file in one deck, its operating point and two reference cycles
netlist: build/netlist.ok

build/netlist.ok: $(LEAVES:%=analog/%.sp) $(HIERARCHY:%=analog/%.sp) benches/loop.py
	$(PYTHON) benches/loop.py --check --out build/netcheck
	touch $@

loop: netlist
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref $(FREF) --plot doc/plots/lock_$(CORNER)_$(FREF).png

# behavioural loop core, one block at a time swapped for its transistors
BEHAVIOURAL ?= delay_cell,bias_vi,xor_detector,charge_pump
bringup:
	$(PYTHON) benches/loop.py --core --corner $(CORNER) --fref $(FREF) --behavioural "$(BEHAVIOURAL)" --out build/bringup

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/strobe.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlist unit signoff pending

clean:
	rm -rf build
