# gc_ctrl on sky130hd

export DESIGN_NAME     = gc_ctrl
export DESIGN_NICKNAME = gc_ctrl
export PLATFORM        = sky130hd

export GC_CTRL_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(GC_CTRL_ROOT)/rtl/gc_ctrl.sv
export SDC_FILE           = $(GC_CTRL_ROOT)/flow/gc_ctrl.sdc

# Time and repair both corners, because the stock flow repairs only the
# corner it is given.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# small die
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5
