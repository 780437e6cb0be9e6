Ditra behavioural loop, N = 20, 2 ns reference phase step at 1 us

.param icp=72u rz=16k c1=36p c2=1.5p vmid=0.9
.param tstep=1u

* reference with its phase step
* Both clocks are low at tstep, so the switch-over makes no edge of its own. The advanced clock
* rises 2 ns before the original one. Edges are 2 ps because the bridge switches on the first
* time point past 0.9 V, and a slow edge would let the time step jitter the reference.
Vref_early ref_early 0 pulse(0 1.8 4.5n 2p 2p 9.998n 20n)
Vref_late ref_late 0 pulse(0 1.8 2.5n 2p 2p 9.998n 20n)
Bref ref_clk 0 V = time < tstep ? v(ref_early) : v(ref_late)
Aref [ref_clk] [ref_d] ref_bridge
.model ref_bridge adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)

* vco, 1 GHz at vmid and 150 MHz/V
Avco vctrl vco_d vco_model
.model vco_model d_osc(cntl_array=[0 1.8] freq_array=[865e6 1135e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)

* divide by 20
* The count starts at 16 so the first feedback edge lines up with the first reference edge at 4.5 ns.
Adiv vco_d fb_d divider_model
.model divider_model d_fdiv(div_factor=20 high_cycles=10 i_count=16 rise_delay=1p fall_delay=1p)

* tri-state pfd
Aone one tie_high
.model tie_high d_pullup(load=1f)
Aup one ref_d null reset up up_n pfd_flop
Adn one fb_d null reset dn dn_n pfd_flop
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
Areset [up dn] reset reset_gate
.model reset_gate d_and(rise_delay=20p fall_delay=1p)

* analog views of the digital nodes
Aview [up dn fb_d] [up_a dn_a fb_clk] view_bridge
.model view_bridge dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=2p t_fall=2p)

* charge pump and filter
Bcp 0 vctrl I = icp * (v(up_a) - v(dn_a)) / 1.8
R1 vctrl vzero {rz}
C1 vzero 0 {c1}
C2 vctrl 0 {c2}
.ic v(vctrl)={vmid} v(vzero)={vmid}

.control
tran 10p 5u 0 50p
wrdata behavioural_loop.txt v(ref_clk) v(fb_clk) v(vctrl) v(up_a) v(dn_a)
.endc

.end
