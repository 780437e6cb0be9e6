* ring to CMOS clock buffer, AC-coupled self-biased input
.subckt vcobuf p3 n3 pd ck ckb ckd vdd vss
.pininfo p3:I n3:I pd:I ck:O ckb:O ckd:O vdd:B vss:B
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down inverter
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ power-down inverter
XFP footp pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 mult=1 $ foot of the p side, off in power-down
XFN footn pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 mult=1 $ foot of the n side, separate so power-down leaves no path across
XHP headp pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 mult=1 $ head of the p side, matches the foot so both edges see a series device
XHN headn pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=2 mult=1 $ head of the n side
XCP p3 xp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF coupling, eight times the input stage
XCN n3 xn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF coupling
XRP yp xp vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 $ 38 kohm bias at the trip point, 70 MHz corner
XRN yn xn vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 $ 38 kohm bias
XN1P yp xp footp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ input stage, small for its standing current
XP1P yp xp headp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ input stage
XN1N yn xn footn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ input stage
XP1N yn xn headn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ input stage
XNLP yn yp footn vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ latch at 0.8 of the input stage, both sides switch at the differential crossing
XPLP yn yp headn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 mult=1 $ input latch
XNLN yp yn footp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ input latch
XPLN yp yn headp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 mult=1 $ input latch
XUP yp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down pull-up
XUN yn pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down pull-down, opposite to yp so the latches rest without a fight
XN2P zp yp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ second stage, fanout of four
XP2P zp yp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ second stage
XN2N zn yn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ second stage
XP2N zn yn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ second stage
XN3P wp zp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ third stage, an even count after the input stage cancels most of the corner skew
XP3P wp zp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ third stage
XN3N wn zn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ third stage
XP3N wn zn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ third stage
XN4P ck wp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.4 nf=2 mult=1 $ ck driver, 45 fF of quadrature divider and route
XP4P ck wp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 mult=1 $ ck driver
XN4N ckb wn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.4 nf=2 mult=1 $ ckb driver, width centres the ck to ckb skew over corners
XP4N ckb wn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 mult=1 $ ckb driver
XN5P ckd wp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ divider tap, 20 fF of divider and route
XP5P ckd wp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ divider tap
XN5N ckdd wn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ dummy tap, balances the ckd load on wp
XP5N ckdd wn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ dummy tap
XDN vss ckdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 mult=1 $ dummy gate load, about the divider input
XDP vdd ckdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ dummy gate load
CW1 pdb vss 4f $ wire, 20 um half-perimeter
CW2 footp vss 3f $ wire
CW10 headp vss 3f $ wire
CW11 footn vss 3f $ wire
CW12 headn vss 3f $ wire
CW3 xp vss 4f $ wire
CW4 xn vss 4f $ wire
CW5 yp vss 4f $ wire
CW6 yn vss 4f $ wire
CW7 zp vss 4f $ wire
CW8 zn vss 4f $ wire
CW13 wp vss 4f $ wire
CW14 wn vss 4f $ wire
XNZP zn zp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 $ second latch, a third of the stage
XPZP zn zp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ second latch
XNZN zp zn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 $ second latch
XPZN zp zn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ second latch
XNOP ckb ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ output latch, a quarter of the driver, aligns ck and ckb
XPOP ckb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ output latch
XNON ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ output latch
XPON ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ output latch
CW9 ckdd vss 11.5f $ wire, plus the 10 fF ckd route that the dummy stands for
.ends
