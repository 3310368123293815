SEQ_BUILD ?= build/seq
CONFIG ?= signoff/thermo.toml

.PHONY: all deps seq cosim whole test transfer clean

STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

all: seq cosim

seq: analog/seq.spice

cosim: $(SEQ_BUILD)/seq_cosim.vvp

$(SEQ_BUILD)/seq.json $(SEQ_BUILD)/seq.v &: rtl/seq.sv rtl/synth.tcl
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_BUILD=$(SEQ_BUILD) yosys -q -l $(SEQ_BUILD)/synth.log -c rtl/synth.tcl

analog/seq.spice: $(SEQ_BUILD)/seq.json rtl/netlist.py
	python3 rtl/netlist.py $< $@

# the gate-level sequencer that the wake benches run through d_cosim
$(SEQ_BUILD)/seq_cosim.vvp: benches/seq_cosim.sv $(SEQ_BUILD)/seq.v
	iverilog -g2012 -gno-specify -o $@ -s seq_cosim $^ $(STDCELL)/sg13g2_stdcell.v $(STDCELL)/sg13g2_udp.v

deps:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy

whole: deps seq cosim
	signoff sim $(CONFIG) whole --corner typ

test: deps seq cosim
	python3 -m pytest -q tests
	signoff run $(CONFIG)

transfer: deps seq
	mkdir -p build
	signoff sim $(CONFIG) tempco --corner typ | python3 benches/transfer.py > build/transfer.json
	mv build/transfer.json benches/transfer.json

clean:
	rm -rf build
