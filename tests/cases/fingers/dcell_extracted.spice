* made by: signoff extract signoff/lovtherm.toml ltg_dcell (a copy of build/extracted/ltg_dcell.spice)
* ltg_dcell, extracted by Magic
.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS
X0 OUTP INN vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X1 OUTN INP vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X2 VDDA VBP ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X3 OUTN INP vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.5
X4 vbot INN OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X5 ptop VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X6 nbot VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=2
X7 OUTP INN vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.5
X8 OUTN INP vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.5
X9 OUTP OUTN nbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X10 OUTP INN vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.5
X11 OUTP INN vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X12 vtop ENB ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X13 OUTP EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.8
X14 ptop OUTN OUTP VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X15 OUTN OUTP ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X16 VDDA VDDA OUTN VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.8
X17 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=1.2976 ps=12.89 w=1 l=2
X18 OUTN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.8
X19 vbot EN nbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X20 vtop INP OUTN VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X21 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=1.3126 ps=12.92 w=1 l=2
X22 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0 ps=0 w=1 l=2
X23 ptop ENB vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X24 nbot OUTP OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X25 vtop INN OUTP VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X26 vbot INP OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X27 VSS VSS OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.8
X28 OUTN INP vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X29 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0 ps=0 w=1 l=2
Cw0 EN ENB 2.84e-18
Cw1 EN INN 5.852e-17
Cw2 EN INP 8.84e-17
Cw3 EN OUTN 2.1972e-16
Cw4 EN OUTP 3.3652e-16
Cw5 EN VBN 2.84555e-15
Cw6 EN VBP 2.739e-17
Cw7 EN VDDA 3.1002e-16
Cw8 EN VSS 2.85059e-15
Cw9 EN nbot 1.3333e-16
Cw10 EN ptop 1.1568e-16
Cw11 EN vbot 2.819e-17
Cw12 EN vtop 2.5e-18
Cw13 ENB INN 3.4161e-16
Cw14 ENB INP 1.1884e-16
Cw15 ENB OUTN 1.2221e-16
Cw16 ENB OUTP 2.7223e-16
Cw17 ENB VBN 4.12e-17
Cw18 ENB VBP 2.8842e-15
Cw19 ENB VDDA 2.58628e-15
Cw20 ENB VSS 7.2841e-16
Cw21 ENB nbot 1.2383e-16
Cw22 ENB ptop 2.4383e-16
Cw23 ENB vbot 3e-18
Cw24 ENB vtop 1.1797e-16
Cw25 INN INP 1.6168e-16
Cw26 INN OUTN 1.6437e-16
Cw27 INN OUTP 7.3325e-16
Cw28 INN VBN 1.4248e-16
Cw29 INN VBP 1.1026e-16
Cw30 INN VDDA 5.8877e-16
Cw31 INN VSS 7.5391e-16
Cw32 INN nbot 3.4311e-16
Cw33 INN ptop 2.9678e-16
Cw34 INN vbot 1.6712e-16
Cw35 INN vtop 1.3747e-16
Cw36 INP OUTN 6.1736e-16
Cw37 INP OUTP 2.4832e-16
Cw38 INP VBN 1.4477e-16
Cw39 INP VBP 1.1164e-16
Cw40 INP VDDA 5.7247e-16
Cw41 INP VSS 7.5794e-16
Cw42 INP nbot 2.997e-16
Cw43 INP ptop 2.9966e-16
Cw44 INP vbot 2.4569e-16
Cw45 INP vtop 1.6354e-16
Cw46 OUTN OUTP 2.13098e-15
Cw47 OUTN VBN 7.74e-17
Cw48 OUTN VBP 7.841e-17
Cw49 OUTN VDDA 1.44531e-15
Cw50 OUTN VSS 1.06978e-15
Cw51 OUTN nbot 1.5664e-16
Cw52 OUTN ptop 3.7869e-16
Cw53 OUTN vbot 3.438e-16
Cw54 OUTN vtop 6.521e-16
Cw55 OUTP VBN 1.0504e-16
Cw56 OUTP VBP 5.224e-17
Cw57 OUTP VDDA 1.12606e-15
Cw58 OUTP VSS 1.17099e-15
Cw59 OUTP nbot 2.893e-16
Cw60 OUTP ptop 1.5726e-16
Cw61 OUTP vbot 2.4569e-16
Cw62 OUTP vtop 2.1125e-16
Cw63 VBN VBP 1.0518e-16
Cw64 VBN VDDA 5.462e-17
Cw65 VBN VSS 1.85318e-15
Cw66 VBN nbot 4.1364e-16
Cw67 VBP VDDA 2.34284e-15
Cw68 VBP VSS 3.2557e-16
Cw69 VBP nbot 6.53e-18
Cw70 VBP ptop 6.6375e-16
Cw71 VBP vtop 1.63e-18
Cw72 VDDA VSS 1.30407e-14
Cw73 VDDA nbot 2.29e-17
Cw74 VDDA ptop 5.7231e-16
Cw75 VDDA vbot 4.86e-18
Cw76 VDDA vtop 2.7529e-16
Cw77 VSS nbot 5.9244e-16
Cw78 VSS ptop 2.81e-17
Cw79 VSS vbot 1.3709e-16
Cw80 nbot ptop 5.178e-17
Cw81 nbot vbot 6.5526e-16
Cw82 ptop vbot 7.06e-18
Cw83 ptop vtop 9.0013e-16
.ends ltg_dcell
