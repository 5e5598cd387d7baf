* variants of the fc_small schematic, each a subckt of its own name

* XP1 as two parallel devices, the second with drain and source swapped
.subckt fc_parallel A Y VDDA VSS
XP1a Y    A mid  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2
XP1b mid  A Y    VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2
XP2  mid  A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XN1  Y    A VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends fc_parallel

* parallel devices that add up to three fingers, one more than drawn
.subckt fc_parallel_over A Y VDDA VSS
XP1a Y    A mid  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2
XP1b mid  A Y    VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   m=2
XP2  mid  A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XN1  Y    A VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends fc_parallel_over

* a shorted dummy stated in the schematic too
.subckt fc_dummy A Y VDDA VSS
XP1 Y   A   mid  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   m=2
XP2 mid A   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XN1 Y   A   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XD  VSS VSS VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   m=3
.ends fc_dummy

* XN1 with the wrong case on its nets, which SPICE reads as the same
.subckt fc_case A Y VDDA VSS
XP1 Y   A mid  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   m=2
XP2 mid A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XN1 y   a vss  Vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends fc_case

* sizes of XP1 on a continuation line
.subckt fc_continued A Y VDDA VSS
XP1 Y   A mid  VDDA sky130_fd_pr__pfet_g5v0d10v5
+ w=1 l=2 m=2
XP2 mid A VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XN1 Y   A VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends fc_continued

* refused: nf, a half finger, a zero finger, no l, an M line, a parameter
* on an instance
.subckt fc_nf A Y VDDA VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=2
.ends fc_nf
.subckt fc_half A Y VDDA VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1.5
.ends fc_half
.subckt fc_zero A Y VDDA VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=0
.ends fc_zero
.subckt fc_no_l A Y VDDA VSS
XN1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42
.ends fc_no_l
.subckt fc_mline A Y VDDA VSS
M1 Y A VSS VSS nmos w=0.42 l=0.5
.ends fc_mline
.subckt fc_instance_param A Y VDDA VSS
X1 A Y VDDA VSS fc_small m=2
.ends fc_instance_param
