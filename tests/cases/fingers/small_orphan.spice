* fc_small schematic with a continuation line under a comment
.subckt fc_small A Y VDDA VSS
XP1 Y   A mid  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   m=2
XP2 mid A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XN1 Y   A VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5
* sizes
+ w=0.42 l=0.5
.ends fc_small
