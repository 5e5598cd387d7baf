* ltg_dcell schematic with XMPS at one finger, one fewer than drawn
* ==============================================================================
* ltg_dcell.spice : differential current-starved delay cell, weak latch
* ==============================================================================

.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS

* Every device is stated as drawn: w and l of one finger, m parallel fingers.

* starving devices
XMPS ptop VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2   m=1
XMNS nbot VBN VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2   m=1

* enable switches
XMPE vtop ENB ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=2
XMNE vbot EN  nbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 m=1

* main inverters, on the virtual rails behind the enable switches
XMP1 OUTN INP vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=3
XMN1 OUTN INP vbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 m=3
XMP2 OUTP INN vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=3
XMN2 OUTP INN vbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.8 m=3

* weak cross-coupled latch, on the starving side of the enable switches, so
* that in power-down the open switches part it from the main inverters and
* a stage whose inputs oppose its held outputs draws no current
XMP3 OUTN OUTP ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   m=1
XMN3 OUTN OUTP nbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   m=1
XMP4 OUTP OUTN ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   m=1
XMN4 OUTP OUTN nbot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   m=1

* power-down state OUTP high, OUTN low: on while EN is low and ENB high
XMPC OUTP EN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.8 m=1
XMNC OUTN ENB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8 m=1

* off loads that match the power-down devices, so that OUTP and OUTN each
* carry one NMOS and one PMOS drain of the same size
XMPD OUTN VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.8 m=1
XMND OUTP VSS  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8 m=1

.ends ltg_dcell
