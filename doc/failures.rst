Design failures
===============

Each entry is a block that did not work when first simulated, with the cause and the fix. Figures are from schematic simulation unless an entry says otherwise.

Spur read 10 dB high on sharp clock edges
-----------------------------------------

The first spur_dbc point-sampled the simulator trace at 64 samples per output cycle. On a
500 MHz square with 1 ps edges and a -40 dBc phase tone it read -30 dBc, because the sidebands
of the 63rd and 65th harmonics alias onto f_out +- f_ref at full strength. Each uniform sample is
now the exact average of the piecewise-linear trace over its cell, which reads -40.0 dBc, and
tests/test_measure.py keeps the 1 ps case.

Behavioural loop not settled before its step
--------------------------------------------

With the divider count starting at 0 the first feedback edge came 4.5 ns ahead of the reference,
so the behavioural loop was still pulling in at 1 us and the step read 2.21 ns instead of 2 ns.
The d_fdiv count now starts at 16, which puts the first feedback edge on the first reference
edge at 4.5 ns, and the error before the step is 2.5 ps.

TSPC cell divided by four instead of three
------------------------------------------

At 1.4 GHz at tt the first divider cell, set to divide by three, divided by four. Its output node q floats while the clock is low, and with the clocked PMOS at the top of the first-stage stack the channel of the PMOS gated by q swung from ground to the rail and kicked q up to about 0.9 V, which held xq half way. The stacks were reordered so the PMOS gated by a floating output sits at the rail and the clocked PMOS next to the output node, and the cell then divided by two and three at every corner.

PFD reset pulse too long with a buffered reset
----------------------------------------------

With a NAND and two buf_1 delays in the reset path the reset pulse was 511 ps at tt, which would pass 500 ps at ss_hot. One buffer still gave 420 ps at tt. The NAND alone, driving RESET_B of both dfrbp_1 flops, gives 225 ps at ff_cold, 336 ps at tt and 474 ps at ss_hot (blocks_divpfd bench, schematic).

Whole divider gave no output at 1.4 GHz at ss_hot
-------------------------------------------------

The four-cell divider divided correctly at 1.0 GHz at every corner but gave no fb_clk edge at all at 1.4 GHz at ss_hot. The first cell samples mod_inb one ckd period after its output rises, and that path ran through the TSPC output buffer and the clock-to-Q_N of a dfxbp_1 in the second cell, which does not fit in 714 ps at ss_hot. Each cell now clocks the next one on the falling edge of its own output (an inverted out from the TSPC cell and Q_N of the output flop in div23), so every modulus path has a whole output period of the faster cell to settle. A divider that stops at a high band is a hazard for the band search, which would read a count of zero and keep stepping up.

Charge pump enables leaked 23 nA at ss_hot
------------------------------------------

The first pump used nominal-threshold pfet_01v8 static enables in series with the up switches, and with cp_en low the up side leaked 23 nA at 125 C. The enable and reference-replica pmos devices were moved to pfet_01v8_hvt, which brought the worst leakage to 2.2 nA at ss_hot.

MOS bypass caps did not hold the pump's bias lines
--------------------------------------------------

Source switching kicks the mirror gates through Cgs on every edge, and the pmos and nmos MOS caps on ibias and nbias sat near threshold, so they gave little capacitance. ibias jumped 160 mV and nbias 175 mV on a 5 ns pulse, and the pulse current fell to about half of Icp. Both bypasses are now 3.6 pF MIMs, which keeps the kick near 20 mV.

Long, low-density pump sources dumped channel charge into vctrl
---------------------------------------------------------------

With L = 6 um nmos and L = 2 um pmos sources the DC mismatch was 2.4%, but 0.4 ns of up and down together left a net 90 fC per cycle on vctrl, because each source dumps its channel charge when its source node collapses. The sources were shortened to L = 4 um (nmos) and 1.5 um (pmos) with a higher current density, and their gate areas were matched. This gave 2.6% DC mismatch and about 35 fC net, which is still open.

Preset switch on vctrl could not charge C1 in time
--------------------------------------------------

A preset switch on vctrl reaches C1 only through the 16 kohm resistor, which is a 576 ns time constant, so 37.5 pF cannot get within 10 mV of vmid in 0.6 us. The transmission gate now connects vmid to the C1 top plate, and vctrl follows through R. The measured settling time is 0.21 to 0.34 us.

Pump pulse charge came from the floating source nodes
-----------------------------------------------------

After the up or down switch opens, its source node keeps discharging through the source device into vctrl until the device is deep in weak inversion, so a 1 ns pulse gave 154 fC up and 181 fC down against 72 fC, and 0.4 ns of both gave -40 fC per cycle (schematic, tt, vctrl 0.9 V, complements one inverter late, run build/run/pump2/v0). Setting the shared-diffusion wire loads on su, sd, eu, ed and rs to 1 fF only moved this to 148 fC, 173 fC and -36 fC (run v1), which is what cp.cir now holds. The pulse rows are still open.

Clamping the source nodes moved the error into the bias gates
-------------------------------------------------------------

Transmission gates that hold each source node at a copy of vctrl while its switch is off remove the tail, but each source device then builds and removes its whole channel on every pulse. Through the 3.6 pF bypass MIMs that kicked ibias by 35 mV and nbias by 54 mV, and a 1 ns pulse gave only 23 fC up and 46 fC down (schematic, tt, 0.9 V, run v2i, with an ideal follower as the vctrl copy). Per-group dummies on ibias and nbias driven by the complementary phase (a nand2 of up and the group enable, a nor2 of dnb and the inverted enable), switches widened to 1.5 um (pmos) and 1 um (nmos), and source devices with a quarter of the gate area (1 x 1 um pmos, 0.5 x 2 um nmos) brought it to 46 fC up, 73 fC down and -8.8 fC net (run v5d). These are not in cp.cir yet, because the follower still has to be built from transistors and the DC rows rechecked with the shorter sources.

qdiv output duty cycle 4% off at 500 MHz
----------------------------------------

The first qdiv gave 54% duty at all four outputs at tt in the quad block bench. The latch PMOS stacks were weaker than the NMOS stacks, the NOR output drivers switch well below mid-rail on the slow latch edges, and the bench's kit inverter chain (inv_2 into inv_8) put the ckb fall 33 ps after the ck rise, which qdiv turns one for one into duty error. We balanced the latch stacks at 2.5 to 1, drove ck and ckb through inv_2 into inv_4 (crossing offset under 16 ps), and added weak cross-coupled NORs on each output pair, which pulls both outputs of a pair to 50%. The duty error is now 0.1% at tt.

qdiv I/Q spacing near the limit under mismatch
----------------------------------------------

With 1 um NMOS in the output NORs and a 2/4 um first stage in obuf, 10 mismatch samples at tt gave up to 2.2 degrees of I/Q error, close to the 3 degree limit before any layout or ring skew is added. Doubling the latch devices changed almost nothing, while the output drivers and the first obuf stage set most of the spread. Those were widened (NOR 1.5/11.25 um, obuf first stage 6/12 um), which brought the spread with ideal clocks down to 0.44 degrees rms over 6 seeds.

