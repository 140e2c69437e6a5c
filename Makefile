PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := clkgen ctrl sw sw4 ota1 ota2 comp bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27

.PHONY: all netlist typ corners crossings layout model testmode test clean

all: netlist

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

typ: netlist
	signoff sim signoff/revsd.toml density --corner tt_1v80_27
	signoff sim signoff/revsd.toml transfer --corner tt_1v80_27
	signoff sim signoff/revsd.toml testmode --corner tt_1v80_27

corners: netlist
	signoff run signoff/revsd.toml -v

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: netlist
	signoff sim benches/crossings.toml stab1 stab2 settle offset powerup $(if $(JOBS),-j $(JOBS))

testmode: netlist
	signoff sim signoff/revsd.toml shorted
	signoff sim signoff/revsd.toml testmode

layout:
	@echo "make layout: the int1 layout is not drawn yet" >&2
	@exit 1

model:
	@echo "make model: the behavioural model is not built yet (CORNER=$(CORNER))" >&2
	@exit 1

test: netlist
	$(PYTHON) -m pytest -q tests
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

clean:
	rm -rf build
