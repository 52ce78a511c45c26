# Demtra build and test targets. Simulation and sign-off results land under build/.

SIGNOFF ?= signoff
CONFIG  := signoff/demtra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic sequencer model layout flow test signoff sim check records plots pair crossings blink clean

all: logic model layout

# LOGIC FOR NGSPICE
# d_cosim loads the compiled Icarus image at run time. The sequencer's fault builds through the
# old target name.
LOGIC_RTL := rtl/demtra_sequencer.sv rtl/demtra_sar.sv rtl/demtra_logic.sv

logic: build/demtra_logic.vvp build/demtra_control_short.spice

sequencer: logic

build/demtra_logic.vvp: $(LOGIC_RTL)
	mkdir -p build
	iverilog -g2012 -s demtra_logic -o $@ $(LOGIC_RTL)

# SHORT FRAME FOR THE CONVERTER BENCH
# The same logic with the analog's settling cut to 12 clocks and adc_on two clocks after
# power_on, so that adc_linearity converts twice in 46 clocks instead of 84. Its control
# netlist is demtra_control with this image in place of the full one.
build/demtra_logic_short.vvp: $(LOGIC_RTL)
	mkdir -p build
	iverilog -g2012 -s demtra_logic -Pdemtra_logic.SETTLE_CYCLES=12 -Pdemtra_logic.ADC_WAKE=2 -o $@ $(LOGIC_RTL)

build/demtra_control_short.spice: cells/demtra_control.spice build/demtra_logic_short.vvp
	sed 's#build/demtra_logic.vvp#build/demtra_logic_short.vvp#' $< > $@
	grep -q demtra_logic_short.vvp $@

# MODEL
# OpenVAF compiles the Verilog-A model to an OSDI library that ngspice loads.
model: build/demtra_model.osdi

build/demtra_model.osdi: model/demtra_model.va
	mkdir -p build
	openvaf $< -o $@

# LAYOUT
# Each drawn cell is one Magic Tcl script that writes build/layout/CELL.gds. The scripts share
# their drawing helpers in layout/common.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common/drawing.tcl
	mkdir -p build/layout
	cd build/layout && DEMTRA_ROOT=$(CURDIR) magic -dnull -noconsole -rcfile $(MAGICRC) < $(CURDIR)/$<
	test -s $@

# LOGIC THROUGH THE OPENROAD FLOW
flow:
	flow/run.sh

# TESTS
test:
	tclsh tests/all.tcl

# MAIN BENCH AT THE TYPICAL CORNER
sim: all
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt

# EVERY CONFIGURATION
# The configurations run side by side, since the short analog ones fill the cores that the
# long whole-IP benches of the models configuration leave idle. Each log is printed whole
# once all have ended. One that fails does not stop the others, but still fails the target.
LOGS := build/signoff-logs

signoff: all
	rm -rf $(LOGS) && mkdir -p $(LOGS)
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status ) & \
	done; wait
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; cat $(LOGS)/$$name.log; \
	    test "$$(cat $(LOGS)/$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# EVERYTHING CI RUNS
check: all test signoff

# LONG RECORDS AND PLOTS
# Both read the last sign-off run of the models configuration, so `make signoff` comes first.
RUN := build/signoff/demtra/spec

records: model
	tclsh scripts/records.tcl $(RUN) doc/records.rst

plots:
	tclsh scripts/plots.tcl $(RUN) doc

# LOOP DEVICE CHARACTERISATION
# A design record, outside CI: the translinear pair at three corners.
pair:
	tclsh design/pair.tcl

# CROSSINGS OF THE RANGES
# Also a design record outside CI: short benches at supply, temperature and passive crossings.
crossings: all
	tclsh design/crossings.tcl

# BLINK
# A design record outside CI: the whole IP over a lit, a dark and a lit frame at each corner.
blink: all
	mkdir -p build && rm -f build/blink.log
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim design/blink.toml blink --corner $$corner --out build/signoff/blink_$$corner \
	        >> build/blink.log 2>&1 || { cat build/blink.log; exit 1; }; \
	done
	cat build/blink.log

clean:
	rm -rf build
