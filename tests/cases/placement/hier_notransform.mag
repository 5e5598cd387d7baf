magic
tech sky130A
magscale 1 2
timestamp 0
use hier_stage  A
timestamp 0
box 0 0 500 320
<< properties >>
string FIXED_BBOX 0 0 500 320
<< end >>
