CONFIG := signoff/rajcyclicradix.toml
PYTHON ?= python3
# the Python that has the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all rtl convert test logic flow signoff crossed layout extract picture datasheet clean

all: rtl

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

# one conversion run at the typical corner, codes and figures printed
CONVERT_RUN := build/signoff/rajcyclicradix.sim.convert_video/spec/convert_video/tt_temp_27.0_vcmin_0.9_vdd_1.8

convert: rtl build/python.stamp
	signoff sim $(CONFIG) convert_video --corner tt --at vcmin=0.9 --at temp=27 --at vdd=1.8
	cat $(CONVERT_RUN)/post.log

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

# sequencer through the OpenROAD flow on sky130hd, under build/flow
flow:
	$(PYTHON) flow/run.py

signoff: rtl
	signoff run $(CONFIG)

# shortest bench of each block at the crossed corners of benches/crossed.toml, outside CI
crossed: rtl
	mkdir -p build
	( signoff sim benches/crossed.toml ota_loop --at video=1,0 && \
	  signoff sim benches/crossed.toml clkgen --at video=1,0 && \
	  signoff sim benches/crossed.toml comp_offset && \
	  signoff sim benches/crossed.toml switches ) > build/crossed.log 2>&1; \
	status=$$?; cat build/crossed.log; exit $$status

# GDS of the MDAC core leaves and the assembled core, under build/gds
layout:
	$(LAYOUT_PYTHON) layout/mdac_core.py

# Magic's extraction of the drawn OTA and of the assembled core, with their parallel fingers
# folded into one device each
extract: layout
	signoff extract signoff/mdac_core.toml ota mdac_core
	$(PYTHON) layout/fold_fingers.py build/extracted/ota.spice build/folded/ota.spice
	$(PYTHON) layout/fold_fingers.py build/extracted/mdac_core.spice build/folded/mdac_core.spice

picture: layout
	$(LAYOUT_PYTHON) layout/picture.py

# datasheet tables and plots from the last whole sign-off run, named by RUN
RUN ?= the last signoff run in build/signoff/rajcyclicradix
datasheet: build/python.stamp
	$(PYTHON) doc/datasheet.py build/signoff/rajcyclicradix "$(RUN)"

clean:
	rm -rf build spec
