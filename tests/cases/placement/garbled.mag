magic
tech sky130A
magscale 1 2
<< nwell >>
rect 10 x 20 40
<< end >>
