magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 200 700 400 728
rect 600 700 800 728
rect 1000 700 1200 728
rect 1400 700 1600 728
<< via1 >>
rect 286 696 314 732
rect 686 696 714 732
rect 1046 696 1074 732
rect 1126 696 1154 732
rect 1486 696 1514 732
<< labels >>
rlabel metal1 200 700 400 728 0 INP
port 1 nsew signal input
rlabel metal1 600 700 800 728 0 INN
port 2 nsew signal input
rlabel metal1 1000 700 1200 728 0 OUTP
port 3 nsew signal output
rlabel metal1 1400 700 1600 728 0 OUTN
port 4 nsew signal output
<< end >>
