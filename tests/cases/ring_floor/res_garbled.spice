* parameters_res_high.spice of a test kit with a garbled res_xhigh_po value
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0*corner_factor+300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
