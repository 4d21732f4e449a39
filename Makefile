#------------------------------------------------------------------------------
# Makefile   Views, simulation and checks of TelemetrySarAdc
#------------------------------------------------------------------------------
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM    := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlist
all: netlist

# leaf netlists
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<

# cosimulated logic
COSIM := build/cosim/sar_ctrl_cosim
.PHONY: cosim
all: cosim
cosim: $(COSIM)

$(COSIM): rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv

# generated capacitor array
.PHONY: cdac
cdac:
	tclsh scripts/gen_cdac.tcl > spice/cdac.spice

#------------------------------------------------------------------------------
# simulation and checks
#------------------------------------------------------------------------------
.PHONY: sim test check pending
sim: all
	signoff sim signoff/tsar.toml adc --corner tt --out build/sim

test: all
	tclsh tests/all.tcl
	@mkdir -p build/tests
	iverilog -g2012 -o build/tests/sar_ctrl_tb tests/sar_ctrl_tb.sv rtl/sar_ctrl.sv
	vvp -n build/tests/sar_ctrl_tb

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

check: test
	$(MAKE) pending
	signoff run signoff/tsar.toml
