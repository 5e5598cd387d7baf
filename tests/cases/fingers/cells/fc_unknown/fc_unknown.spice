* fc_unknown: an instance of a subckt that no cell folder holds
.subckt fc_unknown A Y VDDA VSS
X1 A Y VDDA VSS nokit_cell
.ends fc_unknown
