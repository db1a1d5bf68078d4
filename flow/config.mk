export DESIGN_NAME = calquad_dec
export DESIGN_NICKNAME = calquad_dec
export PLATFORM = sky130hd

export VERILOG_FILES = $(realpath $(DESIGN_DIR)/../rtl/calquad_dec.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair against both corners that the timing report judges
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# buffer_ports otherwise picks the delay cell clkdlybuf4s15_1, which at the slow
# corner takes 0.45 ns into an output load against 0.23 ns for a buf_2
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# a 30 um core is too narrow for the met5 strap pair at its 13.6 um offset
# (PDN-0185), a 40 um core holds one VDD and one VSS strap on met4 and met5
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

export NUM_CORES ?= 2
