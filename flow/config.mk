export DESIGN_NAME     = lovpod_ctrl
export DESIGN_NICKNAME = lovpod_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(LOVPOD_ROOT)/rtl/, \
    lovpod_ctrl.sv lovpod_regs.sv sequencer.sv zq_loop.sv rx_train.sv rx_compare.sv rx_fifo.sv \
    prbs.sv mta_enc.sv mta_dec.sv tx_gear.sv)
export VERILOG_INCLUDE_DIRS = $(LOVPOD_ROOT)/rtl
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = $(LOVPOD_ROOT)/flow/lovpod_ctrl.sdc

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60

# The core is half empty, so global placement skips its routability passes.
export GPL_ROUTABILITY_DRIVEN = 0

# REPAIR
export HOLD_SLACK_MARGIN    = 0.05
export SETUP_SLACK_MARGIN   = 0.05
export TNS_END_PERCENT      = 5
export SKIP_LAST_GASP       = 1
export PRE_CTS_TCL          = $(LOVPOD_ROOT)/flow/setup_repair_limit.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LOVPOD_ROOT)/flow/global_route.tcl

# No IR drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# PER-CORNER REPORT
export POST_FINAL_REPORT_TCL = $(LOVPOD_ROOT)/flow/corner_report.tcl
