* pin check cases, each a subckt of its own name

* IN on gates, OUT on drains, EN on a gate only
.subckt pc_buf IN OUT EN VDDA VSS
XMP  OUT IN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XMN  OUT IN   foot VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XME  foot EN  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends pc_buf

* OUT on a source only, as in a follower
.subckt pc_follower IN OUT VDDA VSS
XMF  VDDA IN  OUT  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5
XMB  OUT  VSS VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
.ends pc_follower

* SPARE is a port that no device touches
.subckt pc_loose IN OUT SPARE VDDA VSS
XMP  OUT IN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XMN  OUT IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends pc_loose

* BODY is only on the bulk of XMN
.subckt pc_bulk IN OUT BODY VDDA VSS
XMP  OUT IN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XMN  OUT IN   VSS  BODY sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends pc_bulk

* IN listed twice on the .subckt line, the second time in lower case
.subckt pc_twice IN OUT in VDDA VSS
XMP  OUT IN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XMN  OUT IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends pc_twice

* a four-node kit device that is no MOS device, which the rule does not cover
.subckt pc_varactor IN OUT VDDA VSS
XMP  OUT IN   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5
XMN  OUT IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XC   OUT VSS  VSS  VSS  sky130_fd_pr__cap_var_hvt    w=1    l=1
.ends pc_varactor
