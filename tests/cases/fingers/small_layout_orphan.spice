* fc_small layout netlist with a continuation line under a comment
.subckt fc_small A Y VDDA VSS
X0 Y A mid VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28
* note
+ as=0.14 ps=1.28 w=1 l=2
X1 mid A Y VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X2 VDDA A mid VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X3 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.5
X4 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0 ps=0 w=1 l=2
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=0.5
Cw0 A Y 1.5e-16
Cw1 VSS Y 2.1e-16
Cw2 VDDA mid 8.4e-17
.ends fc_small
