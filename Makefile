CORNER ?= tt
TCLSH ?= tclsh

.PHONY: all loop test rtl logic logic-power model budget datasheet sweep-frac prescaler-layout clean

all: rtl

rtl: build/rtl/mash2_cosim.vvp

build/rtl/mash2_cosim.vvp: rtl/mash2.sv benches/mash2_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s mash2_cosim -o $@ rtl/mash2.sv benches/mash2_cosim.sv

# the transistor loop takes over an hour a corner, so it sits with the design benches outside CI
loop:
	signoff sim benches/design.toml loop --corner $(CORNER)
	$(TCLSH) scripts/plot_loop.tcl build/signoff/design.sim.loop/spec/loop/$(CORNER) doc/plots/loop_$(CORNER).png

test: rtl
	$(TCLSH) scripts/test.tcl

logic:
	$(TCLSH) tb/logic.tcl

logic-power:
	$(TCLSH) scripts/logic_power.tcl

model budget datasheet sweep-frac prescaler-layout:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
