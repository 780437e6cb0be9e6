* feedback divider, N = 8 + P[2:0] with ext high, 16 + P[3:0] with ext low
.subckt divider ckd p0 p1 p2 p3 ext fb_clk vdd vss
Xcell1 ckd p0 mod2b ck2 fb_clk vdd vss div23_tspc
Xcell2 ck2 p1 mod3 vss ck3 mod2 mod2b vdd vss div23
Xcell3 ck3 p2 mod4 ext ck4 mod3 mod3b vdd vss div23
Xcell4 ck4 p3 vdd vss ck5 mod4 mod4b vdd vss div23

* routes between cells, 8 um each
CW1 ck2 vss 2.2f
CW2 mod2b vss 2.2f
CW3 ck3 vss 2.2f
CW4 mod3 vss 2.2f
CW5 ck4 vss 2.2f
CW6 mod4 vss 2.2f
CW7 mod2 vss 1f
CW8 mod3b vss 1f
CW9 mod4b vss 1f
CW10 ck5 vss 1f
.ends
