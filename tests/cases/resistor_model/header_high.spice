* high resistor corner
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.include params_high.spice
