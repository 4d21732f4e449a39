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
	signoff run signoff/refnet.toml
	signoff run signoff/tsar.toml

#------------------------------------------------------------------------------
# layout
#------------------------------------------------------------------------------
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
REFNET_SUBCELLS := $(addprefix build/xschem/,refbuf_p.spice refbuf_n.spice cdac_sw_b8.spice)

.PHONY: layout
all: layout
layout: build/layout/refnet.gds build/layout/refnet.spice

build/layout/refnet.gds: layout/refnet.tcl layout/place.tcl $(REFNET_SUBCELLS)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/refnet.tcl > build/layout/refnet.log 2>&1 \
	    || { tail -20 build/layout/refnet.log; exit 1; }

build/layout/refnet.spice: spice/refnet.spice $(REFNET_SUBCELLS)
	@mkdir -p build/layout
	cat spice/refnet.spice $(REFNET_SUBCELLS) > $@

# layout picture for the documents
.PHONY: plots-layout
plots-layout: build/layout/refnet.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/refnet.gds \
	    $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/refnet_layout.png

# datasheet curves from a finished signoff run, named by PLOT_LABEL
PLOT_RUN   ?= build/signoff/tsar
PLOT_LABEL ?= signoff run in $(PLOT_RUN)

.PHONY: plots
plots:
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install --quiet matplotlib==3.11.2
	build/plotenv/bin/python scripts/plot_datasheet.py $(PLOT_RUN) doc "$(PLOT_LABEL)"

#------------------------------------------------------------------------------
# runs outside CI, recorded in doc/design_notes.rst
#------------------------------------------------------------------------------
CROSSINGS := ss_cold_rc_low ff_hot_low_vdd ff_hot_rc_high
SHORT     := refbuf_loop refnet_step startup comp_noise adc

.PHONY: mismatch crossings
mismatch: all
	signoff sim signoff/tsar.toml adc --corner tt --samples 3 --out build/mismatch/adc_tt
	signoff sim signoff/tsar.toml adc --corner ss_cold --samples 3 --out build/mismatch/adc_ss_cold
	signoff sim signoff/tsar.toml refbuf_loop --corner tt --samples 10 --out build/mismatch/rails

crossings: all
	tclsh scripts/crossings.tcl signoff/tsar.toml build/crossings.toml
	for corner in $(CROSSINGS); do for bench in $(SHORT); do \
	    signoff sim build/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench \
	        || echo "crossings: $$bench failed at $$corner"; \
	done; done
