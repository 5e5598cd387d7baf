magic
tech sky130A
magscale 1 2
<< nwell >>
rect -38 261 130 582
<< end >>
