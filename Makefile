PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/narcaz.toml

.PHONY: all rtl gmid track test signoff clean

all: rtl gmid

rtl: build/rtl/narcaz_cosim.vvp

build/rtl/narcaz_cosim.vvp: rtl/narcaz_cosim.sv rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

gmid:
	$(PYTHON) scripts/gmid.py build

track: rtl
	$(SIGNOFF) sim $(CONFIG) track --corner tt
	$(PYTHON) scripts/plot.py track build/signoff/narcaz.sim.track/spec/track/tt doc/track_tt.png

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
