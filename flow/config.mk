ODILA_ROOT := $(realpath $(dir $(realpath $(lastword $(MAKEFILE_LIST))))..)
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = odila_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(ODILA_ROOT)/rtl/odila_ctrl.sv $(ODILA_ROOT)/rtl/odila_clock_gate.sv
export SDC_FILE      = $(ODILA_ROOT)/flow/odila_ctrl.sdc

export CORE_UTILIZATION = 40

# Repair at both sign-off corners. Synthesis still maps against the typical Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow reads the SDC's period as picoseconds, so ABC would aim at 1 ns.
export ABC_CLOCK_PERIOD_IN_PS = 1000000
