# OpenROAD-flow-scripts design config for nutiq_ctrl on asap7, read by flow/run.sh
export PLATFORM    = asap7
export DESIGN_NAME = nutiq_ctrl

# nutiq_dsm_cosim is the modulator's d_cosim wrapper and stays out of the layout
export VERILOG_FILES = $(addprefix $(DESIGN_DIR)/../rtl/, \
	nutiq_ctrl.sv nutiq_sync.sv nutiq_regs.sv nutiq_seq.sv nutiq_band_search.sv \
	nutiq_lock.sv nutiq_dsm.sv nutiq_lms.sv nutiq_trim.sv nutiq_dtc_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/nutiq_ctrl.sdc

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# per-corner slack and the list of crossings, after extraction
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_report.tcl
