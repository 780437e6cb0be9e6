* tri-state phase-frequency detector
.subckt pfd ref_clk fb_clk up upb dn dnb vdd vss
.pininfo ref_clk:I fb_clk:I up:O upb:O dn:O dnb:O vdd:B vss:B
X1 ref_clk vdd rstb vss vss vdd vdd qu qub sky130_fd_sc_hd__dfrbp_1 $ up flop, both polarities
X2 fb_clk vdd rstb vss vss vdd vdd qd qdb sky130_fd_sc_hd__dfrbp_1 $ down flop, both polarities
X3 qu qd vss vss vdd vdd rstb sky130_fd_sc_hd__nand2_1 $ with the flops sets a 330 ps reset at tt, no dead zone

* switch drivers
X4 qu vss vss vdd vdd up sky130_fd_sc_hd__buf_2 $ 10 fF pump gate and route
X5 qub vss vss vdd vdd upb sky130_fd_sc_hd__buf_2 $ matched to up
X6 qd vss vss vdd vdd dn sky130_fd_sc_hd__buf_2 $ 10 fF pump gate and route
X7 qdb vss vss vdd vdd dnb sky130_fd_sc_hd__buf_2 $ matched to dn

* wire loads, 20 x 5.4 um cell
CW1 qu vss 4.8f $ 25 um route
CW2 qub vss 4.8f $ 25 um route
CW3 qd vss 4.8f $ 25 um route
CW4 qdb vss 4.8f $ 25 um route
CW5 rstb vss 4.8f $ 25 um route
.ends
