CORNER ?= tt
TCLSH ?= tclsh

# an empty or unwritable HOME gets a fresh one, as in .ci/run, because gnuplot's png terminal
# crashes without a HOME
ifneq ($(shell [ -n "$(HOME)" ] && [ -w "$(HOME)" ] && echo writable),writable)
export HOME := $(shell mktemp -d)
endif

.PHONY: all loop loop-tools test test-tools rtl logic logic-tools logic-power logic-power-tools flow flow-tools model model-tools sweep-frac sweep-frac-tools budget budget-tools datasheet datasheet-tools prescaler-gds prescaler-layout prescaler-layout-tools prescaler-plot clean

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

# the long fractional spur sweep on the model at tt, outside CI; its table goes to
# build/fracspur/sweep.rst for doc/fracspur.rst
SWEEP_RUN = build/signoff/design.sim.sweep_frac/spec/sweep_frac/tt

# a word that fails fails the target, after its table has been written with that failure in it
sweep-frac: sweep-frac-tools
	@mkdir -p build/fracspur
	signoff sim benches/design.toml sweep_frac --corner tt; status=$$?; \
	$(TCLSH) scripts/fracspur_table.tcl $(SWEEP_RUN)/command.log > build/fracspur/sweep.rst && \
	cat build/fracspur/sweep.rst && exit $$status

sweep-frac-tools:
	@$(INSTALL) sweep-frac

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

# the logic through the stock OpenROAD flow into build/flow, timed at slow and fast Liberty
flow: flow-tools
	$(TCLSH) scripts/flow.tcl -update

flow-tools:
	@$(INSTALL) flow

# The noise budget at tt. signoff sim exits 1 when the rows miss, and the budget is still drawn
# and printed then; a bench that gave no figure stops here.
BUDGET_RUN = build/signoff/ortus.sim.budget/spec/budget/tt

budget: budget-tools
	@signoff sim signoff/ortus.toml budget --corner tt; status=$$?; \
	if ! grep -q '^jitter_ps = ' $(BUDGET_RUN)/command.log 2>/dev/null; then \
		echo "make budget: bench budget gave no figure (see $(BUDGET_RUN)/command.log)" >&2; exit 1; fi; \
	$(TCLSH) scripts/plot_noise.tcl $(BUDGET_RUN) doc/plots/phase_noise_tt.png || exit 1; \
	sed -n '/^source /,/^total /p' $(BUDGET_RUN)/command.log; \
	grep '^jitter_ps = ' $(BUDGET_RUN)/command.log; \
	exit $$status

budget-tools:
	@$(INSTALL) budget

# the prescaler drawn from analog/prescaler.sp by Magic, then judged by signoff against the same
# netlist without its estimated wire loads, which LVS would read as ideal capacitors
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

prescaler-gds:
	mkdir -p build/gds
	$(MAGIC) scripts/prescaler_layout.tcl </dev/null >build/gds/prescaler_layout.log 2>&1 || { tail -5 build/gds/prescaler_layout.log >&2; exit 1; }
	@grep '^prescaler layout:' build/gds/prescaler_layout.log
	sed '/^\* wire loads$$/d; /^cw_/d' analog/prescaler.sp > build/gds/prescaler.sp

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

# the datasheet takes the figures of the last sign-off run in build/, and makes one where there
# is none; DATASHEET_RUN names another run folder, and RUN_COMMIT the commit of the run
DATASHEET_RUN = build/signoff

datasheet: datasheet-tools
	@[ -f $(DATASHEET_RUN)/ortus/spec/values.csv ] || [ "$(DATASHEET_RUN)" != build/signoff ] || $(MAKE) test
	$(TCLSH) scripts/datasheet.tcl $(DATASHEET_RUN) doc/datasheet.rst $(RUN_COMMIT)

datasheet-tools:
	@$(INSTALL) datasheet

clean:
	rm -rf build
