* dcell_short_line.spice : device line cut before the model name
.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS
XMNS nbot VBN VSS
.ends ltg_dcell
