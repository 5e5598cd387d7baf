* fc_deep: fc_pair one level further down, ports in another order
.subckt fc_deep VSS VDDA IN OUT
XT IN OUT VDDA VSS fc_pair
.ends fc_deep
