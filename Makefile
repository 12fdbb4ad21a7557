# Q-enhanced 3.6 GHz bandpass stage

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := lna tank_core follower bias qctl
NETLISTS := $(CELLS:%=build/netlists/%.spice)
DEPS := build/.deps

.PHONY: all deps netlists test main signoff blocks plots clean

all: netlists

deps: $(DEPS)

$(DEPS): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# several xschem runs may start together under make -j, so undo stays in memory
build/netlists/%.spice: xschem/%.sch
	mkdir -p build/netlists $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlists --tcl 'set undo_type memory' $<
	test -s $@

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# the 60 MHz setting at typical: f0, bandwidth, gain, rejection, then power
main: $(DEPS) netlists
	signoff sim signoff/resonator.toml ac60 --corner tt
	signoff sim signoff/resonator.toml power --corner tt

signoff: $(DEPS) netlists
	signoff run signoff/resonator.toml

# block decks: plain ngspice at typical, each leaf as a plain .subckt
blocks: netlists
	mkdir -p build/blocks
	for cell in $(CELLS); do \
	  sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' build/netlists/$$cell.spice > build/blocks/$$cell.spice; \
	done
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	cd build/blocks && ngspice -b ../../benches/junctions.sp > junctions.log 2>&1
	grep -E '_m2? = ' build/blocks/junctions.log
	cd build/blocks && ngspice -b ../../benches/varactor_cv.sp > varactor_cv.log 2>&1
	grep -E '^(setting|cv_shift_pct)' build/blocks/varactor_cv.log

# datasheet plots, from the schematic at typical; the PNGs in doc/ are made by this target
plots: $(DEPS) netlists
	signoff sim signoff/resonator.toml ac60 --corner tt
	signoff sim signoff/resonator.toml ring30 --corner tt
	PYTHONPATH=. $(PYTHON) tools/plot_response.py response build/signoff/resonator.sim.ac60/spec/ac60/tt doc/response_60mhz.png \
	  --note "schematic, tt 1.2 V 27 C: make plots (signoff sim ac60, last sweep)"
	PYTHONPATH=. $(PYTHON) tools/plot_response.py ringing build/signoff/resonator.sim.ring30/spec/ring30/tt doc/ringing_30mhz.png \
	  --note "schematic, tt 1.2 V 27 C: make plots (signoff sim ring30)"

clean:
	rm -rf build
