SEQ_BUILD ?= build/seq
CONFIG ?= signoff/thermo.toml

.PHONY: all deps seq whole test transfer clean

all: seq

seq: analog/seq.spice

analog/seq.spice: rtl/seq.sv rtl/synth.tcl rtl/netlist.py
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_BUILD=$(SEQ_BUILD) yosys -q -l $(SEQ_BUILD)/synth.log -c rtl/synth.tcl
	python3 rtl/netlist.py $(SEQ_BUILD)/seq.json $@

deps:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy

whole: deps seq
	signoff sim $(CONFIG) whole --corner typ

test: deps seq
	python3 -m pytest -q tests
	signoff run $(CONFIG)

transfer: deps seq
	mkdir -p build
	signoff sim $(CONFIG) tempco --corner typ | python3 benches/transfer.py > build/transfer.json
	mv build/transfer.json benches/transfer.json

clean:
	rm -rf build
