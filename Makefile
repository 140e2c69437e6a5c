PDK_ROOT ?= /opt/pdk
VENV := build/venv
PYTHON := $(VENV)/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := clkgen ctrl sw sw4 ota1 ota2 comp bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_1v80_27
MODEL_CORNERS := tt_1v80_27 ss_1v62_m20 ff_1v98_85
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc


# drawn blocks; int1.tcl also writes the switch cells sw and sw4, and the top level reads
# every block's GDS
BLOCKS := int1 int2 comp clkgen ctrl bias
GDS := $(BLOCKS:%=build/layout/%.gds) build/layout/revsd.gds

.PHONY: all venv netlist gds loads typ corners crossings layout model window testmode schematic selftest test clean

all: netlist gds

# numpy, scipy and pytest in a virtual environment, because the system Python may refuse pip
venv: $(VENV)/.done
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	@touch $@

gds: $(GDS)

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

typ: netlist gds venv
	signoff sim signoff/revsd.toml density transfer testmode --corner tt_1v80_27 -j $(or $(JOBS),5)

corners: netlist gds venv
	signoff run signoff/revsd.toml -v

# the figures that both views run, on the schematics at the three corners, outside CI
schematic: netlist gds venv
	signoff sim signoff/revsd.toml density testmode offset gain --schematic --out build/schematic/revsd -j $(or $(JOBS),8)
	signoff sim signoff/int1.toml settle --schematic --out build/schematic/int1 -j $(or $(JOBS),8)

# shortest bench of each block at the crossings of the ranges, outside CI
crossings: netlist gds venv
	signoff sim benches/crossings.toml stab1 stab2 settle offset powerup startup $(if $(JOBS),-j $(JOBS))

testmode: netlist gds venv
	signoff sim signoff/revsd.toml shorted testmode -j $(or $(JOBS),6)

build/selftest/selftest_cosim.vvp: rtl/selftest.sv rtl/selftest_window.svh benches/selftest_cosim.sv
	@mkdir -p build/selftest
	iverilog -g2012 -Irtl -s selftest_cosim -o $@ rtl/selftest.sv benches/selftest_cosim.sv

# TEST=10 and TEST=01 on transistors over 1024 clocks, counted by the RTL, outside CI;
# COUNT=n runs n clocks after 4 warm-up clocks instead, to try the set-up
selftest: netlist gds venv build/selftest/selftest_cosim.vvp
	signoff sim benches/selftest.toml selftest10 selftest01 --corner tt_1v80_27 $(if $(JOBS),-j $(JOBS)) $(if $(COUNT),--at count=$(COUNT) --at warmup=4)

# magic exits 0 after a script error, so the GDS is removed first and must come back
build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/revsd.gds: $(BLOCKS:%=build/layout/%.gds)

# the top level's script writes its LEF abstract beside its GDS
build/layout/revsd.lef: build/layout/revsd.gds
	@test -s $@

# the top level's wire on the nets between the blocks, which the block testbenches include
loads: netlist gds venv
	signoff extract signoff/top.toml revsd
	for block in $(BLOCKS); do signoff extract signoff/$$block.toml $$block || exit 1; done
	$(PYTHON) -m revsd.loads spice/revsd.sp build/extracted benches/loads.inc

layout: netlist gds venv
	signoff run signoff/int1.toml

model: netlist gds venv
	signoff sim signoff/revsd.toml model --corner $(CORNER) $(if $(JOBS),-j $(JOBS))

# the model bench at every corner, then the self-test window and its bitstreams from its
# parameter files
window: netlist gds venv
	signoff sim signoff/revsd.toml model $(if $(JOBS),-j $(JOBS))
	$(PYTHON) -m revsd.window $(foreach corner,$(MODEL_CORNERS),build/signoff/revsd.sim.model/spec/model/$(corner)/parameters.json)

# the configurations in two lanes that together start no more ngspice runs than there are
# cores (an offset seed took 263 to 326 CPU-s with 23 runs started on 8 cores, about 125
# with 8): revsd with all cores but two, and the others one after another on the two, the
# drawn top first. The log of every configuration is printed, and any that fails fails the
# target.
CORES ?= $(shell nproc)
SIDE := $(filter-out revsd,$(patsubst signoff/%.toml,%,$(CONFIGS)))
SIDE_ORDER := $(filter top,$(SIDE)) $(filter-out top,$(SIDE))
test: netlist gds venv
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/test
	@main=$$(( $(CORES) > 3 ? $(CORES) - 2 : 1 )); side=$$(( $(CORES) > 3 ? 2 : 1 )); \
	signoff run signoff/revsd.toml -j $$main > build/test/revsd.log 2>&1 & pid=$$!; \
	status=0; for name in $(SIDE_ORDER); do \
	  if signoff run signoff/$$name.toml -j $$side > build/test/$$name.log 2>&1; \
	  then echo "== $$name: exit 0"; else echo "== $$name: FAILED"; status=1; fi; \
	  cat build/test/$$name.log; \
	done; \
	if wait $$pid; then echo "== revsd: exit 0"; else echo "== revsd: FAILED"; status=1; fi; \
	cat build/test/revsd.log; exit $$status

clean:
	rm -rf build
