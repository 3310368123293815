export DESIGN_NAME = seq
export PLATFORM = ihp-sg13g2

# run.py copies these beside this file in the work folder
export VERILOG_FILES = $(dir $(DESIGN_CONFIG))seq.sv
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
export PDN_TCL = $(dir $(DESIGN_CONFIG))pdn.tcl
export SYNTH_HDL_FRONTEND = slang

# corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.70

# An output buffer on CLK_G would stop the tree at the clock gate, so only inputs are buffered.
export BUFFER_PORTS_ARGS = -inputs

# The kit's cells allow a fanout of 8, on the clock tree too. A dummy load would leave a driver
# without a net, which the timing step takes for a missing parasitic.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -dont_use_dummy_load

# Fill without decaps, whose leakage the power-down budget does not allow.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
