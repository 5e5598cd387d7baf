* ==============================================================================
* ltg_dcell.spice : differential current-starved delay cell, weak latch
* ==============================================================================

.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS

* starving devices
XMPS ptop VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XMNS nbot VBN VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* enable switches
XMPE vtop ENB ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMNE vbot EN  nbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* main inverters
XMP1 OUTN INP vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
XMN1 OUTN INP vbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
XMP2 OUTP INN vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
XMN2 OUTP INN vbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5

* weak cross-coupled latch
XMP3 OUTN OUTP vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
XMN3 OUTN OUTP vbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
XMP4 OUTP OUTN vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
XMN4 OUTP OUTN vbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2

.ends ltg_dcell
