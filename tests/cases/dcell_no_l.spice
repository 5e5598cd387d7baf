* dcell_no_l.spice : ltg_dcell copy with one device missing its length
.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS
XMPS ptop VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XMNS nbot VBN VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1
.ends ltg_dcell
