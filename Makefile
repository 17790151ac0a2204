PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/narcaz.toml

.PHONY: all deps rtl gmid track test check clean

all: rtl gmid

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

rtl: build/rtl/narcaz_cosim.vvp

build/rtl/narcaz_cosim.vvp: rtl/narcaz_cosim.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

gmid:
	$(PYTHON) scripts/gmid.py build

track: deps rtl
	$(SIGNOFF) sim $(CONFIG) track --corner tt
	$(PYTHON) scripts/plot.py track build/signoff/narcaz.sim.track/spec/track/tt doc/track_tt.png

test: deps rtl
	$(PYTHON) -m pytest -q tests

check: test gmid
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
