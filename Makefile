# tadc build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := tadc_r2r tadc_dac_switch tadc_header tadc_preamp tadc_latch tadc_clkgate tadc_bias
NETLISTS := $(addprefix build/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists cosim clean

all: netlists cosim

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

clean:
	rm -rf build
