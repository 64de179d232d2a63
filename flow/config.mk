# clugain_dec through the stock ORFS flow for ihp-sg13g2, run by flow/run.sh

export DESIGN_NAME = clugain_dec
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(CLUGAIN_ROOT)/rtl/clugain_dec.sv
export SDC_FILE      = $(CLUGAIN_ROOT)/flow/clugain_dec.sdc

# timing corners
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# synthesis maps at the slow corner
export LIB_FILES = $(SLOW_LIB_FILES)

# repair aims 0.1 ns past zero, so that the 5% derate of the sign-off timing starts from margin
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more with 20 um to the die edge.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cell grid, so we give our own pitches.
export MAKE_TRACKS   = $(CLUGAIN_ROOT)/flow/make_tracks.tcl

# a fixed placement seed, so that the routed netlist is the same on every run; two threads
export OR_SEED   = 7
export NUM_CORES = 2
