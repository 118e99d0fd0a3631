* no resistor parameters
.param MC_PR_SWITCH=0
.param corner_factor=1
