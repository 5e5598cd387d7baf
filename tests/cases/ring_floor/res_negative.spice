* parameters_res_low.spice of a test kit whose step leaves no resistance
.param sw_sky130_fd_pr__res_xhigh_po_rs = {200.0+corner_factor*-300.0}
