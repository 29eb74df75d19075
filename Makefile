SHELL := /bin/bash
CONFIG := signoff/esker.toml
CORNER ?= tt

rtl_sources := rtl/esker_ctrl.sv rtl/esker_ctrl_cosim.sv

.PHONY: all rtl test tt signoff sim clean

all: rtl

rtl: build/rtl/esker_ctrl_cosim.vvp

build/rtl/esker_ctrl_cosim.vvp: $(rtl_sources)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/esker_ctrl_cosim.sv rtl/esker_ctrl.sv

test:
	tclsh tests/all.tcl

# conversion of the 8-point ramp at one corner
tt: rtl
	signoff sim $(CONFIG) ramp --corner $(CORNER)

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
