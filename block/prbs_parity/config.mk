# prbs_parity flow configuration

XORKIT_BLOCK := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
XORKIT_ROOT := $(abspath $(XORKIT_BLOCK)/../..)
XORKIT_ROW_CELLS := xk_fill_1 xk_inv_4 xk_xorxnor2_kim22_1 xk_xor2_1 xk_xorxnor2_kk14_1 xk_xorxnor2_kn17_1 xk_xorxnor2_kim19_1 xk_xor2tg_1 xk_buf_4

export DESIGN_NAME = prbs_parity
export DESIGN_NICKNAME = prbs_parity
export PLATFORM = ihp-sg13g2
export WORK_HOME = $(XORKIT_ROOT)/build/block

export VERILOG_FILES = $(XORKIT_BLOCK)/prbs_parity.v
export SDC_FILE = $(XORKIT_BLOCK)/constraint.sdc

# xorkit views
# The site LEF comes first, because every cell LEF names its site.
export ADDITIONAL_SITES = XorkitDoubleSite
export ADDITIONAL_LEFS = $(XORKIT_ROOT)/lef/xorkit_site.lef $(XORKIT_ROOT)/lef/xorkit.lef
export ADDITIONAL_GDS = $(XORKIT_ROW_CELLS:%=$(XORKIT_ROOT)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(XORKIT_ROOT)/build/lib/xorkit_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(XORKIT_ROOT)/build/lib/xorkit_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(XORKIT_ROOT)/build/lib/xorkit_fast_1p32V_m40C.lib

# keep the structural netlist
# Yosys reads the Liberty cells as boxes, so every instance stays as written.
export SYNTH_INSBUF = 0
export PRE_FLOORPLAN_TCL = $(XORKIT_BLOCK)/keep_xorkit.tcl

# floorplan
# The core is 210 sites by 28 kit rows on the site grid, at least 20 um inside the die for the ring.
export DIE_AREA = 0 0 141.12 151.2
export CORE_AREA = 20.16 22.68 120.96 128.52
export PLACE_DENSITY = 0.45

# keep xorkit cells away from the VDD stack vias
# The band counts from each stripe's edge. The stack's Metal2 pad ends 0.18 um inside
# that edge, so 1.23 um leaves a wide margin over the 0.21 um Metal2 space.
export POST_PDN_TCL = $(XORKIT_BLOCK)/strap_blockages.tcl
export XORKIT_STRIPE_BAND = 1.23

# Decap cells break M1.b in the kit's deck, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES := $(shell nproc)
export OR_SEED = 7
