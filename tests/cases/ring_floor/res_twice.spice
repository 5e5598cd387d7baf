* parameters_res_high.spice of a test kit with res_xhigh_po given twice
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0}
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*-300.0}
