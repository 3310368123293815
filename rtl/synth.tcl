yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/seq
if {[info exists ::env(SEQ_BUILD)]} {
    set build $::env(SEQ_BUILD)
}
file mkdir $build

# read
# The measure keeps its own module, because the SPICE netlist puts it on the unswitched supply.
read_liberty -lib $lib
read_slang rtl/seq.sv --top seq --keep-hierarchy
yosys rename {seq_measure$seq.measure} seq_measure
yosys chtype -map {seq_measure$seq.measure} seq_measure seq

# map
synth -top seq -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge

# constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# checks and outputs
check -assert -noinit
tee -o $build/stat.txt stat -liberty $lib
write_json $build/seq.json
write_verilog -noattr -noexpr $build/seq.v
