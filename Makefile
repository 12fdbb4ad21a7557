# Q-enhanced 3.6 GHz bandpass stage

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := lna tank_core follower bias qctl
NETLISTS := $(CELLS:%=build/netlists/%.spice)
DEPS := build/.deps

.PHONY: all deps netlists test main signoff blocks clean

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
	cd build/blocks && ngspice -b ../../benches/varactor_cv.sp > varactor_cv.log 2>&1
	grep -E '^(setting|cv_shift_pct)' build/blocks/varactor_cv.log

clean:
	rm -rf build
