* sequencer as its gate-level netlist in Icarus
* The kit cells at transistor level stop ngspice at the reset release, so the wake benches run the
* synthesised netlist through d_cosim. The output bridges drive at the parameter dvdd whatever the supplies
* do, so each output leaves through a kit cell on the switched rail VDDL.
.subckt seq CLK PD VDD_OK CLK_G SU_EN READY DVDD VDDL VSS
AIN [CLK PD VDD_OK] [clock_bit power_down_bit vdd_ok_bit] threshold
ASEQ [clock_bit power_down_bit vdd_ok_bit] [gated_clock_bit startup_bit ready_bit] sequencer
AOUT [gated_clock_bit startup_bit ready_bit] [gated_clock_drive startup_drive ready_drive] driver
.model threshold adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/seq_cosim.vvp"] delay=10p
.model driver dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p

* output stages on the switched rail
XCLK_G CLK_G gated_clock_drive VDDL VSS sg13g2_buf_1 $ drive 1, as the clock gate, NOR and flop that end these outputs in the netlist
XSU_EN SU_EN startup_drive VDDL VSS sg13g2_buf_1
XREADY READY ready_drive VDDL VSS sg13g2_buf_1
.ends seq
