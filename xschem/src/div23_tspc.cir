* first divide-by-2/3, true single-phase clock
.subckt div23_tspc ck p mod_inb out mod_out vdd vss
.pininfo ck:I p:I mod_inb:I out:O mod_out:O vdd:B vss:B

* The flops store q and m in the polarity that is never high on two clocks in a row, because the
* output stage of a TSPC flop dips when it holds a high. q and m float while ck is low, so the PMOS
* they gate sit at the rail end of each stack, where their channels do not swing.

* toggle flop, first stage xq = not(q or m and p)
XM1 a1 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ rail end of the stack, q floats
XM2 a2 m a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ three-high stack
XM3 a2 p a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ three-high stack
XM4 xq ck a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ clocked pull-up, three in series
XM5 xq q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ toggle pull-down
XM6 xq m a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ swallow path, two in series
XM7 a3 p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ swallow path, two in series

* toggle flop, precharge stage
XM8 yq ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ precharge, small load
XM9 yq xq a4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ fast evaluate ahead of the output stage
XM10 a4 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ fast evaluate ahead of the output stage

* toggle flop, output stage
XM11 q yq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ drives q fanout of five gates
XM12 q yq a5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ kept weaker than the evaluate path
XM13 a5 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ kept weaker than the evaluate path

* modulus flop, first stage xm = not(mod_inb or qb)
XM14 a6 mod_inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ three-high stack
XM15 a7 qb a6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ three-high stack
XM16 xm ck a7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ clocked pull-up, three in series
XM17 xm mod_inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ minimum useful pull-down
XM18 xm qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ small, slows the hold race with ym

* modulus flop, precharge stage
XM19 ym ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 mult=1 $ precharge, small load
XM20 ym xm a8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ must discharge before qb rises
XM21 a8 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ must discharge before qb rises

* modulus flop, output stage
XM22 m ym vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ drives swallow gates and buffer
XM23 m ym a9 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ kept weaker than the evaluate path
XM24 a9 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ kept weaker than the evaluate path

* output buffers
* out is inverted so the next cell clocks on the falling edge of q, which gives mod_inb a whole
* output period to settle instead of one ck period.
XM25 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ also the first buffer stage
XM26 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 mult=1 $ twice the nmos
XM27 qd qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ light load on qb
XM28 qd qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 mult=1 $ twice the nmos
XM33 out qd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ drives the next cell clock, about 10 fF
XM34 out qd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 $ twice the nmos
XM29 mb m vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ light load on the dynamic node
XM30 mb m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 mult=1 $ twice the nmos
XM31 mod_out mb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 mult=1 $ fb_clk into pfd, logic and route, 30 fF
XM32 mod_out mb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 mult=1 $ twice the nmos

* wire loads, 10 x 8 um cell
CW1 xq vss 3.7f $ 18 um route
CW2 yq vss 3.7f $ 18 um route
CW3 q vss 3.7f $ 18 um route
CW4 xm vss 3.7f $ 18 um route
CW5 ym vss 3.7f $ 18 um route
CW6 m vss 3.7f $ 18 um route
CW7 qb vss 3.7f $ 18 um route
CW8 mb vss 3.7f $ 18 um route
CW9 a1 vss 1.6f $ 4 um route
CW10 a2 vss 1.6f $ 4 um route
CW11 a6 vss 1.6f $ 4 um route
CW12 a7 vss 1.6f $ 4 um route
CW13 a3 vss 1.6f $ 4 um route
CW14 a4 vss 1.6f $ 4 um route
CW15 a5 vss 1.6f $ 4 um route
CW16 a8 vss 1.6f $ 4 um route
CW17 a9 vss 1.6f $ 4 um route
CW18 qd vss 3.7f $ 18 um route
.ends
