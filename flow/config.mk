# kensel_bist through ORFS on sky130hd
HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(patsubst %/,%,$(dir $(HERE)))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kensel_bist
export PLATFORM = sky130hd

export VERILOG_FILES ?= $(ROOT)/rtl/kensel_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HERE)/constraint.sdc
# SDC_FILE is unset after synthesis
export CONSTRAINT_FILE = $(HERE)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
# ports count from the built tree: repair after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(WORK_HOME)/post_cts.tcl

