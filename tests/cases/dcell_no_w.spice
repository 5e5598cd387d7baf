* dcell_no_w.spice : one device line without w=
.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS
XMNS nbot VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 l=2
.ends ltg_dcell
