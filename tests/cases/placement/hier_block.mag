magic
tech sky130A
magscale 1 2
timestamp 0
use hier_row  R
timestamp 0
transform 0 -1 320 1 0 0
box 0 0 1000 320
<< properties >>
string FIXED_BBOX 0 0 320 1000
<< end >>
