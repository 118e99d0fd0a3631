* sheet resistance as an expression the helper does not evaluate
.param MC_PR_SWITCH=0
.param corner_factor=1
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0*corner_factor*1.1}
