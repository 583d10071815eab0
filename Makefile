CONFIG := signoff/rajcyclicradix.toml
PYTHON ?= python3

.PHONY: all rtl convert test logic signoff clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# one conversion run at the typical corner, codes and figures printed
convert: rtl
	signoff sim $(CONFIG) convert_video --corner tt

# Python packages of the measurement scripts
build/python.stamp: requirements.txt
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# measurement tests and the logic bench
test: rtl build/python.stamp
	$(PYTHON) -m pytest -q tests
	bash benches/logic/run.sh

logic:
	bash benches/logic/run.sh

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build spec
