magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 450 250 550 310
<< metal1 >>
rect 0 252 1000 320
use hier_stage  B
timestamp 0
transform -1 0 1000 0 1 0
box 0 0 500 320
use hier_stage  A
timestamp 0
transform 1 0 0 0 1 0
box 0 0 500 320
<< properties >>
string FIXED_BBOX 0 0 1000 320
<< end >>
