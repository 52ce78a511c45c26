# Demtra build and test targets. Simulation and sign-off results land under build/.

SIGNOFF ?= signoff
CONFIG  := signoff/demtra.toml

.PHONY: all sequencer test signoff sim check pair clean

all: sequencer

# SEQUENCER FOR NGSPICE
# d_cosim loads the compiled Icarus image at run time.
sequencer: build/demtra_sequencer.vvp

build/demtra_sequencer.vvp: rtl/demtra_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# TESTS
test:
	tclsh tests/all.tcl

# MAIN BENCH AT THE TYPICAL CORNER
sim: all
	$(SIGNOFF) sim $(CONFIG) linearity --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

# EVERYTHING CI RUNS
check: all test signoff

# LOOP DEVICE CHARACTERISATION
# A design record, outside CI: the translinear pair at three corners.
pair:
	tclsh design/pair.tcl

clean:
	rm -rf build
