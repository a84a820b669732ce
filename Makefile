CORNER ?= tt
TCLSH ?= tclsh

# an empty or unwritable HOME gets a fresh one, as in .ci/run, because gnuplot's png terminal
# crashes without a HOME
ifneq ($(shell [ -n "$(HOME)" ] && [ -w "$(HOME)" ] && echo writable),writable)
export HOME := $(shell mktemp -d)
endif

.PHONY: all loop loop-tools test test-tools rtl logic logic-tools logic-power logic-power-tools model model-tools budget datasheet sweep-frac prescaler-gds prescaler-layout prescaler-layout-tools prescaler-plot clean

all: rtl

rtl: build/rtl/mash2_cosim.vvp

build/rtl/mash2_cosim.vvp: rtl/mash2.sv benches/mash2_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s mash2_cosim -o $@ rtl/mash2.sv benches/mash2_cosim.sv

# every target that integrators type first installs the Debian packages it uses
INSTALL = bash scripts/install.sh

# the 40-cycle transistor loop takes about an hour of cpu a corner, so it runs outside CI
LOOP_RUN = build/signoff/design.sim.tloop/spec/tloop/$(CORNER)

loop: loop-tools
	@case "$(CORNER)" in tt|ss|ff) ;; *) echo "make loop: CORNER must be tt, ss or ff, not '$(CORNER)'" >&2; exit 1 ;; esac
	$(if $(LOOP_CYCLES),LOOP_CYCLES=$(LOOP_CYCLES)) signoff sim benches/design.toml tloop --corner $(CORNER)
	$(TCLSH) scripts/plot_loop.tcl $(LOOP_RUN) doc/plots/loop_$(CORNER).png

loop-tools:
	@$(INSTALL) loop

# the behavioural loop at one corner; the bench compiles the oscillator again in its own folder
model: model-tools build/model/vco.osdi
	signoff sim signoff/ortus.toml model --corner $(CORNER)

model-tools:
	@$(INSTALL) model

build/model/vco.osdi: model/vco.va | model-tools
	mkdir -p build/model
	openvaf model/vco.va -o $@

test: test-tools rtl
	$(TCLSH) scripts/test.tcl

test-tools:
	@$(INSTALL) test

logic: logic-tools
	$(TCLSH) tb/logic.tcl

logic-tools:
	@$(INSTALL) logic

logic-power: logic-power-tools
	$(TCLSH) scripts/logic_power.tcl

logic-power-tools:
	@$(INSTALL) logic-power

# the prescaler drawn from analog/prescaler.sp by Magic, then judged by signoff
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

prescaler-gds:
	mkdir -p build/gds
	$(MAGIC) scripts/prescaler_layout.tcl </dev/null >build/gds/prescaler_layout.log 2>&1 || { tail -5 build/gds/prescaler_layout.log >&2; exit 1; }
	@grep '^prescaler layout:' build/gds/prescaler_layout.log

prescaler-layout: prescaler-layout-tools prescaler-gds
	@status=0; \
	signoff run signoff/prescaler.toml --only drc,lvs,pex || status=1; \
	signoff extract signoff/prescaler.toml prescaler || status=1; \
	if [ $$status -eq 0 ]; then \
		wiring=$$(grep -o '"prescaler.wiring_fF": *[0-9.e+-]*' build/signoff/prescaler/report.json | head -1 | sed 's/.*: *//' | awk '{printf "%.0f", $$1}'); \
		echo "make prescaler-layout: build/gds/prescaler.gds passes drc, lvs and pex ($$wiring fF of wiring); build/extracted/prescaler.spice written"; \
	else \
		echo "make prescaler-layout: failed, see the checks above and build/signoff/prescaler" >&2; \
	fi; \
	exit $$status

prescaler-layout-tools:
	@$(INSTALL) prescaler-layout

# the committed picture of the layout, rendered by Magic from the GDS
prescaler-plot: prescaler-layout-tools prescaler-gds
	$(TCLSH) scripts/plot_layout.tcl build/gds/prescaler.gds doc/plots/prescaler_layout.png

budget datasheet sweep-frac:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
