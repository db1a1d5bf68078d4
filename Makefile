SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/calquad.toml
SOURCE  ?= schematic

.PHONY: all rtl venv test sim plots check signoff balun blocks pending clean step-check

all: rtl venv

rtl: build/rtl/calquad_dec build/rtl/calquad_dec_cosim.so

# The decoder compiled by Icarus (its logic bench and reset test).
build/rtl/calquad_dec: rtl/calquad_dec.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The decoder for ngspice's d_cosim, through Verilator (ngspice vlnggen, which
# takes .v names). Icarus's libvvp can't start twice in one ngspice process,
# and the tx deck runs a second transient (doc/failures.rst).
build/rtl/calquad_dec_cosim.so: rtl/calquad_dec.sv rtl/calquad_dec_cosim.sv
	rm -rf build/rtl/vl && mkdir -p build/rtl/vl
	cp rtl/calquad_dec_cosim.sv build/rtl/vl/calquad_dec_cosim.v
	cp rtl/calquad_dec.sv build/rtl/vl/calquad_dec.v
	cd build/rtl/vl && ngspice vlnggen -- -sv --top-module calquad_dec_cosim calquad_dec_cosim.v calquad_dec.v > vlnggen.log 2>&1
	test -f build/rtl/vl/calquad_dec_cosim.so
	cp build/rtl/vl/calquad_dec_cosim.so $@.new && mv $@.new $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PY) -m pytest -q tests

# One bench at one corner while working.
sim: rtl venv
	$(SIGNOFF) sim $(CONFIG) tx --corner tt
	$(MAKE) plots

plots: venv
	$(PY) -m calquad.plots build/signoff/calquad.sim.tx/spec/tx/tt doc/plots "make sim, tt, $(SOURCE)"

# Model headers for the block benches' hand runs (bench/corner_header.py).
build/corners/%.spice: bench/corner_header.py
	mkdir -p build/corners
	case $* in \
	  tt) $(PYTHON) $< tt nom 25 1.8 > $@ ;; \
	  ss_cold) $(PYTHON) $< ss high -20 1.62 > $@ ;; \
	  ss_hot) $(PYTHON) $< ss high 85 1.62 > $@ ;; \
	  ff_hot) $(PYTHON) $< ff low 85 1.98 > $@ ;; \
	  tt_mm) $(PYTHON) $< tt nom 25 1.8 --mm > $@ ;; \
	  *) echo "no corner $*" >&2; exit 1 ;; \
	esac

# Each block's own bench at typical (schematic), in build/blocks/.
blocks: build/corners/tt.spice
	mkdir -p build/blocks
	for b in bias_tb lobuf_tb rail_tb; do \
	  (cd build/blocks && ngspice -b ../../bench/blocks/$$b.sp > $$b.log 2>&1) || exit 1; \
	  grep -E '^[a-z_0-9]+ *= ' build/blocks/$$b.log; \
	done

# The fixture alone: zin and insertion loss of the balun at 2.44 GHz.
balun:
	ngspice -b bench/balun_ac.sp | grep ' = '

# The coarse step and short timelines against the fine ones, at typical: tx and
# rewake rerun at a 10 ps step (tx with its longer reference run), match
# against 50 ns code steps at 10 ps.
STEPRUN := build/signoff/calquad.sim.tx+rewake+match+match50/spec
step-check: rtl venv
	mkdir -p build/step-check
	$(SIGNOFF) sim $(CONFIG) tx rewake match match50 --corner tt --samples 0 | tee build/step-check.log
	$(PY) -m calquad.stepcheck match $(STEPRUN)/match/tt/post.log $(STEPRUN)/match50/tt/post.log | tee -a build/step-check.log
	$(PY) -m calquad.stepcheck rerun tx $(STEPRUN)/tx/tt build/step-check/tx | tee -a build/step-check.log
	$(PY) -m calquad.stepcheck rerun rewake $(STEPRUN)/rewake/tt build/step-check/rewake | tee -a build/step-check.log

signoff: rtl venv
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

check: rtl test signoff pending

clean:
	rm -rf build
