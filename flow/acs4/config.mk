# ORFS design config of the ACS slice (run by domino/blocks/flow.py: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this>).
# RETUNE_ROOT (the repository), RETUNE_LIB (its lib/ views) and RETUNE_CELLS (the run's own folder holding our
# merged GDS and the CDL, written by flow.library_files) come from the driver's environment. The netlist routed is
# the committed one (flow.py refuses to run when it is not what `make acs` writes; the flow never rewrites it).
export DESIGN_NAME     = acs4_domino
export DESIGN_NICKNAME = acs4_domino
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(RETUNE_ROOT)/flow/acs4/acs4_domino.v
export SDC_FILE        = $(RETUNE_ROOT)/flow/acs4/constraint.sdc

# our cells: abstract (LEF), layout (GDS of every cell, drawn by the build), timing (Liberty per corner)
export ADDITIONAL_LEFS      = $(RETUNE_LIB)/retune_domino.lef
export ADDITIONAL_GDS       = $(RETUNE_CELLS)/retune_domino.gds
export ADDITIONAL_TYP_LIBS  = $(RETUNE_LIB)/retune_domino_typ.lib
export ADDITIONAL_SLOW_LIBS = $(RETUNE_LIB)/retune_domino_slow.lib
export ADDITIONAL_FAST_LIBS = $(RETUNE_LIB)/retune_domino_typ.lib
# the routed netlist's CDL is written against the kit's and our cells' CDL
export CDL_FILE             = $(RETUNE_CELLS)/kit_and_retune_domino.cdl

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export DONT_BUFFER_PORTS = 1
export USE_FILL         = 1
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
export POST_SYNTH_TCL   = $(RETUNE_ROOT)/flow/acs4/keep_instances.tcl
# A fixed seed, the same in flow/acs4_static/config.mk. ORFS reads OR_SEED in one place only,
# $FLOW_HOME/scripts/detail_route.tcl (`append_env_var additional_args OR_SEED -or_seed 1`): it becomes
# `detailed_route -or_seed`, the detailed router's seed for the order in which it reroutes nets; left unset,
# detailed_route takes -1 (its Tcl default, `info body detailed_route`). No other ORFS script or platform file
# reads a seed (grep), so placement is not seeded by it. Stated here so the routing does not hang on a default.
export OR_SEED          = 42
