* quadrature divide-by-2, C2MOS master-slave latches
.subckt qdiv ck ckb pd i ib q qb vdd vss
.pininfo ck:I ckb:I pd:I i:O ib:O q:O qb:O vdd:B vss:B

* master, transparent while ck is high
* clock devices sit next to the output in every stack
XMP1 xin_up y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ master input, 2.5 times the nmos for mobility
XMP2 x ckb xin_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ master input, clock pull-up
XMN1 x ck xin_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ master input, clock pull-down
XMN2 xin_dn y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ master input, sized for matching
XMP3 xbin_up yb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ master input, 2.5 times the nmos for mobility
XMP4 xb ckb xbin_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ master input, clock pull-up
XMN3 xb ck xbin_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ master input, clock pull-down
XMN4 xbin_dn yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ master input, sized for matching
XMP5 xkeep_up xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ master keeper, half the input stage
XMP6 x ck xkeep_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ master keeper, clock pull-up
XMN5 x ckb xkeep_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ master keeper, clock pull-down
XMN6 xkeep_dn xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ master keeper, half the input stage
XMP7 xbkeep_up x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ master keeper, half the input stage
XMP8 xb ck xbkeep_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ master keeper, clock pull-up
XMN7 xb ckb xbkeep_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ master keeper, clock pull-down
XMN8 xbkeep_dn x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ master keeper, half the input stage

* slave, transparent while ckb is high
XMP9 yin_up xb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ slave input, 2.5 times the nmos for mobility
XMP10 y ck yin_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ slave input, clock pull-up
XMN9 y ckb yin_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ slave input, clock pull-down
XMN10 yin_dn xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ slave input, sized for matching
XMP11 ybin_up x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ slave input, 2.5 times the nmos for mobility
XMP12 yb ck ybin_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=2 mult=1 $ slave input, clock pull-up
XMN11 yb ckb ybin_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ slave input, clock pull-down
XMN12 ybin_dn x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 mult=1 $ slave input, sized for matching
XMP13 ykeep_up yb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ slave keeper, half the input stage
XMP14 y ckb ykeep_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ slave keeper, clock pull-up
XMN13 y ck ykeep_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ slave keeper, clock pull-down
XMN14 ykeep_dn yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ slave keeper, half the input stage
XMP15 ybkeep_up y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ slave keeper, half the input stage
XMP16 yb ckb ybkeep_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ slave keeper, clock pull-up
XMN15 yb ck ybkeep_dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ slave keeper, clock pull-down
XMN16 ybkeep_dn y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ slave keeper, half the input stage

* output NOR drivers, low while pd is high
XMP17 i_up pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ 2.5 times nmos fingers, series pair
XMP18 i xb i_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ stacked, next to the output
XMN17 i xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ 1.5 um finger as in the latches
XMN18 i pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ holds the output low in pd
XMP19 ib_up pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ 2.5 times nmos fingers, series pair
XMP20 ib x ib_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ stacked, next to the output
XMN19 ib x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ 1.5 um finger as in the latches
XMN20 ib pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ holds the output low in pd
XMP21 q_up pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ 2.5 times nmos fingers, series pair
XMP22 q yb q_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ stacked, next to the output
XMN21 q yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ 1.5 um finger as in the latches
XMN22 q pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ holds the output low in pd
XMP23 qb_up pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ 2.5 times nmos fingers, series pair
XMP24 qb y qb_up vdd sky130_fd_pr__pfet_01v8 L=0.15 W=11.25 nf=3 mult=1 $ stacked, next to the output
XMN23 qb y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ 1.5 um finger as in the latches
XMN24 qb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ holds the output low in pd

* weak cross-coupled NORs
* Each pair is forced to cross at mid-rail, which pulls the duty cycle of both to 50%.
* They are NORs rather than inverters so that pd does not fight them.
XMP25 i_cc pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling pd pull-up
XMP26 i ib i_cc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling, a third of the driver
XMN25 i ib vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, one finger
XMN26 i pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, low in pd
XMP27 ib_cc pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling pd pull-up
XMP28 ib i ib_cc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling, a third of the driver
XMN27 ib i vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, one finger
XMN28 ib pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, low in pd
XMP29 q_cc pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling pd pull-up
XMP30 q qb q_cc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling, a third of the driver
XMN29 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, one finger
XMN30 q pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, low in pd
XMP31 qb_cc pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling pd pull-up
XMP32 qb q qb_cc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.75 nf=1 mult=1 $ coupling, a third of the driver
XMN31 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, one finger
XMN32 qb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 mult=1 $ coupling, low in pd

* wire loads
CW1 ck vss 9f $ about 30 x 23 um cell, 53 um half-perimeter
CW2 ckb vss 9f $ about 30 x 23 um cell, 53 um half-perimeter
CW3 x vss 9f $ about 30 x 23 um cell, 53 um half-perimeter
CW4 xb vss 9f $ about 30 x 23 um cell, 53 um half-perimeter
CW5 y vss 9f $ about 30 x 23 um cell, 53 um half-perimeter
CW6 yb vss 9f $ about 30 x 23 um cell, 53 um half-perimeter
CW7 xin_up vss 1f $ shared diffusion, no route
CW8 xin_dn vss 1f $ shared diffusion, no route
CW9 xbin_up vss 1f $ shared diffusion, no route
CW10 xbin_dn vss 1f $ shared diffusion, no route
CW11 xkeep_up vss 1f $ shared diffusion, no route
CW12 xkeep_dn vss 1f $ shared diffusion, no route
CW13 xbkeep_up vss 1f $ shared diffusion, no route
CW14 xbkeep_dn vss 1f $ shared diffusion, no route
CW15 yin_up vss 1f $ shared diffusion, no route
CW16 yin_dn vss 1f $ shared diffusion, no route
CW17 ybin_up vss 1f $ shared diffusion, no route
CW18 ybin_dn vss 1f $ shared diffusion, no route
CW19 ykeep_up vss 1f $ shared diffusion, no route
CW20 ykeep_dn vss 1f $ shared diffusion, no route
CW21 ybkeep_up vss 1f $ shared diffusion, no route
CW22 ybkeep_dn vss 1f $ shared diffusion, no route
CW23 i_up vss 1f $ shared diffusion, no route
CW24 i_cc vss 1f $ shared diffusion, no route
CW25 ib_up vss 1f $ shared diffusion, no route
CW26 ib_cc vss 1f $ shared diffusion, no route
CW27 q_up vss 1f $ shared diffusion, no route
CW28 q_cc vss 1f $ shared diffusion, no route
CW29 qb_up vss 1f $ shared diffusion, no route
CW30 qb_cc vss 1f $ shared diffusion, no route
.ends
