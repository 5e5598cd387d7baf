magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 40 200 400 300
use hier_loop  A
timestamp 0
transform 1 0 0 0 1 0
box 0 0 500 320
<< properties >>
string FIXED_BBOX 0 0 500 320
<< end >>
