* made by: signoff extract signoff/lovtherm.toml ltg_dcell (a copy of build/extracted/ltg_dcell.spice)
* ltg_dcell, extracted by Magic
.subckt ltg_dcell INP INN OUTP OUTN VBN VBP EN ENB VDDA VSS
X0 OUTP INN vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X1 nbot OUTP OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X2 VDDA VBP ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X3 OUTN INP vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.5
X4 OUTN INP vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.8
X5 OUTP INN vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.8
X6 VSS VSS OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.8
X7 ptop VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=2
X8 nbot VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=2
X9 OUTP INN vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.5
X10 vtop ENB ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X11 OUTP EN VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.8
X12 ptop OUTN OUTP VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X13 OUTN OUTP ptop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X14 VDDA VDDA OUTN VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.8
X15 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=1.2976 ps=12.89 w=1 l=2
X16 vbot EN nbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.8
X17 OUTP OUTN nbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=2
X18 vtop INP OUTN VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X19 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.265 pd=2.53 as=1.3126 ps=12.92 w=1 l=2
X20 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.265 pd=2.53 as=0 ps=0 w=1 l=2
X21 ptop ENB vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.5
X22 vtop INN OUTP VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X23 OUTN INP vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.8
X24 OUTP INN vbot VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.8
X25 OUTN ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.8
X26 OUTN INP vtop VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.5
X27 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0 ps=0 w=1 l=2
X28 vbot INP OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.8
X29 vbot INN OUTP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.8
Cw0 EN ENB 4.1319e-16
Cw1 EN INN 2.138e-17
Cw2 EN INP 7.832e-17
Cw3 EN OUTN 3.0952e-16
Cw4 EN OUTP 1.2164e-16
Cw5 EN VBN 2.85772e-15
Cw6 EN VBP 2.739e-17
Cw7 EN VDDA 3.0465e-16
Cw8 EN VSS 2.92609e-15
Cw9 EN nbot 1.6646e-16
Cw10 EN ptop 1.094e-16
Cw11 EN vbot 3.694e-17
Cw12 EN vtop 2.14e-18
Cw13 ENB INN 8.939e-17
Cw14 ENB INP 1.0087e-16
Cw15 ENB OUTN 6.375e-17
Cw16 ENB OUTP 2.4207e-16
Cw17 ENB VBN 3.804e-17
Cw18 ENB VBP 2.88544e-15
Cw19 ENB VDDA 2.6014e-15
Cw20 ENB VSS 7.1984e-16
Cw21 ENB nbot 1.1265e-16
Cw22 ENB ptop 2.5034e-16
Cw23 ENB vbot 3.04e-18
Cw24 ENB vtop 8.271e-17
Cw25 INN INP 1.1347e-16
Cw26 INN OUTN 5.937e-17
Cw27 INN OUTP 7.1339e-16
Cw28 INN VBN 1.8808e-16
Cw29 INN VBP 1.1026e-16
Cw30 INN VDDA 5.9548e-16
Cw31 INN VSS 8.8886e-16
Cw32 INN nbot 4.0212e-16
Cw33 INN ptop 3.0477e-16
Cw34 INN vbot 2.2644e-16
Cw35 INN vtop 1.5215e-16
Cw36 INP OUTN 7.663e-16
Cw37 INP OUTP 3.51e-17
Cw38 INP VBN 1.8986e-16
Cw39 INP VBP 1.1164e-16
Cw40 INP VDDA 5.7998e-16
Cw41 INP VSS 9.2878e-16
Cw42 INP nbot 3.8629e-16
Cw43 INP ptop 3.0077e-16
Cw44 INP vbot 2.7898e-16
Cw45 INP vtop 1.676e-16
Cw46 OUTN OUTP 2.05783e-15
Cw47 OUTN VBN 6.657e-17
Cw48 OUTN VBP 7.796e-17
Cw49 OUTN VDDA 1.39107e-15
Cw50 OUTN VSS 1.05305e-15
Cw51 OUTN nbot 1.4452e-16
Cw52 OUTN ptop 3.5254e-16
Cw53 OUTN vbot 3.3897e-16
Cw54 OUTN vtop 5.8744e-16
Cw55 OUTP VBN 7.971e-17
Cw56 OUTP VBP 5.227e-17
Cw57 OUTP VDDA 1.09296e-15
Cw58 OUTP VSS 1.19236e-15
Cw59 OUTP nbot 3.2302e-16
Cw60 OUTP ptop 1.6734e-16
Cw61 OUTP vbot 1.6586e-16
Cw62 OUTP vtop 2.1132e-16
Cw63 VBN VBP 1.0518e-16
Cw64 VBN VDDA 5.267e-17
Cw65 VBN VSS 1.86041e-15
Cw66 VBN nbot 4.5203e-16
Cw67 VBP VDDA 2.34273e-15
Cw68 VBP VSS 3.2386e-16
Cw69 VBP nbot 6.53e-18
Cw70 VBP ptop 6.6375e-16
Cw71 VBP vtop 1.63e-18
Cw72 VDDA VSS 1.30521e-14
Cw73 VDDA nbot 2.64e-17
Cw74 VDDA ptop 5.7431e-16
Cw75 VDDA vbot 1.2e-17
Cw76 VDDA vtop 2.7998e-16
Cw77 VSS nbot 6.1905e-16
Cw78 VSS ptop 3.03e-17
Cw79 VSS vbot 1.6279e-16
Cw80 nbot ptop 5.54e-17
Cw81 nbot vbot 8.199e-16
Cw82 ptop vbot 9.09e-18
Cw83 ptop vtop 9.0013e-16
Cw84 vbot vtop 7.04e-18
.ends ltg_dcell
