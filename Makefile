SEQ_BUILD ?= build/seq
CONFIG ?= signoff/thermo.toml
PYTHON_EXE ?= python3
LAYOUT_GDS = build/layout/bgr_core.gds build/layout/chop_ota.gds
CORE_NETLIST = build/layout/bgr_core.spice

.PHONY: all deps seq cosim layout pictures whole test transfer trim_seeds crossings flow model_records noise plots results supply_records clean

STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

all: seq cosim layout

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

layout: $(LAYOUT_GDS) $(CORE_NETLIST)

# the drawn core and its pictures in doc/
$(LAYOUT_GDS) &: layout/core.py
	$(PYTHON_EXE) layout/core.py build/layout

# The extracted core is simulated with self-heating off, as in its schematic, because the kit's thermal
# network stops ngspice at -40 C; each device dissipates under 25 uW.
$(CORE_NETLIST): build/layout/bgr_core.gds signoff/bgr_core.toml
	signoff extract signoff/bgr_core.toml bgr_core
	sed -E 's/^(X[^ ]+( [^ ]+){4} npn13g2( .*)?)$$/\1 selft=0/I' build/extracted/bgr_core.spice > $@
	grep -c 'selft=0' $@

pictures: $(LAYOUT_GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout doc

deps:
	python3 -m pip install --quiet --disable-pip-version-check pytest numpy

whole: deps seq cosim layout
	signoff sim $(CONFIG) whole --corner typ

# every configuration in signoff/, the drawn blocks first
CONFIGS = $(filter-out %.limits.toml $(CONFIG),$(wildcard signoff/*.toml)) $(CONFIG)

test: deps seq cosim layout
	python3 -m pytest -q tests
	set -e; for config in $(CONFIGS); do signoff run $$config; done

# the crossings that the corners miss, outside CI (doc/crossings.md)
crossings: deps seq layout
	./crossings/run.sh

# the one-point trim over 30 seeds at typical and 10 at slow and fast, outside CI for its length, into
# doc/trim_seeds.md; signoff sim exits 1 when a seed misses a row, so its status is not used
trim_seeds: deps seq cosim layout
	signoff sim $(CONFIG) trim27 --corner typ --samples 30 --out build/signoff/trim_seeds/typ; true
	signoff sim $(CONFIG) trim27 --corner slow --samples 10 --out build/signoff/trim_seeds/slow; true
	signoff sim $(CONFIG) trim27 --corner fast --samples 10 --out build/signoff/trim_seeds/fast; true
	python3 doc/trim_record.py doc/trim_seeds.md \
	  typ build/signoff/trim_seeds/typ/spec/trim27 slow build/signoff/trim_seeds/slow/spec/trim27 \
	  fast build/signoff/trim_seeds/fast/spec/trim27

# the model over temperature and every code at each corner, into doc/model_records.md
# signoff sim exits 1 at slow and fast because model_agreement, a typical row, has no figure there, so its
# status is not used; model_records.py then needs every corner's parameter package and all its records.
model_records: deps seq cosim layout
	for corner in typ slow fast; do \
	  signoff sim $(CONFIG) model --corner $$corner -j 1 --out build/records/model_runs/$$corner; done; true
	python3 benches/model_records.py build/records/model_runs build/records/model doc/model_records.md
	printf 'commit = %s\n' "$$(git describe --always --dirty --abbrev=7 --exclude='*')" > build/records/model/run.txt

# VDD tones at typical and DC line regulation at each corner, outside CI for their length, into
# doc/supply_records.md; signoff sim exits 1 when supply_ripple misses its row, so its status is not used and
# the generator fails on any run without its figures
SUPPLY_RECORDS = build/records/supply
supply_records: deps seq layout
	signoff sim $(CONFIG) supply_ripple supply_tones --corner typ -j 2 --out $(SUPPLY_RECORDS)/tones; true
	signoff sim $(CONFIG) line_regulation --corner typ,slow,fast -j 2 --out $(SUPPLY_RECORDS)/line; true
	python3 doc/supply_records.py doc/supply_records.md $(SUPPLY_RECORDS)/tones/spec $(SUPPLY_RECORDS)/line/spec

# the unchopped loop's VTEMP noise at typical, the datasheet's estimate
noise: deps
	signoff sim $(CONFIG) noise --corner typ

# the datasheet's curves from a full run's folders, the model records and the flow; each curve names its run
# from build/ci_run.txt, which .ci/run writes, or from the model records' run.txt
SPEC ?= build/signoff/thermo/spec
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/plots.py $(SPEC) build/records/model build/flow doc build/ci_run.txt

# the results tables of README.md and DATASHEET.md from the reports of the .ci/run in build/ (doc/results.py)
results:
	python3 doc/results.py build

# seq through the kit's stock OpenROAD flow, into build/flow
flow:
	$(PYTHON_EXE) flow/run.py

transfer: deps seq
	mkdir -p build
	signoff sim $(CONFIG) tempco --corner typ | python3 benches/transfer.py > build/transfer.json
	mv build/transfer.json benches/transfer.json

clean:
	rm -rf build
