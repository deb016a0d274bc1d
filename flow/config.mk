flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
project_dir := $(patsubst %/,%,$(dir $(flow_dir)))
liberty_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = biera_ctrl
export DESIGN_NICKNAME = biera_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(project_dir)/rtl/biera_ctrl.sv $(project_dir)/rtl/biera_clock_gate.sv
export SDC_FILE           = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty corners, timed together from placement on; the kit's sets at 1.60 and
# 1.95 V sit next to the 1.62 and 1.98 V supplies of the slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(liberty_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.55
export HOLD_SLACK_MARGIN = 0.1

# every output comes straight from a register, so routability- and timing-driven placement
# gained nothing here and cost about two minutes
export GPL_ROUTABILITY_DRIVEN = 0
export GPL_TIMING_DRIVEN      = 0

# a clock tree of the smallest clock buffers, with no dummy loads and no delay buffers to match the
# gated branches' latency. the platform's tree of clkbuf_16 cells took half of the sequencer's power,
# and at 20 MHz the skew between branches costs only hold buffers
export CTS_ARGS = -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_2 -dont_use_dummy_load -no_insertion_delay

export OR_SEED = 4711
