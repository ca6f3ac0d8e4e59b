# lietherm build and tests

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
TEMP ?= 25
SPEED ?= fine
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
RTL := rtl/lietherm_control.sv rtl/lietherm_capture.sv rtl/lietherm_sinc3.sv rtl/lietherm_logic.sv

.PHONY: all setup netlists rtl logic test test-python test-rtl convert signoff clean

all: netlists rtl logic

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: build/xschem/lietherm_analog.spice

# xschem stops without a user folder, and runs that start together need undo in memory
build/xschem/lietherm_analog.spice: xschem/lietherm_analog.sch $(wildcard xschem/*.sym)
	mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem lietherm_analog.sch
	grep -q '^.subckt lietherm_analog ' $@

rtl: build/rtl/lietherm_cosim.vvp build/rtl/lietherm_cosim_product.vvp

build/rtl/lietherm_cosim.vvp: $(RTL) benches/lietherm_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# The supply-ramp bench keeps the product's wait of 128 clocks
build/rtl/lietherm_cosim_product.vvp: $(RTL) benches/lietherm_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Plietherm_cosim.WAIT_CLOCKS=128 -o $@ $^

logic: build/logic/lietherm_logic.spice

# Yosys's abc hangs with a long TMPDIR
build/logic/lietherm_logic.spice: $(RTL) flow/synth_spice.ys benches/logic_spice.py
	mkdir -p build/logic
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/logic/typ.lib
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s flow/synth_spice.ys
	$(PYTHON) benches/logic_spice.py build/logic/lietherm_logic.json \
		$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice lietherm_logic $@

build/rtl/lietherm_logic_tb.vvp: $(RTL) tb/lietherm_logic_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

test: test-python test-rtl

test-python: setup
	$(PYTHON) -m pytest -q lietherm/tests

test-rtl: build/rtl/lietherm_logic_tb.vvp
	vvp -n $< | tee build/rtl/lietherm_logic_tb.log
	grep -q '^[0-9]* passed, 0 failed$$' build/rtl/lietherm_logic_tb.log

# Runs by hand get a hundred times the minutes, so that a loaded machine does not stop them
build/lietherm_long.toml: signoff/lietherm.toml
	mkdir -p build
	(echo 'name = "lietherm"'; sed 's/^patience = 1$$/patience = 100/' $<) > $@

# Pass on the conversion's own row, since a fine conversion also prints model_agreement, which
# stays unmeasured until the real-number model exists
convert: setup all build/lietherm_long.toml
	signoff sim build/lietherm_long.toml convert_$(SPEED) --corner tt --at temp=$(TEMP) | tee build/convert.log
	grep -q '^row conversion_$(SPEED), met' build/convert.log

signoff: all
	signoff run signoff/lietherm.toml

clean:
	rm -rf build
