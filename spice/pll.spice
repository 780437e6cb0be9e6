* Ditra PLL, every analog block

* Inter-block wire loads are 1 fF plus 0.15 fF per um of route, with the routes
* taken from a 350 x 250 um floorplan: refbuf, pfd, phwin and cp on the left edge, the
* filter capacitor in the middle, the oscillator and the dividers on the right. phwin
* sits 10 um from the pfd, and pfd_rst, ph_in and ph_out run 100 um to the logic.

.subckt pll_loop ref_in clk_i clk_ib clk_q clk_qb
+ b0 b1 b2 b3 b4 bank_on bank_step bank_off
+ p0 p1 p2 p3 ext cp_en icp0 icp1 preset pd filt_byp pfd_rst
+ vctrl ref_clk fb_clk win_lo win_hi ph_in ph_out vdd vss units_on=24

* reference and bias
xref ref_in ref_clk vdd vss refbuf
xbias pd ibias_vco ibias_cp ibias_winc vmid vwl vwh vdd vss bias

* phase detector, phase window, pump, filter
xpfd ref_clk fb_clk pfd_rst up upb dn dnb vdd vss pfd
xphwin up dn ph_in ph_out vdd vss phwin
xcp up upb dn dnb cp_en icp0 icp1 ibias_cp vctrl vdd vss cp
xlf vctrl vmid preset vdd vss lf
xwin vctrl vwl vwh ibias_winc pd win_lo win_hi vdd vss winc

* oscillator with merged bank
xvco b0 b1 b2 b3 b4 vctrl ibias_vco pd filt_byp bank_on bank_step bank_off ck ckb ckd vdd vss vco_loop units_on={units_on}

* feedback divider
xdiv ckd p0 p1 p2 p3 ext fb_clk vdd vss divider

* quadrature outputs
xqdiv ck ckb pd i ib q qb vdd vss qdiv
xoi i clk_i vdd vss obuf
xoib ib clk_ib vdd vss obuf
xoq q clk_q vdd vss obuf
xoqb qb clk_qb vdd vss obuf

* route estimates
cw_ref_clk ref_clk vss 24f
cw_fb_clk fb_clk vss 16f
cw_up up vss 7f
cw_upb upb vss 5.5f
cw_dn dn vss 7f
cw_dnb dnb vss 5.5f
cw_pfd_rst pfd_rst vss 16f
cw_ph_in ph_in vss 16f
cw_ph_out ph_out vss 16f
cw_vctrl vctrl vss 31f
cw_ck ck vss 8.5f
cw_ckb ckb vss 8.5f
cw_ckd ckd vss 10f
cw_i i vss 7f
cw_ib ib vss 7f
cw_q q vss 7f
cw_qb qb vss 7f
cw_ibias_vco ibias_vco vss 31f
cw_ibias_cp ibias_cp vss 25f
cw_ibias_winc ibias_winc vss 25f
cw_vmid vmid vss 24f
cw_vwl vwl vss 25f
cw_vwh vwh vss 25f
.ends pll_loop
