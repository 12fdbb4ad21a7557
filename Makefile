# Q-enhanced 3.6 GHz bandpass stage

comma := ,
empty :=
space := $(empty) $(empty)

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := lna tank_core follower bias qctl
NETLISTS := $(CELLS:%=build/netlists/%.spice)
DEPS := build/.deps

.PHONY: all deps netlists model test main signoff results blocks plots clean

all: netlists model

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

# the resonator model, compiled by OpenVAF for ngspice
MODEL := build/model/resonator.osdi

model: $(MODEL)

$(MODEL): model/resonator.va
	mkdir -p build/model
	openvaf $< -o $@

test: $(DEPS)
	$(PYTHON) -m pytest -q tests

# the 60 MHz setting at typical: f0, bandwidth, gain, rejection, then power
main: $(DEPS) netlists layout model
	signoff sim signoff/resonator.toml ac60 --corner tt
	signoff sim signoff/resonator.toml power --corner tt

signoff: $(DEPS) netlists layout model
	signoff run signoff/resonator.toml
	signoff run signoff/core.toml

# the datasheet's results tables from the last sign-off run in build/signoff; RUN names that run
RUN ?= signoff run in build/signoff
results:
	$(PYTHON) tools/results_table.py signoff/resonator.toml build/signoff/resonator/spec/values.csv \
	  --run "$(RUN)" --output doc/results_resonator.rst
	$(PYTHON) tools/results_table.py signoff/core.toml build/signoff/core/spec/values.csv \
	  --run "$(RUN)" --output doc/results_core.rst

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

# Q control block decks, outside CI: the tail against vq and every device's least headroom over the
# settable span at every corner, then the tail over temperature and supply with vq held at tt.
# Each run's corner is one line naming its section of benches/qctl_corners.lib, and a run that logs
# an error fails the target.
QCTL_CORNERS := tt slow_cold fast_hot
QCTL_RUNS := $(QCTL_CORNERS:%=range:%) $(QCTL_CORNERS:%=headroom:%) held:tt

.PHONY: qctl

qctl: netlists
	mkdir -p build/blocks
	for cell in bias qctl tank_core; do \
	  sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' build/netlists/$$cell.spice > build/blocks/$$cell.spice; \
	done
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	cd build/blocks && for run in $(QCTL_RUNS); do \
	  deck=$${run%%:*}; corner=$${run##*:}; log=qctl_$${deck}_$$corner.log; \
	  echo ".lib ../../benches/qctl_corners.lib $$corner" > qctl_corner.spice; \
	  ngspice -b ../../benches/qctl_$$deck.sp > $$log 2>&1 || { echo "$$log: ngspice failed"; exit 1; }; \
	  if grep -E '^ *Error|failed' $$log; then echo "$$log: run failed"; exit 1; fi; \
	done
	cd build/blocks && grep -E '^vq |^[a-z0-9_.]+ *= ' $(QCTL_CORNERS:%=qctl_range_%.log) \
	  $(QCTL_CORNERS:%=qctl_headroom_%.log) qctl_held_tt.log

# datasheet plots with the extracted core; the PNGs in doc/ are made by this target
SHEET := build/sheetplots

plots: $(DEPS) netlists layout model
	signoff sim signoff/resonator.toml ac60 --corner tt,slow_cold,fast_hot --samples 0 -j 2 --out $(SHEET)/ac60
	signoff sim signoff/resonator.toml ring30 supply --corner tt --samples 0 -j 2 --out $(SHEET)/tt
	signoff sim benches/offline.toml temperature --corner tt --samples 0 -j 2 --out $(SHEET)/temperature
	PYTHONPATH=. $(PYTHON) tools/plot_response.py response doc/response_60mhz.png \
	  $(SHEET)/ac60/spec/ac60/tt $(SHEET)/ac60/spec/ac60/slow_cold $(SHEET)/ac60/spec/ac60/fast_hot \
	  --note "RC-extracted core, RF model: make plots (ac60)"
	PYTHONPATH=. $(PYTHON) tools/plot_response.py ringing doc/ringing_30mhz.png $(SHEET)/tt/spec/ring30/tt \
	  --note "RC-extracted core, RF model, tt: make plots (ring30)"
	PYTHONPATH=. $(PYTHON) tools/plot_response.py drift doc/drift.png \
	  --supply $(SHEET)/tt/spec/supply/tt/supply_points.csv \
	  --temperature $(SHEET)/temperature/spec/temperature/tt/temperature_points.csv \
	  --note "RC core, RF model, tt: make plots (supply, temperature)"
	signoff sim signoff/resonator.toml model --corner tt --samples 0 -j 2 --out $(SHEET)/model
	PYTHONPATH=. $(PYTHON) tools/plot_response.py model doc/model_response.png $(SHEET)/model/spec/model/tt \
	  --note "model and RC-extracted core, tt: make plots (model)"

# drawn tank_core: Magic in batch writes build/layout, KLayout renders the committed PNG
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout layout-png varactor-rf merge-check

layout:
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tank_core.tcl < /dev/null
	test -s build/layout/tank_core.mag
	test -s build/layout/tank_core.gds

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/tank_core.gds doc/tank_core_layout.png

# The extracted varactor fingers alone at tt and slow_cold, with and without the kit's rfmode=1, at
# the V_tune where the core resonates at 3.6 GHz with the tank inductor and its wiring loss removed.
varactor-rf: $(DEPS) netlists layout model
	rm -rf build/varactor_rf
	signoff sim benches/offline.toml varactor_rf --corner tt,slow_cold --samples 0 -j 2 --out build/varactor_rf

# tank_loss with the varactor rows merged against every finger on its own, at every corner
merge-check: $(DEPS) netlists layout
	rm -rf build/merge_check
	TANK_LOSS_FULL=1 signoff sim signoff/core.toml tank_loss --corner tt,slow_cold,fast_hot -j 3 --out build/merge_check
	grep -H -E '^(loss_ms|loss_full_ms|merge_error_pct) = ' build/merge_check/spec/tank_loss/*/command.log

clean:
	rm -rf build

# crossing corners and mismatch, outside CI
CROSSING_CORNERS := ss_bcs_cold ff_wcs_hot_low ff_wcs_hot_high ss_wcs_hot_low sf fs
MISMATCH_SAMPLES := 30

.PHONY: crossings mismatch

# Two corners run at a time with -j 2 each, so at most four ngspice processes run. A failed
# signoff run must not stop the recipe, because the table has to show it. The table step
# then fails the target when any run failed or any figure missed its limit.
crossings: $(DEPS) netlists layout model
	rm -rf build/crossings/corners
	mkdir -p build/crossings/corners
	printf '%s\n' $(CROSSING_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'signoff sim benches/offline.toml tune ac60 startup --corner CORNER --samples 0 -j 2 --out build/crossings/corners/CORNER > build/crossings/corners/CORNER.out 2>&1 || true'
	PYTHONPATH=. $(PYTHON) tools/crossings_table.py build/crossings/corners $(CROSSING_CORNERS) --output doc/crossings.rst

# ac60 at tt with fixed-seed samples, judged by the table step as above
mismatch: $(DEPS) netlists layout model
	rm -rf build/crossings/mismatch build/crossings/mismatch.out
	mkdir -p build/crossings
	signoff sim benches/offline.toml ac60 --corner tt --samples $(MISMATCH_SAMPLES) -j 2 --out build/crossings/mismatch > build/crossings/mismatch.out 2>&1 || true
	PYTHONPATH=. $(PYTHON) tools/mismatch_table.py build/crossings/mismatch build/crossings/mismatch.out --samples $(MISMATCH_SAMPLES) --output doc/mismatch.rst

# Q over temperature at 1.2 V, outside CI: the 27 C setting held, then retuned for 3.6 GHz, at tt
# and at slow and fast process; then the core's loss at -40, 27 and 85 C at tt
TEMPERATURE_CORNERS := tt ss_nominal ff_nominal

.PHONY: temperature

temperature: $(DEPS) netlists layout model
	rm -rf build/temperature
	signoff sim benches/offline.toml temperature --corner $(subst $(space),$(comma),$(TEMPERATURE_CORNERS)) --samples 0 -j 3 --out build/temperature
	for corner in $(TEMPERATURE_CORNERS); do \
	  echo "== $$corner"; grep -E ' C |_v = ' build/temperature/spec/temperature/$$corner/command.log || exit 1; \
	done
	signoff sim signoff/core.toml tank_loss --corner tt --at temp=-40,27,85 -j 3 --out build/temperature/core

# Two-tone IM3 and IIP3 of the 60 MHz setting at tt, outside CI, on the transistors and on the
# model, side by side. The figures are printed even when a bench fails, and the status is passed on.
.PHONY: twotone

twotone: $(DEPS) netlists layout model
	signoff sim benches/offline.toml twotone --corner tt --samples 0 -j 2 --out build/twotone/sim; \
	status=$$?; \
	grep -E '^[a-z0-9_]+ = ' build/twotone/sim/spec/twotone/tt/command.log || status=1; \
	signoff sim signoff/resonator.toml model --corner tt --samples 0 -j 2 --out build/twotone/model || status=1; \
	PYTHONPATH=. $(PYTHON) tools/iip3_compare.py build/twotone/sim/spec/twotone/tt/command.log \
	  build/twotone/model/spec/model/tt/command.log || status=1; \
	exit $$status

# Two-port parameters of the 60 MHz setting at tt as a Touchstone file, outside CI. The mixer load
# is left out of the network, and the bench fails when the file's gain into it misses ac60's.
.PHONY: touchstone

touchstone: $(DEPS) netlists layout model
	signoff sim benches/offline.toml touchstone --corner tt --samples 0 -j 2 --out $(SHEET)/touchstone
	grep -E '^gain at |^[a-z0-9_]+ = ' $(SHEET)/touchstone/spec/touchstone/tt/command.log
	cp $(SHEET)/touchstone/spec/touchstone/tt/stage_60mhz_tt.s2p build/stage_60mhz_tt.s2p

# Calibration curves at the CI corners, outside CI: f0 against V_tune with vq held, bandwidth
# against vq with f0 held, and the onset of oscillation. Two corners run at a time with -j 2 each,
# and a failed run must not stop the recipe, because the page has to show it. The page step then
# fails the target when any run failed.
CALIBRATION_CORNERS := tt slow_cold fast_hot

.PHONY: calibration

calibration: $(DEPS) netlists layout model
	rm -rf build/calibration
	mkdir -p build/calibration
	printf '%s\n' $(CALIBRATION_CORNERS) | xargs -P 2 -I CORNER sh -c \
	  'signoff sim benches/offline.toml tuning qsweep --corner CORNER --samples 0 -j 2 --out build/calibration/CORNER > build/calibration/CORNER.out 2>&1 || true'
	PYTHONPATH=. $(PYTHON) tools/plot_calibration.py build/calibration $(CALIBRATION_CORNERS) \
	  --tuning doc/tuning_f0.png --bandwidth doc/bandwidth_vq.png --output doc/calibration.rst
