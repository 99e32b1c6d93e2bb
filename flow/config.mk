# kerbp phase encoder on the stock flow
ENCODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENCODER_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kerbp_encoder
export DESIGN_NICKNAME = kerbp_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(ENCODER_FLOW)/../rtl/kerbp_encoder.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ENCODER_FLOW)/kerbp_encoder.sdc

# repair against the slow and the fast corner, ss at 1.60 V and -40 C for
# setup, ff at 1.95 V and -40 C for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(ENCODER_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ENCODER_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The power straps are 27 um apart, so the core must be wider than the
# 17 cells alone need.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# conb_1 beside some cells breaks npc.2: pad it at every legalisation
export PRE_DETAIL_PLACE_TCL = $(ENCODER_FLOW)/kerbp_encoder_padding.tcl
export PRE_CTS_TCL = $(ENCODER_FLOW)/kerbp_encoder_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(ENCODER_FLOW)/kerbp_encoder_padding.tcl
