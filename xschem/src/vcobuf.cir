* ring to CMOS clock buffer, AC-coupled self-biased input
.subckt vcobuf p3 n3 pd ck ckb ckd vdd vss
.pininfo p3:I n3:I pd:I ck:O ckb:O ckd:O vdd:B vss:B
XMI1 pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down inverter
XMI2 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ power-down inverter
XMF foot pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=2 mult=1 $ shared foot of the input stages, off in power-down
XMH head pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=2 mult=1 $ shared head, matches the foot so both edges see a series device
XCP p3 xp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF coupling, eight times the input stage
XCN n3 xn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 $ 50 fF coupling
XRP yp xp vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 $ 38 kohm bias at the trip point, 70 MHz corner
XRN yn xn vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 $ 38 kohm bias
XN1P yp xp foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ input stage, small for its standing current
XP1P yp xp head vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ input stage
XN1N yn xn foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ input stage
XP1N yn xn head vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ input stage
XNLP yn yp foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ weak latch holds the two sides complementary
XPLP yn yp head vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 mult=1 $ weak latch
XNLN yp yn foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ weak latch
XPLN yp yn head vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 mult=1 $ weak latch
XUP yp pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down pull-up
XUN yn pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ power-down pull-up
XN2P zp yp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ second stage, fanout of four
XP2P zp yp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ second stage
XN2N zn yn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ second stage
XP2N zn yn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ second stage
XN3P ck zp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=2 mult=1 $ ck driver, 45 fF of quadrature divider and route
XP3P ck zp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 mult=1 $ ck driver
XN3N ckb zn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.5 nf=2 mult=1 $ ckb driver, width centres the ck to ckb skew over corners
XP3N ckb zn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 mult=1 $ ckb driver
XN4P ckd zp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ divider tap, 20 fF of divider and route
XP4P ckd zp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ divider tap
XN4N ckdd zn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ dummy tap, balances the ckd load on zp
XP4N ckdd zn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ dummy tap
XDN vss ckdd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 mult=1 $ dummy gate load, about the divider input
XDP vdd ckdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 $ dummy gate load
CW1 pdb vss 4f $ wire, 20 um half-perimeter
CW2 foot vss 4f $ wire
CW10 head vss 4f $ wire
CW3 xp vss 4f $ wire
CW4 xn vss 4f $ wire
CW5 yp vss 4f $ wire
CW6 yn vss 4f $ wire
CW7 zp vss 4f $ wire
CW8 zn vss 4f $ wire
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
