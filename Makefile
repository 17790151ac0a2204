PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/narcaz.toml
# klayout's Python module lives in the EDA tree's interpreter
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all deps rtl gmid layout layout-plot layout-signoff track logic crossings montecarlo drift flow datasheet test check clean

all: rtl gmid

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

rtl: build/rtl/narcaz_cosim.vvp

build/rtl/narcaz_cosim.vvp: rtl/narcaz_cosim.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

gmid:
	$(PYTHON) scripts/gmid.py build

layout: deps
	$(PYTHON) layout/null_core.py --out build/gds/null_core.gds

layout-plot: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/null_core.gds doc/null_core_layout.png

layout-signoff: layout
	$(SIGNOFF) run signoff/null_core.toml

track: deps rtl
	$(SIGNOFF) sim $(CONFIG) track --corner tt
	$(PYTHON) scripts/plot.py track build/signoff/narcaz.sim.track/spec/track/tt doc/track_tt.png

# the Icarus reset test and the cocotb bench of the sequencer, built afresh in the run's folder,
# with the model's parameters from block runs at tt on the drawn null_core
logic: deps layout
	$(SIGNOFF) sim $(CONFIG) logic

# each block's shortest bench once at the other crossings of the ranges, recorded in
# doc/notes/crossings.md; a missed row is printed and the sweep goes on
crossings: deps rtl layout
	mkdir -p build/crossings
	for bench in loop1 loop2 bias noise offset wake track headroom; do \
		$(SIGNOFF) sim sweeps/crossings.toml $$bench 2>&1 | tee build/crossings/$$bench.log; \
		cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.csv; \
	done
	for bench in loop2 headroom; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner ff_rhigh --at vdd=1.62 2>&1 | tee build/crossings/$$bench.ff_rhigh_1v62.log; \
	done

# mismatch runs too long for CI, recorded in doc/notes/montecarlo.md
montecarlo: deps rtl layout
	mkdir -p build/montecarlo
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 200 --at vdd=1.62
	cp build/signoff/narcaz.sim.offset/spec/values.csv build/montecarlo/tt.csv
	for corner in ss ff; do \
		$(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 50 --at vdd=1.62 && \
		cp build/signoff/narcaz.sim.offset/spec/values.csv build/montecarlo/$$corner.csv || exit 1; \
	done
	$(PYTHON) scripts/montecarlo.py build/montecarlo/tt.csv build/montecarlo/ss.csv build/montecarlo/ff.csv \
		--plot doc/offset_histogram.png | tee build/montecarlo/summary.md

# offset drift of the model and the transistors over temperature at tt, on the model bench's
# nominal run and mismatch samples, recorded in doc/notes/drift.md
drift: deps rtl layout
	mkdir -p build/drift
	for temp in -40 27 125; do \
		$(SIGNOFF) sim $(CONFIG) model --corner tt --at temp=$$temp || exit 1; \
		rm -rf build/drift/$$temp && cp -r build/signoff/narcaz.sim.model/spec/model build/drift/$$temp; \
	done
	$(PYTHON) scripts/drift.py -- -40:build/drift/-40 27:build/drift/27 125:build/drift/125 | tee build/drift/summary.md

# the sequencer through the stock OpenROAD flow, into FLOW_WORK
FLOW_WORK ?= build/flow

flow:
	flow/run.sh $(FLOW_WORK)
	$(PYTHON) scripts/flow_report.py $(FLOW_WORK)

# plots and the electrical table of doc/datasheet.md from the folders of a finished whole sign-off
# run (RUN) and from build/gds; this target starts no sign-off run of its own
RUN ?= build/signoff/narcaz

datasheet:
	mkdir -p build/datasheet
	iverilog -g2012 -o build/datasheet/wake_sequence.vvp benches/wake_sequence_tb.sv rtl/sequencer.sv
	vvp -n build/datasheet/wake_sequence.vvp +pd_fall_ns=2000 +stop_ns=75000 +table=build/datasheet/wake_sequence.txt
	$(PYTHON) scripts/plot.py timing build/datasheet/wake_sequence.txt doc/wake_sequence.png
	$(PYTHON) scripts/plot.py wake $(RUN)/spec/wake/ss_sample_1 doc/wake_ss.png
	for corner in tt ff; do \
		$(PYTHON) scripts/plot.py loop $(RUN)/spec/loop1/$$corner $(RUN)/spec/loop2/$$corner doc/loop_$$corner.png || exit 1; \
	done
	$(PYTHON) scripts/plot.py track $(RUN)/spec/track/tt doc/track_tt.png
	$(PYTHON) scripts/plot.py noise $(RUN)/spec/values.csv doc/noise.png
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/gds/null_core.gds doc/null_core_layout.png
	$(PYTHON) scripts/datasheet.py $(RUN) doc/datasheet.md

test: deps rtl
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the whole circuit last so that its verdict is the last line
OTHER_CONFIGS := $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml))

check: test gmid layout
	for config in $(OTHER_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(PYTHON) scripts/datasheet.py $(RUN) --record
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
