export DESIGN_NAME = decoder
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))../rtl/decoder.sv)
export SDC_FILE      = $(abspath $(dir $(DESIGN_CONFIG))constraint.sdc)
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# The platform carries older copies of the kit's Liberty, so synthesis and both corners read the kit's own.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# TIMING CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# The core is far larger than the cells need, because the platform's TopMetal straps sit 75.6 um apart.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.3

# RUN
export NUM_CORES = 2
export OR_SEED = 1
