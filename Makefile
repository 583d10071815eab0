CONFIG := signoff/rajcyclicradix.toml
PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl convert test logic signoff layout picture clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# one conversion run at the typical corner, codes and figures printed
convert: rtl
	signoff sim $(CONFIG) convert_video --corner tt

# measurement tests and the logic bench
test: rtl
	$(PYTHON) -m pytest -q tests
	bash benches/logic/run.sh

logic:
	bash benches/logic/run.sh

signoff: rtl
	signoff run $(CONFIG)

# GDS of the MDAC core leaves and the assembled core, under build/gds
layout:
	$(LAYOUT_PYTHON) layout/mdac_core.py

picture: layout
	$(LAYOUT_PYTHON) layout/picture.py

clean:
	rm -rf build spec
