SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG  := signoff/calquad.toml
SOURCE  ?= extracted core
# half the cores, at least two: runs on every core each take about a third longer
JOBS    ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n / 2 : 2 )))

.PHONY: all rtl venv test sim plots check signoff layout balun blocks pending clean model logic flow step-check step-sims step-match step-tx step-rewake step-tx-timeline step-rewake-timeline extra_corners headroom rc-check lo-range schematic-tx datasheet trim-record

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
sim: rtl venv layout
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

# The model bench at typical (extracted core), and the decoder's logic bench.
model: rtl venv layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt

logic:
	mkdir -p build/logic
	SIGNOFF_DIR=build/logic bash bench/logic/run.sh

# The decoder through the stock OpenROAD flow, its figures and its layout picture.
flow: venv
	bash flow/run.sh build/flow
	$(PY) flow/plot.py build/flow doc/plots/decoder_layout.png

# The fixture alone: zin and insertion loss of the balun at 2.44 GHz.
balun:
	ngspice -b bench/balun_ac.sp | grep ' = '

# The coarse step and short timelines against the fine ones, at typical on the
# schematic: tx and rewake rerun at a 10 ps step and reltol 1e-3 (tx with its
# longer reference run), match against 50 ns code steps at 10 ps, and tx's
# 260 ns wake window and rewake's 100 ns sleep against the 300 ns window and
# 200 ns sleep of tx_wake300 and rewake_sleep200. Run it as make -j3 step-check.
STEPRUN := build/step-check/sims/spec
STEPREF_tx := tx_wake300
STEPREF_rewake := rewake_sleep200
step-sims: rtl venv layout
	mkdir -p build/step-check
	$(SIGNOFF) sim $(CONFIG) tx rewake match match50 tx_wake300 rewake_sleep200 --corner tt --samples 0 --schematic \
	  --out build/step-check/sims > build/step-check/sims.log

step-match: step-sims
	$(PY) -m calquad.stepcheck match $(STEPRUN)/match/tt/post.log $(STEPRUN)/match50/tt/post.log > build/step-check/match.log

step-tx step-rewake: step-%: step-sims
	$(PY) -m calquad.stepcheck rerun $* $(STEPRUN)/$*/tt build/step-check/$* > build/step-check/$*.log

step-tx-timeline step-rewake-timeline: step-%-timeline: step-sims
	$(PY) -m calquad.stepcheck timeline $* $(STEPRUN)/$*/tt/post.log $(STEPRUN)/$(STEPREF_$*)/tt/post.log \
	  > build/step-check/$*-timeline.log

step-check: step-match step-tx step-rewake step-tx-timeline step-rewake-timeline
	cat build/step-check/sims.log build/step-check/match.log build/step-check/tx.log build/step-check/rewake.log \
	  build/step-check/tx-timeline.log build/step-check/rewake-timeline.log

# A whole-circuit bench at the crossed corners that the sign-off leaves out,
# recorded in doc/extra_corners.rst (make extra_corners BENCH=tx).
BENCH ?= tx
extra_corners: rtl venv layout
	$(PY) bench/extra_corners.py $(BENCH)

# The tail stack's margin over Vdsat with the real LO buffers, on the schematic
# because device probes need it: the four sign-off corners, then the eight
# crossings recorded in doc/headroom_corners.rst.
headroom: rtl venv
	$(SIGNOFF) sim $(CONFIG) headroom --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 2 --out build/headroom
	$(PY) bench/extra_corners.py headroom --record doc/headroom_corners.rst

# The core extracted with wire resistance, outside the sign-off, at typical:
# the LO delay to each quad gate on Magic's own RC network of the core, the
# current sources' drop to VSS, and each rail of the core bench against the
# capacitance-only run. The RC run's exit status is ignored because compare
# judges the same figures and still prints them when they miss. Magic's batch
# mode does not return an error status, so a failed extraction is caught by
# the gates reader, which fails on a missing or garbled netlist.
RCCHECK := build/rc-check
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
rc-check: venv layout build/corners/tt.spice
	rm -rf $(RCCHECK) && mkdir -p $(RCCHECK)/magic
	cd $(RCCHECK)/magic && CORE_GDS=../../gds/core.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../../bench/rc/extract.tcl > magic.log 2>&1
	cd $(RCCHECK) && ngspice -b ../../bench/rc/gate_cap.sp > gate_cap.log 2>&1
	$(PY) -m calquad.rccheck gates $(RCCHECK)/magic/core_rc.spice $(RCCHECK)/gate_cap.log | tee $(RCCHECK)/gates.log
	-$(SIGNOFF) sim bench/rc/core_rc.toml core drop --corner tt --out $(RCCHECK)/rc | tee $(RCCHECK)/rc.log
	$(SIGNOFF) sim signoff/core.toml core --corner tt --out $(RCCHECK)/c | tee $(RCCHECK)/c.log
	$(PY) -m calquad.rccheck compare $(RCCHECK)/rc $(RCCHECK)/c | tee $(RCCHECK)/compare.log

# The LO drive swept on the core bench at three corners (extracted core), its
# table and plot. signoff sim exits 1 when a point gives no figures, so the
# sweep's own reader judges it: only a point whose run finished may lack them.
LO_AMPS := 0.2,0.25,0.3,0.35,0.4,0.5,0.6,0.7,0.8
lo-range: venv layout
	rm -rf build/lo-range
	$(SIGNOFF) sim signoff/core.toml core --corner tt,ss_cold,ss_hot,ff_hot --at lo_amp=$(LO_AMPS) -j 2 \
	  --out build/lo-range > build/lo-range.log || echo "lo-range: some points gave no figures (build/lo-range.log)"
	$(PY) -m calquad.lorange build/lo-range doc/lo_range.rst doc/plots/lo_range.png

# The trim search at the four corners, and the sign-off of its rows at the 16
# mismatch samples with the held points (signoff/trim.toml), recorded in
# doc/trim_record.rst (extracted core). The samples' run exits 1 when a row
# misses, and the record still shows its figures.
trim-record: venv layout
	rm -rf build/trim-record && mkdir -p build/trim-record
	$(SIGNOFF) sim signoff/core.toml trim --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) --out build/trim-record/corners
	-$(SIGNOFF) run -j $(JOBS) signoff/trim.toml --out build/trim-record/samples | tee build/trim-record/samples.log
	$(PY) -m calquad.trimrecord doc/trim_record.rst "``make trim-record``" build/trim-record/corners build/trim-record/samples

# tx at the four corners with every block as schematic transistors, for the
# datasheet's output power by corner.
schematic-tx: rtl venv
	$(SIGNOFF) sim $(CONFIG) tx --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 2 --out build/schematic-tx

# The datasheet's table and curves from a finished sign-off (SIGNOFF_RUN holds
# calquad/ and core/); the output power plot needs make schematic-tx first.
SIGNOFF_RUN ?= build/signoff
RUN_NAME ?= make check
datasheet: venv
	$(PY) -m calquad.datasheet $(SIGNOFF_RUN) "$(RUN_NAME)" doc/datasheet_values.rst doc/datasheet_timing.rst
	$(PY) -m calquad.dsplots $(SIGNOFF_RUN) doc/plots "$(RUN_NAME)" build/schematic-tx/spec/values.csv

# The core drawn from the schematic's sizes (the GDS is never committed).
layout: build/gds/core.gds

build/gds/core.gds: layout/core.py | venv
	mkdir -p build/gds
	$(PY) layout/core.py $@.new.gds && mv $@.new.gds $@

# Every configuration, then each ngspice run's elapsed time.
signoff: rtl venv layout
	$(SIGNOFF) run -j $(JOBS) signoff/core.toml
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)
	$(PY) -m calquad.cputime build/signoff/core build/signoff/calquad

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

check: rtl test signoff pending

clean:
	rm -rf build
