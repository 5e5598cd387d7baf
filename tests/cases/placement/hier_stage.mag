magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect 40 200 400 300
<< metal1 >>
rect 0 0 500 68
<< properties >>
string FIXED_BBOX 0 0 500 320
<< end >>
