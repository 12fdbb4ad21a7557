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
main: $(DEPS) netlists layout
	signoff sim signoff/resonator.toml ac60 --corner tt
	signoff sim signoff/resonator.toml power --corner tt

signoff: $(DEPS) netlists layout
	signoff run signoff/resonator.toml
	signoff run signoff/core.toml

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

# datasheet plots at typical, with the extracted core; the PNGs in doc/ are made by this target
plots: $(DEPS) netlists layout
	signoff sim signoff/resonator.toml ac60 --corner tt
	signoff sim signoff/resonator.toml ring30 --corner tt
	PYTHONPATH=. $(PYTHON) tools/plot_response.py response build/signoff/resonator.sim.ac60/spec/ac60/tt doc/response_60mhz.png \
	  --note "extracted core, tt 1.2 V 27 C: make plots (signoff sim ac60, last sweep)"
	PYTHONPATH=. $(PYTHON) tools/plot_response.py ringing build/signoff/resonator.sim.ring30/spec/ring30/tt doc/ringing_30mhz.png \
	  --note "extracted core, tt 1.2 V 27 C: make plots (signoff sim ring30)"

# drawn tank_core: Magic in batch writes build/layout, KLayout renders the committed PNG
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-png varactor-rf

layout:
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tank_core.tcl < /dev/null
	test -s build/layout/tank_core.mag
	test -s build/layout/tank_core.gds

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/tank_core.gds doc/tank_core_layout.png

# the varactors' loss under the kit's rfmode=1 (gate, bulk and junction resistances): schematic at typical
varactor-rf: netlists
	mkdir -p build/blocks
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' build/netlists/tank_core.spice > build/blocks/tank_core.spice
	sed '/^XMV[12] /s/$$/ rfmode=1/; s/^\.subckt tank_core /.subckt tank_core_rf /' build/blocks/tank_core.spice > build/blocks/tank_core_rf.spice
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	cd build/blocks && ngspice -b ../../benches/varactor_rf.sp > varactor_rf.log 2>&1
	grep -E '^(g_half|rfmode_loss)' build/blocks/varactor_rf.log

clean:
	rm -rf build

# crossing corners and mismatch, outside CI
CROSSING_CORNERS := ss_bcs_cold ff_wcs_hot_low ff_wcs_hot_high ss_wcs_hot_low sf fs
MISMATCH_SAMPLES := 30

.PHONY: crossings mismatch

# Two corners run at a time with -j 2 each, so at most four ngspice processes run. A failed
# signoff run must not stop the recipe, because the table has to show it. The table step
# then fails the target when any run failed or any figure missed its limit.
crossings: $(DEPS) netlists layout
	rm -rf build/crossings/corners
	mkdir -p build/crossings/corners
	printf '%s\n' $(CROSSING_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'signoff sim benches/offline.toml tune ac60 startup --corner CORNER --samples 0 -j 2 --out build/crossings/corners/CORNER > build/crossings/corners/CORNER.out 2>&1 || true'
	PYTHONPATH=. $(PYTHON) tools/crossings_table.py build/crossings/corners $(CROSSING_CORNERS) --output doc/crossings.rst

# ac60 at tt with fixed-seed samples, judged by the table step as above
mismatch: $(DEPS) netlists layout
	rm -rf build/crossings/mismatch build/crossings/mismatch.out
	mkdir -p build/crossings
	signoff sim benches/offline.toml ac60 --corner tt --samples $(MISMATCH_SAMPLES) -j 2 --out build/crossings/mismatch > build/crossings/mismatch.out 2>&1 || true
	PYTHONPATH=. $(PYTHON) tools/mismatch_table.py build/crossings/mismatch build/crossings/mismatch.out --samples $(MISMATCH_SAMPLES) --output doc/mismatch.rst

# Q over temperature at tt and 1.2 V, outside CI: the 27 C setting held, then retuned for 3.6 GHz
.PHONY: temperature

temperature: $(DEPS) netlists layout
	rm -rf build/temperature
	signoff sim benches/offline.toml temperature --corner tt --samples 0 --out build/temperature
	grep -E ' C |_v = ' build/temperature/spec/temperature/tt/command.log

# Two-tone IM3 and IIP3 of the 60 MHz setting at tt, outside CI. The figures are printed even
# when the bench fails, and the bench's status is passed on.
.PHONY: twotone

twotone: $(DEPS) netlists layout
	signoff sim benches/offline.toml twotone --corner tt --samples 0 -j 2 --out build/twotone/sim; \
	status=$$?; \
	grep -E '^[a-z0-9_]+ = ' build/twotone/sim/spec/twotone/tt/command.log || status=1; \
	exit $$status
