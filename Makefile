# tadc build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CELLS := tadc_r2r tadc_dac_switch tadc_header tadc_preamp tadc_latch tadc_clkgate tadc_bias
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

SWITCHES := $(addprefix tadc_dac_switch,7 6 5 4 3 2 1 0 _term)
LAYOUT_TOP := tadc_dac
LAYOUTS := tadc_r2r $(SWITCHES) tadc_header $(LAYOUT_TOP)
LAYOUT_GDS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUTS)))

.PHONY: all netlists cosim layout wake test pytest signoff clean

all: netlists cosim layout

netlists: $(NETLISTS)

# Netlist every leaf through the cell gallery, so that each .subckt line
# carries its symbol's parameters, then split the result a cell a file.
build/tadc_cells.spice: xschem/tadc_cells.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p build $(HOME)/.xschem
	@echo "netlist: xschem gallery"
	cd xschem && xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(CURDIR)/build -N tadc_cells.spice tadc_cells.sch
	@test -s $@

$(NETLISTS): build/tadc_cells.spice
	@python3 scripts/split_netlist.py build/tadc_cells.spice $(basename $(notdir $@)) > $@.tmp
	@mv $@.tmp $@
	@echo "netlist: $@"

# Build the logic as a Verilator library for d_cosim. vlnggen names the
# library after a .v source, and these are .sv, so rename its output.
build/cosim/tadc_cosim.so: rtl/tadc_cosim.sv rtl/tadc_counter.sv
	@echo "cosim: vlnggen"
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module tadc_cosim \
	    ../../rtl/tadc_cosim.sv ../../rtl/tadc_counter.sv > vlnggen.log 2>&1 \
	    || { tail -n 30 vlnggen.log; exit 1; }
	mv build/cosim/.so $@

cosim: build/cosim/tadc_cosim.so

# Draw every cell of the core in one Magic run, which writes the top cell's
# GDS only. Magic exits 0 even when the script fails, so the GDS is removed
# first and must exist afterwards.
build/layout/magic.stamp: layout/tadc_core.tcl spice/tadc_core.spice build/tadc_dac_switch.spice
	@mkdir -p build/layout
	@echo "layout: magic layout/tadc_core.tcl"
	@rm -f build/layout/*.magic.gds $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/tadc_core.tcl < /dev/null \
	    > build/layout/magic.log 2>&1; \
	    grep "^layout:" build/layout/magic.log; \
	    test -s build/layout/$(LAYOUT_TOP).magic.gds || { tail -n 20 build/layout/magic.log; exit 1; }
	@touch $@

# Magic writes rppd without EXTBlock (111/0): add it as the kit's PCell draws
# it, and write each cell with its children from the top cell's GDS.
$(LAYOUT_GDS): build/layout/%.gds: build/layout/magic.stamp scripts/extblock.py
	@$(PYTHON_EXE) scripts/extblock.py build/layout/$(LAYOUT_TOP).magic.gds $@ $*

layout: $(LAYOUT_GDS)

# main job: wake at the typical corner, with the code as it converges
wake: all
	signoff sim signoff/tadc.toml wake --corner tt
	@cat build/signoff/tadc.sim.wake/spec/wake/tt/post.log

pytest:
	python3 -m pytest -v tests

signoff: all
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "signoff: $$config"; \
	    signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
