* divide-by-2/3 in kit gates, with modulus extension input
.subckt div23 ck p mod_in ext out mod_out mod_outb vdd vss
.pininfo ck:I p:I mod_in:I ext:I out:O mod_out:O mod_outb:O vdd:B vss:B
X1 mod_out p q vss vss vdd vdd dq sky130_fd_sc_hd__a21oi_1 $ next q = not(q or mod_out and p)
X2 ck dq vss vss vdd vdd q out sky130_fd_sc_hd__dfxbp_1 $ Q_N clocks the next cell, a whole period for its mod_out
X3 mod_in ext q vss vss vdd vdd dm sky130_fd_sc_hd__o21a_1 $ ext forces mod_in high
X4 ck dm vss vss vdd vdd mod_out mod_outb sky130_fd_sc_hd__dfxbp_1 $ both polarities for the previous cell

* wire loads, 15 x 5.4 um cell
CW1 dq vss 4.1f $ 20 um route
CW2 dm vss 4.1f $ 20 um route
CW3 q vss 4.1f $ 20 um route
.ends
