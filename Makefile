# Calquad: build, test and sign-off entry points.
#   make sim     tx at typical (one bench, one corner), with its plots
#   make check   what CI runs: RTL, pytest, the sign-off run, the pending list
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/calquad.toml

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
	cp build/rtl/vl/calquad_dec_cosim.so $@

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
	$(PY) -m calquad.plots build/signoff/calquad.sim.tx/spec/tx/tt doc/plots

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
	cd bench && ngspice -b balun_ac.sp | grep ' = '

# The match bench's 10 ns code step against 50 ns steps, at typical: the
# seventeen phasors of each run, and their largest difference.
step-check: rtl venv
	$(SIGNOFF) sim $(CONFIG) match match50 --corner tt --samples 0 | tee build/step-check.log
	$(PY) -m calquad.stepcheck build/signoff/calquad.sim.match+match50/spec/match/tt/post.log build/signoff/calquad.sim.match+match50/spec/match50/tt/post.log

signoff: rtl venv
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

check: rtl test signoff pending

clean:
	rm -rf build
