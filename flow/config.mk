export DESIGN_NAME = baotrip_testctl
export PLATFORM    = sky130hd

# SOURCES
export BAOTRIP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(BAOTRIP_ROOT)/rtl/baotrip_testctl.sv
export SDC_FILE      = $(BAOTRIP_ROOT)/flow/baotrip_testctl.sdc
export SYNTH_HDL_FRONTEND = slang

# ABC takes its delay target in ps, and the stock reading of the SDC would hand it 100.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# CORNERS
# The kit has no Liberty at 125 C or at 1.62 V. At 1.60 V the registers and gates are slower
# cold than at 100 C (temperature inversion), so slow is ss at -40 C, as in slow_cold.
export BAOTRIP_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BAOTRIP_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(BAOTRIP_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.45

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7
