* dcell_fingers.spice : finger counts stated, absent and garbled
.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS
XMPS ptop VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 m=2
XMNS nbot VBN VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
.ends ltg_dcell

.subckt half_finger A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=1.5
.ends half_finger

.subckt no_finger A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=0
.ends no_finger

.subckt with_nf A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=2
.ends with_nf

.subckt with_mult A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 mult=2
.ends with_mult

.subckt negative_width A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=-1 l=2
.ends negative_width
