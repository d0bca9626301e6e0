# ORFS design config of the static baseline: the ACS step as plain RTL, kit cells only (domino/blocks/flow.py).
export DESIGN_NAME     = acs4_static
export DESIGN_NICKNAME = acs4_static
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(RETUNE_ROOT)/flow/acs4_static/acs4_static.v
export SDC_FILE        = $(RETUNE_ROOT)/flow/acs4_static/constraint.sdc
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export DONT_BUFFER_PORTS = 1
export USE_FILL         = 1
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
# A fixed seed, the same as flow/acs4/config.mk (see there: ORFS passes it to detailed_route -or_seed only).
export OR_SEED          = 42
