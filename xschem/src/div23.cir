* divide-by-2/3, true single-phase clock, with modulus extension input
.subckt div23 ck p mod_in ext out mod_out mod_outb vdd vss
.pininfo ck:I p:I mod_in:I ext:I out:O mod_out:O mod_outb:O vdd:B vss:B

* toggle flop, first stage xq = not(q or mod_out and p)
XM1 a1 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ rail end of the stack, q floats
XM2 a2 mod_out a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ three-high stack
XM3 a2 p a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ three-high stack
XM4 xq ck a2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ clocked pull-up, three in series
XM5 xq q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ small, slows the hold race with yq
XM6 xq mod_out a3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ swallow path, two in series
XM7 a3 p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ swallow path, two in series

* toggle flop, precharge and output stages
XM8 yq ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 $ precharge, small load
XM9 yq xq foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ fast evaluate ahead of the output stage
XM10 q yq vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ drives q fanout of four gates
XM11 q yq a4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ kept weaker than the evaluate path
XM12 a4 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ kept weaker than the evaluate path

* modulus flop, first stage xmb = not((mod_in or ext) and q)
* The flop stores mod_outb, so ext needs no inverter. mod_outb holds high through most clocks
* and dips by up to 0.5 V at ss_hot in each clock-low phase, well clear of the gates it drives.
XM13 a6 q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ rail end of the stack, q floats
XM14 a5 mod_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ three-high stack
XM15 a6 ext a5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ three-high stack
XM16 xmb ck a6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ clocked pull-up next to the output
XM17 xmb q a7 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ small, slows the hold race with ymb
XM18 a7 mod_in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ two in series
XM19 a7 ext vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ two in series

* modulus flop, precharge and output stages
XM20 ymb ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 $ precharge, small load
XM21 ymb xmb foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 $ fast evaluate ahead of the output stage
XM22 mod_outb ymb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 $ mod_out inverter and the route to the first cell
XM23 mod_outb ymb a8 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ kept weaker than the evaluate path
XM24 a8 ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ kept weaker than the evaluate path

* shared evaluate foot
* The two precharge stages share one clocked foot. It can't couple them, because a precharge node
* whose input is low has its own evaluate device off.
XM25 foot ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ evaluates both precharge stages

* out clocks the next cell on the falling edge of q
XM26 out q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 mult=1 $ next cell clock, about 8 fF
XM27 out q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 mult=1 $ twice the nmos
XM28 mod_out mod_outb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 $ own swallow gates and the previous cell
XM29 mod_out mod_outb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 $ twice the nmos

* wire loads, 8 x 6 um cell
CW1 xq vss 3.1f $ 14 um route
CW2 yq vss 3.1f $ 14 um route
CW3 q vss 3.1f $ 14 um route
CW4 xmb vss 3.1f $ 14 um route
CW5 ymb vss 3.1f $ 14 um route
CW6 mod_outb vss 3.1f $ 14 um route
CW7 foot vss 1.6f $ 4 um route
CW8 a1 vss 1.6f $ 4 um route
CW9 a2 vss 1.6f $ 4 um route
CW10 a3 vss 1.6f $ 4 um route
CW11 a4 vss 1.6f $ 4 um route
CW12 a5 vss 1.6f $ 4 um route
CW13 a6 vss 1.6f $ 4 um route
CW14 a7 vss 1.6f $ 4 um route
CW15 a8 vss 1.6f $ 4 um route
.ends
