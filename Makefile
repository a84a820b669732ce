CORNER ?= tt
TCLSH ?= tclsh

.PHONY: all loop test rtl logic logic-power model model-tools budget datasheet sweep-frac prescaler-layout clean

all: rtl

rtl: build/rtl/mash2_cosim.vvp

build/rtl/mash2_cosim.vvp: rtl/mash2.sv benches/mash2_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s mash2_cosim -o $@ rtl/mash2.sv benches/mash2_cosim.sv

# the transistor loop takes over an hour a corner, so it sits with the design benches outside CI
loop:
	signoff sim benches/design.toml loop --corner $(CORNER)
	$(TCLSH) scripts/plot_loop.tcl build/signoff/design.sim.loop/spec/loop/$(CORNER) doc/plots/loop_$(CORNER).png

# the behavioural loop at one corner; the bench compiles the oscillator again in its own folder
MODEL_TOOLS = signoff ngspice openvaf iverilog tclsh

model: model-tools build/model/vco.osdi
	signoff sim signoff/ortus.toml model --corner $(CORNER)

model-tools:
	@for tool in $(MODEL_TOOLS); do \
		command -v $$tool > /dev/null || { echo "make model: $$tool is not installed" >&2; exit 1; }; \
	done

build/model/vco.osdi: model/vco.va
	mkdir -p build/model
	openvaf model/vco.va -o $@

test: rtl
	$(TCLSH) scripts/test.tcl

logic:
	$(TCLSH) tb/logic.tcl

logic-power:
	$(TCLSH) scripts/logic_power.tcl

budget datasheet sweep-frac prescaler-layout:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
