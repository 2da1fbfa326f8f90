# Banlo: 2.4 GHz digitally controlled LC oscillator macro on SKY130.
# Two targets do all the set-up on a fresh machine:
#   make main   the whole DCO at typical: frequency and swing at codes 0, 64, 127
#   make test   the measurement tests, then `signoff run` on every configuration
# Longer runs, recorded in doc/runs/: review, codestep, crossings.
SHELL := /bin/bash
# a recipe that pipes a run into tee fails when the run does
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: main test deps unit signoff bank review codestep settle crossings model curve monotonic selftest flow plots startup_envelope wake clean
comma := ,

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is needed (ngspice 45)"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is needed: the project's sign-off tool"; exit 1; }
	@$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet numpy

# The main job: the whole circuit as transistors at the typical corner.
main: deps layout
	signoff sim signoff/banlo.toml dco --corner tt

unit: deps
	$(PYTHON) -m unittest discover -s tests -v

# signoff's last line is its verdict; only SIGNOFF PASS is signed off.
# Each configuration's output is also kept in build/ci/NAME.log (the record
# that .ci/run prints and doc/runs/ci/ keeps).
signoff: deps layout
	@echo "open items (signoff/pending):"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "  none"; fi
	@mkdir -p build/ci
	@rc=0; for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run $$c 2>&1 | tee build/ci/$$n.log || rc=1; done; exit $$rc

test: unit
	$(MAKE) --no-print-directory signoff

# The bank netlist is generated: 127 unit instances, each its own.
bank:
	$(PYTHON) tools/gen_bank.py

# The drawn blocks: layout/banlo_bank.py and layout/banlo_core.py write
# build/gds/banlo_bank.gds and build/gds/banlo_core.gds (never committed);
# `make png` redraws doc/img/banlo_bank.png and doc/img/banlo_core.png from
# them with layout/render.py. All need the Python with the klayout module
# ($PYTHON_EXE).
.PHONY: layout png
layout:
	$${PYTHON_EXE:-python3} layout/banlo_bank.py
	$${PYTHON_EXE:-python3} layout/banlo_core.py

png: layout
	$${PYTHON_EXE:-python3} layout/render.py build/gds/banlo_bank.gds doc/img/banlo_bank.png
	$${PYTHON_EXE:-python3} layout/render.py build/gds/banlo_core.gds doc/img/banlo_core.png

# The design review's runs and the blocks' own benches, which no row uses,
# at every corner; outputs land in doc/runs/review/.
REVIEW_BENCHES := corecap bankcap bankstep cml_block cmlcap restcap testpath restorer_loop testshift
review: deps
	@mkdir -p doc/runs/review
	@for b in $(REVIEW_BENCHES); do \
	  signoff sim signoff/banlo.toml $$b -j 4 --out build/signoff/review_$$b | tee doc/runs/review/$$b.txt; done
	signoff sim signoff/banlo.toml seedcut --corner ss_hot --out build/signoff/review_seedcut \
	  | tee doc/runs/review/seedcut.txt

# Code-step settling (R7) at ff_cold and ss_hot: long transients (hours).
codestep: deps
	@mkdir -p doc/runs/codestep
	signoff sim signoff/banlo.toml codestep codestep_carry --corner ff_cold,ss_hot -j 4 \
	  --out build/signoff/codestep | tee doc/runs/codestep/codestep.txt

# The frequency benches' windows against a 110 ns run at codes 0, 64 and 127
# (D8, D14), at tt and ss_hot: about 22 minutes a corner.
settle: deps layout
	@mkdir -p doc/runs/durations
	signoff sim signoff/banlo.toml settle --corner tt,ss_hot -j 2 --out build/signoff/settle \
	  | tee doc/runs/durations/settle_make.txt

# Crossings, once outside CI: each block's shortest bench at ff 1.62 V 125 C
# (fast and hot at low supply) and with the passives crossed against the
# transistors (ss with res and cap low, ff with res and cap high); the bracket
# there at both ends of supply and temperature. Recorded in doc/runs/crossings/.
CROSS_CORNERS := ff_hot_low,ss_hot_caplow,ff_cold_caphigh
CROSS_BENCHES := corecap bankmm bankstep cml_block restorer_loop testpath sleep
crossings: deps layout
	@mkdir -p doc/runs/crossings
	@for b in $(CROSS_BENCHES); do \
	  signoff sim benches/crossings.toml $$b --corner $(CROSS_CORNERS) -j 3 --out build/signoff/cross_$$b \
	    | tee doc/runs/crossings/$$b.txt; done
	signoff sim benches/crossings.toml bracket --corner $(CROSS_CORNERS) -j 4 \
	  --out build/signoff/cross_bracket | tee doc/runs/crossings/bracket.txt

# The model at every corner, recorded: each corner's printed figures, its
# f(code) and its phase-noise estimate against offset (doc/runs/model/).
# BANLO_MODEL_PN_ALL=1: the phase-noise estimate and its +-2% reference runs at
# every corner (in CI they run at ss_hot alone, where the row reads them).
model: deps layout
	@mkdir -p doc/runs/model
	BANLO_MODEL_PN_ALL=1 signoff sim signoff/banlo.toml model --corner $(subst $(eval) ,$(comma),$(CORNERS)) -j 4 \
	  --out build/signoff/model | tee doc/runs/model/model.txt
	@for c in $(CORNERS); do \
	  cp build/signoff/model/spec/model/$$c/command.log doc/runs/model/model_$$c.txt; \
	  cp build/signoff/model/spec/model/$$c/curve.txt doc/runs/model/curve_$$c.txt; \
	  cp build/signoff/model/spec/model/$$c/pn_curve.txt doc/runs/model/pn_curve_$$c.txt; done

# The self-test bench's DCO curve: the model's f(code) at tt from the run
# that `make model` recorded (a generated file; its first lines say so).
curve:
	@test -r doc/runs/model/curve_tt.txt || { echo "curve: run make model first"; exit 1; }
	{ echo "# GENERATED FILE: written by make curve from doc/runs/model/curve_tt.txt,"; \
	  echo "# the model's f(code) at tt (make model); lines: code f_hz"; \
	  cat doc/runs/model/curve_tt.txt; } > tests/cases/selftest_curve_tt.txt

# The monotonic and step_ratio rows' bench with its 40 fixed-seed samples
# at tt, as signoff run takes them, recorded.
monotonic: deps layout
	@mkdir -p doc/runs/monotonic
	signoff sim signoff/banlo.toml monotonic --corner tt --samples 40 -j 4 \
	  --out build/signoff/monotonic | tee doc/runs/monotonic/monotonic_tt_40.txt

# The self-test logic through the stock OpenROAD flow, outside signoff
# (build/flow/).
flow:
	bash flow/run_flow.sh

# The datasheet's plots, doc/img/dsh_*.png (tools/plots.py): the model's curves
# from the runs that `make model` recorded (doc/runs/model/) and the start-up
# envelope at ss_hot (doc/runs/startup/), made from one long start-up run
# (about 30 minutes) when its file is missing, or again with `make plots STARTUP=1`.
STARTUP_ENV := doc/runs/startup/envelope_ss_hot.txt
plots: deps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir --quiet matplotlib
	@if [ -n "$(STARTUP)" ] || [ ! -r $(STARTUP_ENV) ]; then $(MAKE) --no-print-directory startup_envelope; fi
	$(PYTHON) tools/plots.py

# One long start-up run at ss_hot (to 400 ns after EN, where the swing has
# settled), reduced to the tank swing per period (the waveforms stay in
# build/, never committed); then the startup bench's window read against it.
startup_envelope: deps layout
	@mkdir -p doc/runs/startup
	signoff sim signoff/banlo.toml startup_long --corner ss_hot --out build/signoff/startup_long \
	  | tee build/signoff/startup_long.txt
	$(PYTHON) tools/startup_envelope.py --out build/signoff/startup_long --bench startup_long --corner ss_hot
	$(PYTHON) tools/startup_envelope.py --read doc/runs/startup/envelope_ss_hot.txt --window 87 95

# The first microsecond after EN at code 127, TEST high, at ss_hot, ss_cold
# and ff_cold (about 40 minutes of CPU each); doc/runs/wake/ keeps each
# corner's printed figures and table.
wake: deps layout
	@mkdir -p doc/runs/wake
	signoff sim signoff/banlo.toml wake --corner ss_hot,ss_cold,ff_cold -j 3 --out build/signoff/wake \
	  | tee build/signoff/wake.txt

# The self-test logic's benches in Icarus, outside signoff.
selftest:
	@mkdir -p build/selftest
	SIGNOFF_DIR=$(CURDIR)/build/selftest bash benches/selftest.sh

clean:
	rm -rf build
