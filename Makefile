SEQ_BUILD ?= build/seq
CONFIG ?= signoff/thermo.toml

.PHONY: all seq whole test signoff transfer clean

all: seq

seq: analog/seq.spice

analog/seq.spice: rtl/seq.sv rtl/synth.tcl rtl/netlist.py
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_BUILD=$(SEQ_BUILD) yosys -q -l $(SEQ_BUILD)/synth.log -c rtl/synth.tcl
	python3 rtl/netlist.py $(SEQ_BUILD)/seq.json $@

whole: seq
	signoff sim $(CONFIG) whole --corner typ

test: seq
	python3 -m pytest -q tests
	signoff run $(CONFIG)

transfer: seq
	signoff sim $(CONFIG) tempco --corner typ | python3 benches/transfer.py > benches/transfer.json

clean:
	rm -rf build
