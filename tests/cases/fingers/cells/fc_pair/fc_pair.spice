* fc_pair: two fc_small in a chain through the internal net n1
.subckt fc_pair A Y VDDA VSS
X1 A  n1 VDDA VSS fc_small
X2 n1 Y  VDDA VSS fc_small
.ends fc_pair
