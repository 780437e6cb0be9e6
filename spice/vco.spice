* Ditra oscillator: band DAC, ring, varactor bank and clock buffer

* Wire loads are 1 fF plus 0.15 fF per um. Each ring node runs the length of
* the bank, 48 units of about 3 um. The bias block sits outside the oscillator
* and is wired at the pll level.

.subckt vco b0 b1 b2 b3 b4 vctrl ibias pd filt_byp
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24
+ t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ ck ckb ckd vdd vss
xdac b0 b1 b2 b3 b4 vctrl ibias pd filt_byp vtop vdd vss vco_dac
xring vtop p1 n1 p2 n2 p3 n3 vss ring
xbuf p3 n3 pd ck ckb ckd vdd vss vcobuf

* varactor bank, t0 to t47
xu0 p1 n1 p2 n2 p3 n3 t0 vdd vss varunit
xu1 p1 n1 p2 n2 p3 n3 t1 vdd vss varunit
xu2 p1 n1 p2 n2 p3 n3 t2 vdd vss varunit
xu3 p1 n1 p2 n2 p3 n3 t3 vdd vss varunit
xu4 p1 n1 p2 n2 p3 n3 t4 vdd vss varunit
xu5 p1 n1 p2 n2 p3 n3 t5 vdd vss varunit
xu6 p1 n1 p2 n2 p3 n3 t6 vdd vss varunit
xu7 p1 n1 p2 n2 p3 n3 t7 vdd vss varunit
xu8 p1 n1 p2 n2 p3 n3 t8 vdd vss varunit
xu9 p1 n1 p2 n2 p3 n3 t9 vdd vss varunit
xu10 p1 n1 p2 n2 p3 n3 t10 vdd vss varunit
xu11 p1 n1 p2 n2 p3 n3 t11 vdd vss varunit
xu12 p1 n1 p2 n2 p3 n3 t12 vdd vss varunit
xu13 p1 n1 p2 n2 p3 n3 t13 vdd vss varunit
xu14 p1 n1 p2 n2 p3 n3 t14 vdd vss varunit
xu15 p1 n1 p2 n2 p3 n3 t15 vdd vss varunit
xu16 p1 n1 p2 n2 p3 n3 t16 vdd vss varunit
xu17 p1 n1 p2 n2 p3 n3 t17 vdd vss varunit
xu18 p1 n1 p2 n2 p3 n3 t18 vdd vss varunit
xu19 p1 n1 p2 n2 p3 n3 t19 vdd vss varunit
xu20 p1 n1 p2 n2 p3 n3 t20 vdd vss varunit
xu21 p1 n1 p2 n2 p3 n3 t21 vdd vss varunit
xu22 p1 n1 p2 n2 p3 n3 t22 vdd vss varunit
xu23 p1 n1 p2 n2 p3 n3 t23 vdd vss varunit
xu24 p1 n1 p2 n2 p3 n3 t24 vdd vss varunit
xu25 p1 n1 p2 n2 p3 n3 t25 vdd vss varunit
xu26 p1 n1 p2 n2 p3 n3 t26 vdd vss varunit
xu27 p1 n1 p2 n2 p3 n3 t27 vdd vss varunit
xu28 p1 n1 p2 n2 p3 n3 t28 vdd vss varunit
xu29 p1 n1 p2 n2 p3 n3 t29 vdd vss varunit
xu30 p1 n1 p2 n2 p3 n3 t30 vdd vss varunit
xu31 p1 n1 p2 n2 p3 n3 t31 vdd vss varunit
xu32 p1 n1 p2 n2 p3 n3 t32 vdd vss varunit
xu33 p1 n1 p2 n2 p3 n3 t33 vdd vss varunit
xu34 p1 n1 p2 n2 p3 n3 t34 vdd vss varunit
xu35 p1 n1 p2 n2 p3 n3 t35 vdd vss varunit
xu36 p1 n1 p2 n2 p3 n3 t36 vdd vss varunit
xu37 p1 n1 p2 n2 p3 n3 t37 vdd vss varunit
xu38 p1 n1 p2 n2 p3 n3 t38 vdd vss varunit
xu39 p1 n1 p2 n2 p3 n3 t39 vdd vss varunit
xu40 p1 n1 p2 n2 p3 n3 t40 vdd vss varunit
xu41 p1 n1 p2 n2 p3 n3 t41 vdd vss varunit
xu42 p1 n1 p2 n2 p3 n3 t42 vdd vss varunit
xu43 p1 n1 p2 n2 p3 n3 t43 vdd vss varunit
xu44 p1 n1 p2 n2 p3 n3 t44 vdd vss varunit
xu45 p1 n1 p2 n2 p3 n3 t45 vdd vss varunit
xu46 p1 n1 p2 n2 p3 n3 t46 vdd vss varunit
xu47 p1 n1 p2 n2 p3 n3 t47 vdd vss varunit

* routes
cw_vtop vtop vss 4f
cw_p1 p1 vss 22.6f
cw_n1 n1 vss 22.6f
cw_p2 p2 vss 22.6f
cw_n2 n2 vss 22.6f
cw_p3 p3 vss 25.9f
cw_n3 n3 vss 25.9f
.ends vco

* Loop version: the static bank as merged units. units_on units follow bank_on,
* one unit follows bank_step and the other 47 - units_on follow bank_off.
.subckt vco_loop b0 b1 b2 b3 b4 vctrl ibias pd filt_byp bank_on bank_step bank_off
+ ck ckb ckd vdd vss units_on=24
xdac b0 b1 b2 b3 b4 vctrl ibias pd filt_byp vtop vdd vss vco_dac
xring vtop p1 n1 p2 n2 p3 n3 vss ring
xbuf p3 n3 pd ck ckb ckd vdd vss vcobuf

* merged bank
* An empty group keeps a thousandth of a unit, because m can't be zero. That
* moves the frequency by about 1e-5.
xon p1 n1 p2 n2 p3 n3 bank_on vdd vss varunit m={max(units_on, 0.001)}
xstep p1 n1 p2 n2 p3 n3 bank_step vdd vss varunit
xoff p1 n1 p2 n2 p3 n3 bank_off vdd vss varunit m={max(47 - units_on, 0.001)}

* routes
cw_vtop vtop vss 4f
cw_p1 p1 vss 22.6f
cw_n1 n1 vss 22.6f
cw_p2 p2 vss 22.6f
cw_n2 n2 vss 22.6f
cw_p3 p3 vss 25.9f
cw_n3 n3 vss 25.9f
.ends vco_loop
