* fc_ports: an instance of fc_small with one node short
.subckt fc_ports A Y VDDA VSS
X1 A Y VDDA fc_small
.ends fc_ports
