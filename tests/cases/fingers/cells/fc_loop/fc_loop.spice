* fc_loop: a subckt that holds an instance of itself
.subckt fc_loop A Y VDDA VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 A Y VDDA VSS fc_loop
.ends fc_loop
