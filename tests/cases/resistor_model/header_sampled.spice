* resistor sheet drawn per sample
.param MC_PR_SWITCH=1
.param corner_factor=1
.param process_mc_factor=1
.include params_nominal.spice
