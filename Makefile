CORNER ?= tt
TCLSH ?= tclsh

.PHONY: all loop test rtl logic logic-power model model-tools budget datasheet sweep-frac prescaler-layout clean

all: rtl

rtl: build/rtl/mash2_cosim.vvp

build/rtl/mash2_cosim.vvp: rtl/mash2.sv benches/mash2_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s mash2_cosim -o $@ rtl/mash2.sv benches/mash2_cosim.sv

# the 40-cycle transistor loop takes about an hour of cpu a corner, so it runs outside CI. Its
# tools are checked first, so that a missing one stops it at once and not after the run.
LOOP_TOOLS = signoff ngspice iverilog vvp gnuplot $(TCLSH)
LOOP_RUN = build/signoff/design.sim.tloop/spec/tloop/$(CORNER)

loop:
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "make loop: CORNER must be tt, ss or ff, not '$(CORNER)'" >&2; exit 1 ;; esac
	@for tool in $(LOOP_TOOLS); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "make loop: $$tool is not installed (see Set-up in the README)" >&2; exit 1; }; \
	done
	@gnuplot -e 'set terminal png' >/dev/null 2>&1 || { echo "make loop: gnuplot has no png terminal (install gnuplot-nox)" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || { echo "make loop: PDK_ROOT does not hold the IHP SG13G2 PDK" >&2; exit 1; }
	$(if $(LOOP_CYCLES),LOOP_CYCLES=$(LOOP_CYCLES)) signoff sim benches/design.toml tloop --corner $(CORNER)
	$(TCLSH) scripts/plot_loop.tcl $(LOOP_RUN) doc/plots/loop_$(CORNER).png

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
