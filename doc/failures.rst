Design failures
===============

Each entry is a block that did not work when first simulated, with the cause and the fix. Figures are from schematic simulation unless an entry says otherwise.

Ring NMOS at L = 0.3 um too slow for the top band
-------------------------------------------------
With 0.3 um NMOS the ring reached only 1.04 GHz at 2 mA and ss_hot with its supply node at 1.42 V,
against the 1.1 GHz and VDD - 0.3 V that band 31 needs. The ring NMOS are at 0.15 um, and the
PMOS at the lvt minimum of 0.35 um.

Varactor step too small at the minimum device
----------------------------------------------
A minimum pfet_01v8_lvt (0.42 x 0.35 um) on each node gave a unit step of 0.7 to 0.77%, because the
bank wiring (22.6 fF) and the ring itself load every node. The channel was lengthened to 1.2 um,
which gives 0.91 to 1.59% over corners as the mean over each half of the bank.

Varactor switched at its well tracked the ring swing
----------------------------------------------------
Switching the well with the diffusions, or the well alone with the diffusions at ground, leaves a
C-V curve that moves with the ring's swing (accumulation sets in only above about 0.6 V). The well
is held at vdd and only the diffusions are switched: high inverts the channel for node voltages up
to about VDD - 0.45 V, low leaves it depleted at any swing.

.if in the loop subckt broke the model parameters
-------------------------------------------------
An .if / .elseif block in vco_loop for units_on = 0 and 47 made ngspice evaluate the kit's
capacitor and resistor models before their parameters, and the run stopped with "Undefined
parameter". The merged groups now use m = max(count, 0.001), which leaves a thousandth of a unit in
an empty group.

V-to-I input out of headroom at 1.35 V
--------------------------------------
The NMOS V-to-I device fed a regular-Vt PMOS diode that sat at 0.6 V, so above 1.15 V the input
device went into triode and the upper third of vctrl added no current. The diode and its mirror
are pfet_01v8_lvt now, which holds about 0.3 V across the input device at 1.35 V.

Band DAC compressed at the top bands at ss_hot
----------------------------------------------
With 10 um unit sources the DAC ran out of headroom with the ring supply at 1.37 V and 1.71 V, which
cut the current-to-frequency slope to 0.40 and Kvco/f to 0.08 per V at band 31. Unit sources of
14 um and switches of 7 um per unit removed it. The DAC pole is 79 MHz at ss_hot.

Clock buffer duty error of 75 ps
--------------------------------
Each side of the AC-coupled buffer switched at the mean of its own ring node, not where p3 and n3
cross, so ck and ckb were 6 ps apart on one edge pair and 75 ps apart on the other at ff_cold. A
latch at 0.8 of the input stage between the two input inverters makes both sides switch at the
differential crossing, and the pairs now agree within 1 ps.

Clock buffer drew 1 mA in power-down
------------------------------------
Both input stages were pulled high in power-down, so the latches fought, and a shared foot and
head then left a path from one side to the other (48 uA). One side is pulled high and the other
low, and each side has its own foot and head, which leaves 22 nA.

Oscillator bench over its CPU budget
------------------------------------
The full 48-unit bank cost 90 s of CPU a point. The sweep uses the merged bank of vco_loop, with the
full bank run once as a check, and each transient is sized from a guessed frequency (end bands
first, then five anchor bands, then interpolation), with a rerun for any point that ends short or
coarse.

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

Pump source-node tails left a net charge in lock
------------------------------------------------

After an up or down switch opens, its source node keeps draining through the source device into vctrl for the rest of the cycle, and with up and down both on for 0.4 ns the down tail won by 35 fC per cycle at tt (schematic, run build/run/pump2/v1). We balanced the two tails instead of removing them. The pmos sources went to L = 1.0 um, W = 1.8 um and the nmos sources to L = 2.25 um, W = 0.56 um, with the references following, so the down tail is sized against the up one. The pump bench now gives a worst net of +2.1 fC at tt and -4.6 fC at ss_hot over vctrl 0.65 to 1.15 V (schematic, code 1, build/run/pump/tt and ss_hot). Because the sources are shorter, the DC up/down mismatch over 0.45 to 1.35 V rose from 2.6% to 4.1% at both corners.

Extra source-node capacitance did not balance a short pulse
-----------------------------------------------------------

A pmos capacitor from each up source node to ibias raised the 1 ns up charge by 25 to 60 fC, but the net overlap charge stalled near -15 fC (schematic, tt, 0.9 V, runs build/run/pump3/c0.6 to c3.0). The 0.5 um up switch and enable cannot recharge the larger node within 0.4 ns, so the up side lost at turn-on what it gained in the tail. The capacitors were dropped and the hvt enables were widened to 3 um, which cut the up short-pulse deficit from 28 fC to about 8 fC at tt (runs p15, p30). Widening the up switch itself to 1 um swallowed the 0.4 ns pulse in the bench driver (run s10), so the switch stays at 0.5 um.

Bias kick lowered the pump gain to 55 uA
----------------------------------------

With the original cell the charge added between 1 ns and 2 ns pulses was 59.6 fC/ns up and 54.9 fC/ns down against 72 (schematic, tt, 0.9 V, run build/run/pump3/base), because the source nodes kick ibias up by 25 mV and nbias down by 33 mV through Cgs for the whole pulse. Each branch group now has a MOS dummy on its bias line, driven in antiphase by a nand2 of up and the group enable (pmos side) or a nor2 of dnb and the inverted enable (nmos side). This brought the gain to 71.7 and 71.7 fC/ns at tt, 71.8 and 71.2 at ss_hot (run q2).

qdiv output duty cycle 4% off at 500 MHz
----------------------------------------

The first qdiv gave 54% duty at all four outputs at tt in the quad block bench. The latch PMOS stacks were weaker than the NMOS stacks, the NOR output drivers switch well below mid-rail on the slow latch edges, and the bench's kit inverter chain (inv_2 into inv_8) put the ckb fall 33 ps after the ck rise, which qdiv turns one for one into duty error. We balanced the latch stacks at 2.5 to 1, drove ck and ckb through inv_2 into inv_4 (crossing offset under 16 ps), and added weak cross-coupled NORs on each output pair, which pulls both outputs of a pair to 50%. The duty error is now 0.1% at tt.

qdiv I/Q spacing near the limit under mismatch
----------------------------------------------

With 1 um NMOS in the output NORs and a 2/4 um first stage in obuf, 10 mismatch samples at tt gave up to 2.2 degrees of I/Q error, close to the 3 degree limit before any layout or ring skew is added. Doubling the latch devices changed almost nothing, while the output drivers and the first obuf stage set most of the spread. Those were widened (NOR 1.5/11.25 um, obuf first stage 6/12 um), which brought the spread with ideal clocks down to 0.44 degrees rms over 6 seeds.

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

Loop started with vctrl at 0.14 V
---------------------------------

The first closed-loop run set its initial control voltage with ``.ic v(xpll.vctrl)``, but vctrl is a port of the pll subcircuit, so the node is the top-level ``vctrl`` and the line set nothing. The loop started from the operating point's 0.14 V with C1 at the preset, and spent its first 0.3 us pulling in (loop bench, tt, run build/run/loop/tt, 0.4 us). The bench now sets ``v(vctrl)`` and the C1 plate ``v(xpll.xlf.c1top)``.

PFD read a 2 ns lead as an 18 ns lag
------------------------------------

With the reference placed 2 ns ahead of the feedback edges, the loop's control voltage fell from 0.91 V to 0.23 V in 60 ns after the pump was enabled, and the phase error reached 10.7 ns before the loop recovered (loop bench, tt, 1.5 us). The divider gives a few irregular edges as it leaves its power-up state, and one of them set the PFD's dn flop before any reference edge. From then on every feedback edge set dn and the reference edge 18 ns later reset it, which is a legal state of a tri-state PFD for that phase. The bench now places each reference edge 2 ns after a feedback edge, the pairing that the power-up edges leave behind, and enables the pump just after a PFD reset.

Transistor loop too slow at 10 ps steps
---------------------------------------

With a 10 ps time step the transistor loop ran at 2.5 s of CPU per ns of simulated time (tt, 653 transistors), so 2.5 us would have taken over 100 minutes. The run now uses ngspice's KLU solver and a 20 ps step, still 50 steps per oscillator cycle, which gives about 1.2 s per ns, and starts from the preset with an aligned 2 ns step, so 1.3 us after the pump is enabled suffices. The divider built from kit flip-flops was 244 of the 653 transistors, so its three later cells were redrawn as single-phase clock cells, which brings the divider to 121.

Transistor count missed the kit's special nfet
----------------------------------------------

The first count of the old divider gave 220 transistors, not the 244 expected. The kit's dfxbp_1 uses sky130_fd_pr__special_nfet_01v8 for four of its devices, and the count matched only plain nfet and pfet models. The bench now counts every sky130_fd_pr MOS model, which gives 244 for the old divider (34 + 3 x 70) and 121 for the new one.

Start from an alternating state looked like a wrong division
-------------------------------------------------------------

With q and the modulus node of the four cells set alternately high and low, the first fb_clk periods were 3, 7 and 11 ckd cycles, and the bench counted one wrong period at N = 19. The divider was right after about one output period, because a stored state has to pass through the last cell before the modulus chain is consistent. Start runs are now judged only after two output periods, and every start state then divides exactly.


Reference watchdog one fb_clk cycle late
----------------------------------------
The first watchdog counted fb_clk cycles from the edge after the synchronised ref_clk count changed,
so it fired when that count was 9 cycles old. In the smoke case refclk_stop (RTL in Icarus, fb_clk
at 50 MHz) lol rose 211 ns after the last ref_clk rise, past the 0.2 us that the lost-reference case
allows. The counter now loads 1 on a change, so it holds the age of the count and fires at 8, and lol
rises after 191 ns.

Driver check passed two drivers on one net
------------------------------------------
Yosys's synth reports two drivers on one net as a warning and settles the conflict itself, so the
check -assert placed after synthesis passed a copy of the logic with two assignments to one wire.
make rtl now also runs check -assert after proc and flatten, before synth, and tests/test_rtl.py
keeps that copy as a case.

Sampled loop answered a leading feedback edge one cycle late
------------------------------------------------------------

In the first cut of the sampled model, a 20 ps step with the feedback leading left the error unchanged for one cycle and then differed from the linearised loop by 9% of the step, while a lagging step agreed within 1%. The down pulse's charge lands at the start of the window, but the feedback edges of that window were placed from the phase without it, and the edge that pairs with the next reference edge comes late in the same window. The down charge is now settled before the edges are placed, and both signs agree with the linearisation within 0.3% (tests/test_model_loop.py, model).

Preset time constant read two ways
----------------------------------

The preset fit first took the time to 1/e of the first gap, while the model sized the preset conductance from the slow root of the C1, R, C2 network. From both capacitors at 0 V the fast share through R and C2 left 47% of the gap after one time constant instead of 37%. The fit now takes the slow time constant from the tail of the settling (between 30% and 1% of the first gap), which is the quantity the model uses.

Band search keeps the farther band on a count tie
-------------------------------------------------
With N = 13 placed three quarters of the way from band 0 (2.37% slow at vmid) to band 1 (0.80% fast),
the logic picked band 0 from one of eight starting phases of the oscillator. Each 64-cycle count reads
the edge nearest either end of its window or not, so band 0 (true count 62.5) read 63 and band 1
(64.5) read 65, and the tie kept the lower band. The count resolves 1.6%, half a band, so a tie can
happen for any target between two bands. The fix is the recount below.

Logic bench cases depended on the case before
---------------------------------------------
The same case gave different bands and lock times depending on which case ran before it. The wake
that asserted rst_n still read the old run's controls (N, band, a running pump), and a fresh model
took them for its first window. The fresh model now starts one window after rst_n falls, and every
case gives the same result alone and in the sequence.

Co-simulation spent most of its CPU outside the model
-----------------------------------------------------
A locked window cost 157 us of CPU, of which the model step took about 10 us, so the four
temperature ramps of 825,000 windows would take over 8 minutes. Three causes were found: the model's
numpy calls started BLAS threads that kept spinning (3 cores for one run), fixed by one thread in the
simulator's environment; the harness did its delay arithmetic in Icarus at 12 us a window, cut to 4 us
by taking ready-made edge times from Python; and two loops in ditra_ctrl (the bank thermometer and
the Gray decode of the fb_clk count) cost Icarus about 100 us a reference cycle between them. With
those two written without loops in a scratch copy, a locked window took 48 us, and the logic now
has them so (see "Procedural loops in ditra_ctrl slowed Icarus").

Count tie fixed by a 128-cycle recount
--------------------------------------
The logic bench's case between_bands_nearer_1 kept band 0 from one of eight phases (see "Band search keeps the farther band on a count tie"). When the two candidates now read equally far from 64, the band in use counts on to 128 cycles, the other band is counted over 128, and the nearer is kept, with a second tie keeping the lower band. The case picks band 1 from all eight phases, and the N = 13 ramp from -40 C starts in band 8 from all eight phases where it started in band 7 (logic RTL in Icarus 13 around the model's nominal parameters). The tie-break adds 200 cycles to the search when it runs.

Procedural loops in ditra_ctrl slowed Icarus
--------------------------------------------
The bank thermometer (a for loop over 48 bits) and the Gray decode of the fb_clk total (a loop in a function) ran on every reference cycle and cost Icarus about 100 us of CPU a cycle (see "Co-simulation spent most of its CPU outside the model"). The thermometer is now a shifted mask and the decode a per-bit reduction XOR, and a one-off Icarus run compared both with the loop forms over all 64 bank codes and all 512 Gray values without a difference. The ramp at N = 13 from -40 C went from 128.1 s to 45.3 s of CPU for about 838,000 reference cycles, 153 us to 54 us a cycle (benches/rtl_loop.py --only ramp_13_rising). No other procedural loop is left in rtl/.

Low-threshold DAC units made the tail follow the supply
-------------------------------------------------------

The first supply-independent chain used pfet_01v8_lvt unit sources and mirrors at L = 1 um. Their output conductance is about 13%/V at 0.6 V against 5%/V for pfet_01v8, so with the reference itself moving under 1% the tail still rose 6% from 1.71 to 1.89 V at a fixed 1.15 V ring node, and the oscillator pushed +12.5%/V in the N = 20 band and +14.6%/V in the N = 13 band (schematic netlist of the chain alone, tt). The units and every mirror off the filtered gate are now regular-Vt pfets, the fixed-share units at L = 2 um, the core mirrors of the bias at L = 8 um, and the bias's sink to the DAC has a wide lvt cascode on its own gate. The osc bench now gives 4.3 and -0.3%/V at tt and 6.3 and 4.8%/V at ff_cold.

A short clamp leaked through the filter resistor
-------------------------------------------------

A 0.15 um pfet held the filtered gate at vdd in power-down. At ff and 125 C its off-current of about 45 nA dropped 90 mV across the 2 Mohm filter resistor and cut the fixed share by a fifth, so the drift at fixed codes read -22% at ff_cold against -4% and -9% at tt. The clamp was removed. In power-down the diode's node is clamped to vdd, and the filter resistor takes the filtered gate there too, through the bypass within tens of ns while filt_byp is high, so the chain draws 20 nA at tt. The drift at ff_cold is now +2.0% and -1.8%.

V-to-I pole fell to 69 MHz where the upper half turns on
---------------------------------------------------------

The upper half of the V-to-I feeds its output through an lvt diode (na). Near vctrl = 0.65 V that diode carries only the few uA of the input device as it turns on, so its node pole dropped and the tail's -3 dB point fell to 69 MHz (schematic, tt, benches/blocks_chain.py with the ring attached), although it was 100 MHz and more elsewhere. A 5 uA sink on na keeps the diode conducting, and the lowest pole over 0.45 to 1.35 V is now 91 MHz at tt and 75 MHz at ss_hot.

Filter resistor in res_xhigh_po read noiseless
-----------------------------------------------

The kit's res_xhigh_po body is a behavioural resistor, so .noise gives it no thermal noise. With the fixed-share filter resistor in that device the chain's noise at 1 MHz left the resistor out (0.1 pA against 14 pA for the same resistance in res_high_po). Resistors whose noise matters are drawn in res_high_po.

Tail settled 3.4 us after power-down
------------------------------------

Filters on the NMOS tail bias (280 kohm, 3.5 pF) and on the V-to-I reference string (100 kohm, 7 pF) left the tail 6% short 1 us after pd fell, and it took 3.4 us to come within 1% (schematic, tt, band 16). The tail bias filter was dropped for a diode at twice the current, and the string runs at 40 uA with a quarter of the resistance. The tail now settles in 1.5 to 1.7 us, limited by the bias current slewing the unit gates.

Current chain outlasted the settle wait
---------------------------------------

The bias start-up record (schematic, tt, ss_hot and ff_cold) shows the oscillator's tail current within 1% of its final value only 1.48 to 1.66 us after pd falls, because the bias current slews the 35 pF of the fixed-share DAC's unit gates. The sequencer waited 32 reference cycles in settle and 8 in band wait, so the first count of band 16 began 0.82 us after a rise of enable, read low, and could keep bit 4 of the band wrongly. The first settle after reset or a rise of enable now lasts 128 cycles, which starts that count 2.74 us after pd falls, and restarts with the chain running keep 32. The worst lock from reset release in the loop model with the logic went from 15.64 to 17.56 us (the long-settle lock record).

Watchdog raised lol late once fb_clk slowed
-------------------------------------------

With the long settle the logic bench case reference_stop failed, with lol 214.7 ns after the last ref_clk rise against 0.2 us. Once the reference stops the pump's down current pulls fb_clk 6 to 8% low, and the watchdog's 8 cycles then took 190 to 215 ns depending on where fb_clk fell against ref_clk at the logic. The earlier logic passed only because its lock left fb_clk just behind ref_clk, and it missed the limit for half of the skews too (the reference-stop skew record, model with the logic in Icarus). The watchdog now fires after 6 cycles, which gives 147 to 171 ns, and the smoke bench slows fb_clk by 8% once the reference stops and checks twenty phases.

Pump charge transient with 0.5 ns steps
---------------------------------------

The model bench's first pump run capped the time step at 0.5 ns. Reference edges at the PFD came out up to 130 ps off their places, and one cycle showed an up pulse starting 10 ns after the reference edge, which a run with 50 ps steps did not show. The step grew between the sources' breakpoints while the refbuf and PFD edges were still switching. The run now caps the step at 0.2 ns with trtol=1, which keeps every edge within 7 ps and every charge within 0.5 fC of a run with 20 ps steps (tt, schematic) at about two thirds of the CPU time of a 50 ps cap.

Pump table shifted by 0.45 ns
-----------------------------

The first pump table ran from -1.37 to +0.66 ns instead of -1 to +1 ns. The feedback source was advanced by the difference of the two paths' delays between 50% points, but each PWL edge starts half its rise time before its 50% point, and the reference rises in 1 ns against 0.1 ns for the feedback. The lead now adds half of each rise time, and tests/test_model_bench.py checks that both edges meet at the PFD inputs.

PFD reset overlap short at the pump's inputs (open)
---------------------------------------------------

With the pump on up and dn, the overlap of up and dn (the reset pulse the pump sees) was 169 to 276 ps at tt, 306 to 419 ps at ss_hot and 55 to 170 ps at ff_cold, where benches/blocks_divpfd.py gives 315 to 336 ps at tt and 225 to 240 ps at ff_cold into 10 fF. The flops' own reset is the same in both runs (rstb low for 290 ps at tt and 213 ps at ff_cold). What changes is the rise of up, which comes 283 ps after its flop at tt and 241 ps at ff_cold, against 126 ps and 99 ps into 10 fF, because up drives the pump's three phase NAND gates and their 23.5 fF outputs. The flops' own reset, which the model takes as the PFD's blind time, stays inside the plan's 200 to 500 ps window, and the pump table shows no dead zone (the gain near zero is 107 uA at ff_cold with 89 uA of Icp). The overlap at the pump, though, falls below that window at tt and ff_cold. This is not fixed yet. A stronger driver for up, or the phase gates on their own buffer, would restore it. The runs used the model bench's decks with a placeholder phase window of two kit inverters on up and dn.

First current chain far too noisy for the jitter row
----------------------------------------------------

The oscillator noise bench (benches/oscnoise.py, tt, schematic, an estimate from the ISF and
.noise) gave the first chain 871 pA/rtHz at 1 MHz on the 2.06 mA tail in the band for N = 20,
and the whole oscillator -75.0 dBc/Hz at 1 MHz from 1 GHz against -95. The ring itself gave
-109.8 dBc/Hz. The bias reference and the unit-sum mirror each carried about 612 pA/rtHz, and the
V-to-I 90 pA/rtHz. The unit-sum mirror sits after the point where the V-to-I joins, so a filter on
the bias cannot reach it. The fix is the split chain: the fixed share through its own DAC with a
filtered gate, the V-to-I share through a DAC copy on the same band bits, and unit sources at
L of 1 um or more.

Noise bench's divider run stuck in its operating point
------------------------------------------------------

At ff_cold the divider's edge-jitter transient spent 111 s of CPU, almost all in the operating
point (167 000 iterations against 10 600 for the transient itself), which put the noise bench's
loop sources at 242 s. The run now starts from zero node voltages and takes the first whole
fb_clk edge after eight ckd cycles, which costs 13 s and gave the same jitter (169 fs).

Kicks drifted the frequency through the fixed share's filtered gate
-------------------------------------------------------------------

With the new chain, every charge kick into vtop also reaches the fixed DAC's gate, whose 10 kHz filter
holds the change for some 16 us, so the frequency drifts slowly over the ISF run. At ss_hot the
kick fit's residual rose from 4 to 13 fs, and a seven-node symmetry run at tt read up to 11% of
the ISF's peak between nodes that should match. The fit now takes the drift up as a square term
in time, which cut that run's residual from 12.6 to 4.4 fs. The symmetry run still reads up to
8.6% of the peak, limited by the drift and by interpolating 24 samples a cycle, and the ss_hot
fit residual is 9 fs in the band for N = 20.

Noise edges found no kit inverters under signoff
------------------------------------------------

The model bench takes its jitter sources from benches/oscnoise.py, whose edge runs drive ref_clk,
fb_clk and the clocks of the divider and qdiv through kit inv_2 and inv_4 cells. signoff's netlist
holds only the kit gates that the leaves use, so with a netlist laid out as signoff writes it the
first edge run stopped with "unknown subckt: ... sky130_fd_sc_hd__inv_2" (tt, schematic). Outside
signoff the bench's own netlist includes the whole gate library, which hid this. The model bench
now hands oscnoise a copy of the netlist with the kit's gate library included after it, as its
own decks do, and the same run then gave the loop sources (PFD reset 281 ps, refbuf 160 fs).

The V-to-I bypass fault ended the logic runs in an exception
-----------------------------------------------------------

With tests/faults/vtoi_bypass.patch on a copy at tt (schematic), band 0 runs at 766 MHz at vmid,
so the band search at N = 13 cannot come within 3% of 650 MHz and the logic sets cal_fail. The
runs with the logic in the loop then stopped with "no filter state before the pump start at N 13"
instead of reporting a lock that never happened, and the model bench exited non-zero after
printing bw_max_mhz = 5.79 (limit 3), so signoff read no row at all (doc/records/vtoi_bypass_tt.txt).
A run that never locks is now a result. The lock run records the phase as never locked and reads
cal_fail from the status register, and a ramp or bank step that finds no lock before it starts
returns its miss. The ramp counts as one lol flag, and the rows that are worsts over every run
(lock_time_us, the ramp's vctrl extremes, bank_step_peak_ns) are left out with a printed note, so
signoff fails them as unmeasured. A failed simulation or an exception still makes the bench exit
non-zero. Under the fault at tt the bench now finishes with bw_max_mhz = 5.79 and
ramp_lol_flags = 2 (doc/records/fault_vtoi_bypass.txt).

The V-to-I bypass fault at ss_hot stopped the bench in the pole fit
--------------------------------------------------------------------

The first signoff run of the faults after the fix above caught tracker_wrong_way but not
vtoi_bypass. At tt and ff_cold the faulty copy's bench finished with bw_max_mhz above 3, but at
ss_hot the model's fit of the V-to-I pole raised "a pole and a delay miss the phase by 0.505 deg
below 5e+06 Hz" against its 0.5 deg allowance, the bench exited 1, and signoff counted that
corner as giving no value (build/signoff/ditra, 2816 s). The fault puts all 41 V-to-I copy units
on itail, which deepens the slow doublet that the clean chain already shows at ss_hot (0.3 deg).
Because a phase miss costs the loop about as much margin, a miss past half a degree now voids
pm_min_deg alone. The fit is taken again with up to 5 deg allowed and the miss is printed. A delay
change worth half a degree at 5 MHz (0.28 ns) moved bw_max_mhz on that copy from 6.132 to 6.130
and 6.134 MHz, so the bandwidth rows are still given. The next faults run caught vtoi_bypass with
bw_max_mhz = 5.79, 6.09 and 5.35 MHz at tt, ss_hot and ff_cold, and tracker_wrong_way with 10
failed logic cases (records/fault_vtoi_bypass.txt, 2285 s).

Model bench over 10 minutes at tt
---------------------------------

After the merge the clean bench spent 664 s of CPU at tt (ss_hot 602 s, both from the clean copy
of the first faults run). The costs were the pump run (136 s), the oscillator tables (139 s), the
two ISF runs (56 s each) and the four temperature ramps with the logic in the loop (48 s each,
Icarus at about 45 us per reference window). The oscillator points now count six periods instead
of ten, which moved no frequency of the tt tables by more than 270 ppm. The ISF takes 18 kicks a
node instead of 24, which moved L(1 MHz) at N = 13, tt, from -99.81 to -99.84 dBc/Hz. The pump
table at vmid lost its 0.5 ns widths. The bench then spent 573 s at tt, 541 s at ss_hot and 590 s
at ff_cold (records/model_bench_tt.txt and the other two). A phase window grid of five magnitudes
in 15% steps was tried as well and dropped, because it coarsens the ph_in and ph_out thresholds
and the time was not needed.

The worst lock time at tt went from 16.14 to 12.14 us with these cuts. It is not the phase window:
with seven magnitudes again, ph_in_lag_s is back at 1.431 ns and the lock time stays at 12.14 us.
Running the logic's lock runs on the earlier tt parameters with only the oscillator fields taken
from the new run, the band search at N = 20 picks band 17 instead of 18 and locks in 11.50 us
instead of 16.14 us (benches/rtl_loop.py --only lock_and_step, a group of lock and bank-step runs it had then). Bands 17 and 18 sit either side of
1000 MHz and the choice turns on a few hundred ppm of the band table, so the lock time row moves
by 4.6 us with it. Both values meet the 20 us limit, but the row carries that spread, and the
search's choice near a band edge is worth a case of its own in the logic's bench.

Noise edges at tt started with the PFD's up flop set
----------------------------------------------------

With the pfd that takes pfd_rst, the model bench failed at tt (schematic) in the loop's noise
sources with "no rise edge on up after 2.000e-09 s". The operating point of the edge run in
benches/oscnoise.py left the up flop set, so the first reference edge raised nothing, the
feedback edge cleared both flops, and the 9 ns run held no second reference edge. At ss_hot the
same run happened to start clear. The same stop hit the copy with the V-to-I bypass fault at tt.
pfd_rst now comes from a kit buf_2 through 50 ohm and holds both flops clear until 1.1 ns, as the
logic holds the PFD clear until the pump starts, so every corner starts from the same state. The
tt run then gave a reset pulse of 308 ps and 160 fs of refbuf jitter.

Idle pump leaked 178 nA at the hot fast crossing
------------------------------------------------

With cp_en high and up and dn low, every up switch (pfet_01v8, 0.15 x 0.5 um) sat with its gate and source at the rail and leaked into its source node, and the source device passed that current on to vctrl. Over vctrl 0.45 to 1.35 V the net current was 0.13 to 0.28 nA at tt, 15 to 17 nA at ss_hot and 171 to 178 nA at ff, 125 C, 1.71 V (schematic, run build/exp/leak). Regular switches lengthened to 0.25 and 0.3 um left 8.8 and 1.3 nA at that crossing, but lost 18 and 27 fC of charge in 0.4 ns pulses at ss_hot (runs build/exp/pv_l25w55_ss_hot and pv_l30w6_ss_hot). The up switches and their two replicas are now pfet_01v8_hvt at the minimum 0.42 um width. The worst enabled-idle leakage is then about 1 nA at ss_hot and 3.4 nA at the crossing (pump bench, records/pump_idle_leakage.txt).

Pfd reset pulse collapsed under the pump load
---------------------------------------------

The pfd bench loaded each output with 10 fF. With the pump and the phase window attached, up carried 38 fF and dn 27 fF, so up's buf_2 rose about 90 ps later, and because the reset starts from the flop outputs the up pulse was cut off near 1 V whenever the reference edge came last (tt, overlap 169 ps against 277 ps for the other sign, run build/exp/pfdload_tt_base). Taking the reset from the buffered outputs made the two signs equal but 540 to 570 ps long at tt. The outputs are now buf_8, the reset gate is an a21oi_4, and the four pump inputs carry about 33 fF each. The dummy on up is an nfet like the down switches, because a pfet dummy of equal charge still made up 16 ps slower than dn. The pfd bench now loads the pfd with the pump and the phase window.

Phase window lost comparisons on a short overlap
------------------------------------------------

The first phase window clocked its flops from an inverter on the nand of up and dn, so the clock lasted only as long as the pfd's reset overlap. With the overlap at 165 to 177 ps (the pfd fault above) one comparison in the tt sweep was never clocked and its flags kept the previous result. The clock inverter now has a 4 um long pull-down, which keeps the clock high for a few hundred picoseconds after the overlap ends and leaves its rising edge as fast as before.

Phase window thresholds spread 30% with MIM ramps
-------------------------------------------------

With xhigh_po resistors and cap_mim_m3_1 capacitors, the ramp reached half the supply 1.70 ns after the first edge at tt, 2.25 ns at ss_hot and 1.25 ns at ff_cold, because the high-R and high-C corners come together (about +15% and +17% at ss_hot, run build/exp/rc_ss_hot). The flops' D threshold only moved from 0.43 to 0.46 of vdd. The ramps now charge pfet gate capacitors held in inversion, which move by a few percent over corners, and the thresholds land within about 20% of 1.5 ns and 6 ns (records/phwin_thresholds.txt).

xhigh_po stalled the transient
------------------------------

The body of sky130_fd_pr__res_xhigh_po is a resistor whose value depends on its own voltage and on the substrate. In the pfd bench at ss_hot, with the phase window in the load, ngspice stopped with "timestep too small" and the resistor's internal nodes at several kilovolts (run build/exp/pfdload_ss_hot_a4). The ramps use res_high_po_0p35 now, whose model is linear, at 69 and 110 um.

PWL edges stopped trap at a breakpoint
--------------------------------------

Decks driving the pfd from PWL sources through 50 ohm and two kit inverters stopped with "timestep too small" at 84.95 ns, a PWL corner, whenever the step limit was 20 ps, with or without the phase window and the pump (runs build/exp/p1c, p1d, p1e). A limit of 19 ps, 50 ps or 100 ps ran through. The phase-window bench uses 100 ps and the pfd_rst run 50 ps, and both rely on the truncation-error control near the edges.

Pump charge balance moved with the pfd drive
--------------------------------------------

With buf_8 outputs, equal input loads and 0.7 um hvt up switches, the loaded pump moved +16 fC into vctrl on every aligned comparison at tt, +14 fC at ss_hot and +17 fC at ff_cold (pfd driving the pump, run build/exp/pn_base). In the closed loop at tt that is a static offset of about 220 ps, and the run with the reference leading crept from -470 ps towards -215 ps and was not locked 1.3 us after the enable (loop bench, first attempt, run build/run/loop_reference_leads/tt). The up switches went down to 0.42 um and the down switches and their replica up to 0.52 um. The net charge per aligned comparison is now +1.1 fC at tt, -3.9 fC at ss_hot and +3.4 fC at ff_cold (pfd bench, vctrl 0.9 V). The pump bench, which counts three cycles after two and sweeps vctrl, still reads -5.7 fC at ss_hot and 1.15 V against its 5 fC target, and -8.5 fC at code 3 against 8 fC (records/pump_idle_leakage.txt). A down switch of about 0.50 um would have centred the corners, but the charge came from the switched sources' tails, and the current-steering pump replaced the cell (see "Pump tails set a static phase offset at ss_hot"). The pump bench takes its overlap rows from the pfd driving the pump with aligned edges, because a synthetic 0.4 ns pulse read -7.4 fC at tt (pump bench, schematic, its first run with buf_8 drivers) where the pfd gives +1.1 fC. The pfd's complements lead its outputs by about 80 ps, which the synthetic drivers did not copy. The single up and down pulses for the gain rows still come from kit drivers, now ending in buf_8 as in the pfd.

Pfd width gain above 1.3 next to zero at ff_cold
------------------------------------------------

With the pump load, the pfd's up and dn widths at ff_cold differ by 67 ps for a 50 ps lag (gain 1.33 against the bench's 0.7 to 1.3), and by 59 ps for a 50 ps lead (pfd bench, records/pfd_reset.txt). The flop that is set second is still settling when the short reset reaches it, so its pulse ends a little early. The pump charge, which is what the loop sees, moves by 0.99 of 72 uA per unit of error over the same +-50 ps, so there is no dead zone. With the current-steering pump's lighter inputs the same bench gives 1.19 to 1.25 at ss_hot, 1.21 to 1.24 at tt and 1.23 to 1.27 at ff_cold, inside the limits (benches/blocks_divpfd.py pfd, schematic).

PFD released on the reference edge it should compare
----------------------------------------------------

The logic released pfd_rst on a rising edge of ref_clk, a clock-to-output delay after that edge, so the PFD never saw that reference edge. With the reference leading the feedback by 2 ns, the feedback edge then came first and the PFD read an 18 ns lead, the same mispairing the first loop showed before pfd_rst existed. This was found by reading the logic against the transistor loop bench, which releases pfd_rst midway between edge pairs for that reason. pfd_rst now falls on the falling edge of ref_clk, half a cycle after the pump starts, so the first comparison pairs the right edges for any error under 10 ns.

Static div23 master could not write a one past its keeper
---------------------------------------------------------

The first static div23 held each latch node with a plain weak inverter (pull-down 0.42/1 um, pull-up 0.42/0.5 um). At tt the master of the second cell could not lift its node above 0.71 V through the pass gate and the two-high pull-up, so the cell never toggled and the divider gave no fb_clk edge (N = 20 at 1 GHz, schematic, run build/proto/run/divpfd/tt). With 2 um keepers it divided, but at ss_hot and 1.4 GHz mod2 crept up for about 700 ps through the slave's pass gate, because the keeper still took about half of the pull-up current (run build/proto/run/dbg/ss_hot with the 2 um keepers). The sky130 PMOS is too weak for a ratioed write against an NMOS keeper of a sensible length. Each keeper pull-down now has its own foot transistor, which is clocked off while its latch is open, so a write meets only the 0.42/0.5 um keeper PMOS and every NMOS write overpowers that. At ss_hot and 1.4 GHz, mod2 now rises 252 ps after ck2, and mod2b settles 660 ps before the first-cell edge that samples it (schematic, run build/proto/run/dbg/ss_hot). This costs one transistor per latch.

Static divider over its transistor budget
-----------------------------------------

With three static div23 cells the divider holds 160 transistors (34 in the TSPC first cell and 42 in each div23) against the 130 that the divider check allows. That limit was set when the later cells were TSPC at 29 transistors each (121 in all). A static divide-by-2/3 needs two flops, so four latches, each with a pass gate, an inverter and a three-transistor keeper, plus a clock inverter and the AOI and OAI gates of the swallow and modulus logic. The check fails on this count and the limit stays where it is (blocks_divpfd bench at every corner, records/divider_static.txt). The transistor loop grows by 39 devices, about 7% of its 530. The budget came from a loop run that the loop bench no longer makes, so the block check now prints the divider's share of the loop's transistors (160 of 786) in its place, and the loop's CPU is held by the loop bench's minutes (DR-38).

Divider still flips fb_clk with the clock stopped low
-----------------------------------------------------

With static later cells the held-clock run at 125 C still shows one stray fb_clk edge while ckd is stopped low, and with ckd stopped high the divider draws 21 uA at ss_hot, 40 uA at tt and 69 uA at ff_cold while stopped (blocks_divpfd bench, records/divider_static.txt). Both come from the TSPC first cell, whose dynamic nodes the static cells cannot hold. With ckd low its mod_out stage floats and leaks from 0 to 1.8 V in about 0.6 us (tt models at 125 C), which gives the stray edge. With ckd high its precharged yq node leaks to about 1.0 V and both devices of the q stage conduct (node levels 8 us into the stop, read at tt only, runs build/holddbg/tt_low and tt_high). Every count after the restart is exact. Half-keepers on yq and on the mod_out stage of div23_tspc would remove both. In the loop the clock stops only while pd is high, vcobuf then parks ckd low, and the sequencer waits 2.56 us after enable before it counts, so no redesign was made. The pdstop part of the divider check runs a 2 us pd stop with the oscillator driving the first cell: ckd stays below 0.06 mV, no stray edge falls in that stop, and every fb_clk period after the release counts exactly 20 at tt and ss_hot (doc/records/divider_static.txt). The 10 us stop of the held-clock run was not repeated with the oscillator.

Loop decks named kit gates that signoff's netlist does not hold
----------------------------------------------------------------

Under signoff the loop decks stopped at the first control driver with "unknown subckt: xcp_en ... sky130_fd_sc_hd__buf_2". The decks drive cp_en, pfd_rst and bank_step through kit buffers and load the logic's pins with clkbuf_1 inputs, but signoff's netlist carries only the kit gates that the leaves use, while the netlist that benches/sim.py builds for ``make loop`` includes the whole library. Every loop deck (benches/loop.py and the loop bench) now includes the kit's gate library after the netlist whenever the netlist does not already include it. ngspice keeps the first of two definitions, so the netlist's own copies of the leaves' gates are the ones simulated.

Oscillator point at ff_cold found no operating point
----------------------------------------------------

The loop bench's oscillator points at ff_cold stopped in band 12 at vctrl 1.14 V. gmin stepping and source stepping both failed, and the transient operating point was still running after 15 minutes of CPU, where every other point took about 20 s (loop bench, ff_cold, schematic). The same deck with ``rshunt=1e12`` converged at the first stepping and ran the point in under 45 s at 1042 MHz. The whole pll_loop at the ff_cold lock point failed the same way (its alignment run was still in the transient operating point after 14 minutes of CPU, and without the option a bare .op had not converged after 60 s, against 4 s with it). The oscillator points and both transistor-run decks now carry the option. A teraohm at 1.9 V moves under 2 pA, against the pump's 0.06 nA of idle leakage at tt, so no figure of those runs can see it.

V-to-I pole fit refused the lock band at ss_hot
-----------------------------------------------

At ss_hot the loop bench locks in band 25, and the model's fit of the V-to-I as one pole and a delay misses the tail current's phase by 0.743 deg below 5 MHz, over the fit's 0.5 deg (loop bench, ss_hot, schematic, .ac of vco_dac into the ring from 100 kHz). The transfer has a slow doublet there. The phase is already -0.65 deg at 100 kHz, -1.48 deg at 1 MHz and -2.34 deg at 2.66 MHz, and the magnitude falls 2.5% from 100 kHz to 3 MHz (0.2510 to 0.2448 mA/V) before it turns up again. The model bench measures band 16, where the same doublet is missed by 0.32 deg. With a 1 deg tolerance the fit would give 138 MHz and 1.44 ns, the doublet's lag taken up as delay, against 215 MHz and 0.52 ns at tt.

The same .ac from 1 kHz shows where the doublet comes from. The tail's gain is 0.282 mA/V at 1 kHz, 0.256 mA/V at 10 kHz and 0.251 mA/V at 100 kHz, with up to -3.3 deg at 3 kHz, so vctrl also reaches the fixed share and the filtered gate passes that path at low frequency. With filt_byp high the gain is a flat 0.284 mA/V up to 30 kHz and falls to 0.258 mA/V at 1 MHz with -5 deg, the microsecond path behind the filtered gate. The oscillator points start from an operating point at each vctrl, so their Kvco holds the slow path while the loop at 2 MHz sees about 13% less. The vctrl path into the fixed share belongs in vco_dac's own bench.

The tolerance is left as the model sets it. Because the settling run's behavioural oscillator and the model share this fit, the step comparison could not show what the fit leaves out, so the loop bench prints no step_error_pct at ss_hot until the model describes the doublet (for example as a pole and zero pair measured from a lower start frequency) or the chain loses it. It first gave no locked figure there either, because the bench stopped at the fit, and lost the transistor run's spur and power with it. The settling run now takes a fit allowed up to 5 deg, as the model bench does for its bandwidth rows, prints the miss, and leaves out only step_error_pct. The transistor run used to start from the model's lock point and so failed with the fit. It now starts from a quadratic through the three oscillator points nearest 1 GHz and runs at every corner. A first version fitted one quadratic through all five points of the band with a 2e-4 tolerance and refused ss_hot and ff_cold, whose curves depart from one quadratic over 0.4 V by 4e-4 and 5.3e-4, so only the check for a garbled point uses all five, at 2e-3.

Alignment probe caught a divider power-up edge at ss_hot
--------------------------------------------------------

Before the transistor run the loop bench runs the whole pll_loop with the pump off for 60 ns to find where the feedback edges fall, and refuses the lock point unless the last three edges are 20 ns apart within 1%. At ss_hot the edges fell at 8.2, 20.2 and 40.2 ns, the first of them a power-up edge of the divider, so the periods read 12.0 and 20.0 ns and the run stopped (loop bench, ss_hot, schematic). The oscillator itself ran at 999.87 MHz. A second probe of 100 ns now follows whenever the first one shows a period off by more than 1%, and the lock point is refused only if that one fails too.

Whole transistor loop at tt no longer settles in 1.3 us
-------------------------------------------------------

With the new current chain, pfd_rst, phwin and the low-leakage pump, the whole pll_loop on transistors at tt (benches/loop.py, band 17, vctrl preset 0.857 V, reference 2 ns late) overshot to +0.48 ns at 0.58 us and was still 0.16 ns off 1.3 us after the pump started, so its locked figure read 0 against a 100 ps window (records/loop_full_tt.txt). The first loop settled in 0.58 us. The loop bench's settling run at tt, with the oscillator and dividers behavioural, overshoots to +0.33 ns and settles in 1.18 us, and the model follows it within 1% of the step (records/loop_bench_tt.txt), so the gap lies in what the behavioural oscillator leaves out. The V-to-I's .ac at tt in band 18 shows a 3% doublet (0.436 mA/V at 1 kHz, 0.423 mA/V at 1 to 3 MHz), which accounts for a tail of a few tens of picoseconds but not for 0.16 ns. The same deck with filt_byp high, which puts the microsecond path into the fixed share straight into the loop, overshot further to +1.03 ns and was 0.19 ns off at 1.38 us, with vctrl ending at 0.917 V against 0.874 V (schematic, tt, run build/scratch/byp). The bypass also moved the operating point, so that run does not separate the two effects. The run was simply too short. With the current-steering pump and the shorter unit gates the same run is still 0.13 ns off at 1.29 us, enters the 100 ps window at 1.33 us and ends 39 ps off at 2.07 us (records/loop_full_tt.txt). The slow closed-loop pole near the filter zero has a time constant of about 0.6 us, so a 0.4 ns overshoot takes about 0.8 us to fall inside the window. The run now lasts 2.0 us after the pump starts.

Fixed-share gate moved by the units' own drains
-----------------------------------------------

The tail's gain against vctrl had a slow doublet (benches/blocks_chain.py --flatness, chain deck with the ring, the mid-code bank and vcobuf, filt_byp low). At ss_hot in band 25 at 0.89 V it was 0.282 mA/V at 1 kHz and 0.245 mA/V at 2 MHz, a ratio of 1.151, and one pole and a delay missed its phase by 3.5 deg below 5 MHz. At tt in band 18 at 0.826 V the ratio was 1.033, with a 0.77 deg miss. Above the filter's corner the filtered gate gf moved by 3.7 mV per volt of vctrl at ss_hot and 0.8 mV/V at tt, and below it RF pulled gf back.

We first suspected the V-to-I's tails and reference string (MT4, MP0, MPB), whose gates share gf. Moving them to a gate of their own, filtered from gf, only brought the ratio to 1.119 (ss_hot) and 1.026 (tt), and gf still moved as much. The charge comes from the fixed-share units themselves. Their drains d0 to d5 follow the ring supply (38 mV/V at ss_hot), and at ss_hot the ring needs 1.43 V in band 25, so F0 has 0.22 V across it against a vdsat of 0.24 V. Near triode its drain-gate capacitance is 0.76 pF of its 6.4 pF of gate, against 0.11 of 6.4 pF at tt. Halving the units' density everywhere on gf still left 1.103 and 1.022, because the overlap alone gives about 2% at tt. Holding gf with an ideal 10 nF (a diagnosis run, not a design) made the transfer flat at both corners (1.0017 and 1.0013), and so did an ideal buffer of 200 ohm (1.0024), while 1 kohm left 1.022.

A first attempt made gf a diode node. MH, 30 copies of the bias diode at a unit's density, carries about 1.1 mA from MNH, an NMOS sink whose gate gn is the filtered node (RF, now 0.42 Mohm, with about 75 pF of MNH's gate). The fixed units mirror MH, and gf sees about 130 ohm. MPX and MNX copy the bias current to the NMOS side. gn sits near 0.8 V, where SF alone hardly conducts at ss_hot (the first version took over 15 us to start), so SP and an inverter make the short a transmission gate. MNH is long for its channel noise and wide so that it stays saturated when gf falls to 0.38 V at ff_cold and 1.71 V, because at W = 12 um it sat near triode there and the tail followed the supply by 19%/V (ff_cold, band 4), against 13%/V before the change and 16.6%/V now.

With that attempt the ratio was 1.0020 at ss_hot, 1.0012 at tt and 1.0004 at ff_cold (band 16, 0.9 V), and the pole fit passes (115 MHz and 1.69 ns at ss_hot, 175 MHz and 0.92 ns at tt). Every osc row is met at tt, ss_hot and ff_cold with at least 13% to spare, with supply pushing of 6.4, 4.5 and 8.7%/V and drift of 3.8, -5.1 and 2.3% (records/vtoi_doublet.txt).

The attempt was not taken into vco_dac, which stays as it was before it, for two reasons. The V-to-I pole at ss_hot in band 25 at 0.45 V fell from 76.4 to 63.6 MHz, under the 70 MHz of the design review. MH and the unit gates put a pole near 20 MHz on gf, above which the drain charge moves the fixed share again, so the doublet now sits inside the V-to-I's own roll-off. Twice the holding current (66.5 MHz) or MH at half the length (65.8 MHz) hardly helps, and even an ideal 10 nF gives only 73.7 MHz. The tail noise at 1 MHz in the bands for N = 20 also rose from 56.1 to 67.6 pA/rtHz at tt and from 37.2 to 52.4 at ss_hot, within the 80 and 120 of the plan but not near the old figures, because MH and MNH reach the fixed share unfiltered, and the chain draws 2.1 mW more. The cause underneath is that the fixed-share units have no headroom at ss_hot, where the ring needs 1.43 V in band 25. A fix that keeps the units saturated there (a lower ring supply in the top bands, or units at a lower density) would cut the drain charge at its source and is the next thing to try. The model bench at ss_hot refused the new devices, which fall in none of the chain noise groups of the oscillator noise bench, so it gave no rows and no pm_min_deg. The doublet stays open on signoff/pending (vtoi_doublet), and the loop bench gives no step_error_pct at ss_hot while the model's fit misses it.

Second attempt on the V-to-I doublet: a capacitor on the fixed-share gate
--------------------------------------------------------------------------

A 170 pF pfet_01v8 capacitor from gf to vdd (L = 10 um, 40 devices of 50 um) holds gf against the units' drain charge without a holding diode, so the V-to-I pole is untouched. The flatness ratio fell from 1.151 to 1.017 at ss_hot in band 25 and from 1.033 to 1.005 at tt in band 18, and the loop bench's pole fit passed at ss_hot with step_error_pct at 2.4% (records/vtoi_doublet.txt). The start-up broke, though. With filt_byp high the bias's 38 uA must slew 205 pF instead of 35 pF, so the tail took 9.3 us after a 1 us supply ramp and 8.6 us after a pd release at ss_hot, against the 2.56 us the logic waits before its first count, and the model bench's fixed-filter record became shorter than three of the new time constants. The capacitor was not taken. A fix that keeps it needs a start-up path that charges gf faster than the bias current can while filt_byp is high, without setting the fixed share during the band search.

The same run showed that the settling run at ss_hot misses the bench's 100 ps window for another reason. With the V-to-I flat the error still ended at +0.138 ns after 113 cycles, falling by 0.4 ps a cycle, and the model, fitted from the same blocks, read +0.113 ns. The loop at ss_hot appears to settle towards a static phase offset of about 0.1 ns. The static terms the model carries at ss_hot are the pump's idle leakage (0.97 nA enabled, 19 fC a reference cycle, about 0.27 ns of pump width at 70 uA) and its charge against width near zero, where the pump check reads -5.7 fC for an aligned comparison at 1.15 V. The model fitted at ss_hot, rerun with the pump tables' zero-width charge taken out, settles to +2 ps, and with the leakage also removed it barely moves, so the aligned charge set the offset. The current-steering pump fixed it ("Pump tails set a static phase offset at ss_hot").

Model bench found no phwin in signoff's netlist
-----------------------------------------------

The first CI run with the model bench stopped at every corner with "pump run: cell phwin is not in the netlists" (signoff, schematic). The bench's pump run loads the pfd with the phase window as the loop does, but [[bench]] model in signoff/ditra.toml listed the cells before phwin was drawn, and signoff writes only the listed cells into the netlist. phwin is now in the bench's cell list. The same run's loop bench stopped on kit gates its own decks drive (see "Loop decks named kit gates that signoff's netlist does not hold").


One doublet in the model did not describe the V-to-I at ss_hot
---------------------------------------------------------------

The loop model now carries the V-to-I's slow doublets, so that the oscillator points' Kvco, taken at fixed vctrl, holds at DC while the loop around 2 MHz sees the lower gain above the doublet. With one doublet fitted to the tail current's .ac from 1 Hz (the model bench's V-to-I deck, run from 1 Hz by a scratch script, ss_hot, band 25, schematic), the pole and delay fitted on the rest still missed the phase by 0.69 deg below 5 MHz. The transfer holds a second, smaller doublet near 570 kHz (ratio 1.027), the microsecond path behind the filtered gate that "V-to-I pole fit refused the lock band at ss_hot" shows with filt_byp high, and above 2 MHz the gain rises again towards the pole. The fit (fit_vtoi) therefore adds doublets, up to two, until the pole and delay follow the phase within 0.5 deg and the whole fit follows the gain within 0.87%. At ss_hot in band 25 it takes two (1.130 at 38 us and 1.027 at 283 ns), at tt and ff_cold one, and the loop bench gives step_error_pct at every corner (2.50% at ss_hot). The whole pll_loop on transistors from lock now follows the model within 1.6% of its 0.5 ns offset at ss_hot, against 6.0% with one pole and a delay (records/vtoi_doublet_model.txt).

The model bench first fitted the V-to-I in band 16 only, where the ss_hot doublet is 1.05, so its rows at N = 20 and ss_hot, which lock in band 25, used about 10% too much loop gain. It now runs the .ac in the N = 13 and N = 20 bands of the corner's temperature, and the model interpolates the pole, delay and doublets in band between them. At ss_hot bw_min_mhz fell from 1.695 to 1.539 MHz, within 3% of the specification's 1.5 MHz, and every other row stayed met (model bench, every corner, schematic, records/vtoi_doublet_model.txt).

Third attempt on the V-to-I doublet: the filter capacitor off the unit gates
----------------------------------------------------------------------------

The units' gates were RF's capacitor, so the drain charge that moved gf scaled with their gate area. Every device on gf is now at L = 0.65 um with the W/L it had at 2 um, and CF, 28 pF of pfet_01v8 gate with drain, source and well on vdd, carries the filter. The units keep their vdsat and headroom, and F0 still sits at the triode edge at ss_hot, so the tail's gain there is as before, but F0's drain-gate capacitance fell from 0.76 to 0.07 pF. The flatness ratio is now 1.006 at tt (band 18), 1.016 at ss_hot (band 25) and 1.003 at ff_cold (band 12), one pole and a delay fit below 5 MHz at all three, and the osc bench meets every row with at least 13% to spare (records/vtoi_doublet.txt, schematic). Two fixes aimed at the units' headroom failed first. A lower vdsat without a cascode raises the units' gm and overlap together, so the ratio at tt grew to 1.042, and a cascode on the fixed share has no room at ss_hot, where vdd is only 0.27 V above the ring's supply, so it sat in triode and left 1.099.

Units at L = 0.5 um pushed the oscillator 11%/V at ff_cold
----------------------------------------------------------

The first version of the change above had every device on gf at L = 0.5 um. Its flatness was the best (1.012 at ss_hot), but the osc bench read a supply pushing of 10.96%/V at ff_cold in the N = 13 band, against 6.27%/V before the change (schematic). A unit's current rose 17%/V with its Vsd at that length, against 6.9%/V at 2 um (ff_cold, band 1, 0.9 V), and the supply lands across the units because the ring fixes vtop. At L = 0.65 um the pushing is 8.99%/V there, and a ninth device in CF makes up the flatness that the longer gate costs.

A 5 um finger moved the V-to-I's reference string
-------------------------------------------------

Drawing MP0 as two fingers of 5.25 um put it in a different size bin of the kit's pfet_01v8 model from MB, whose single finger is over 7 um. MP0 then carried 39.0 uA instead of 37.2 uA at tt, and since vrh and vrl follow its current, the tail's gain against vctrl fell from 0.401 to 0.330 mA/V (band 18, 0.826 V, scratch netlist). Every device on gf is now a single finger, all but MPB in MB's bin.

Pump tails set a static phase offset at ss_hot
----------------------------------------------

The source-switched pump left a net charge on every aligned comparison, and its sign changed with the corner. Over vctrl 0.65 to 1.15 V at code 1 it was -4.3 to -5.7 fC at ss_hot, -0.2 to +1.1 fC at tt and +2.5 to +3.5 fC at ff_cold, with -8.5 fC at ss_hot for code 3 (benches/blocks_pump.py, schematic, runs build/run/pump/<corner> on the old cell). The loop settles where that charge cancels, so at ss_hot its settling run ended +0.138 ns off and missed the loop bench's 100 ps window. The DC up/down difference at 0.9 V was under 0.5 uA at every corner, which is worth about 0.2 fC over a 0.43 ns reset, so the charge did not come from the currents. It came from the tails. Each switch opened its source's source node, which then drained into vctrl, so a 1 ns pulse carried 133 fC up and 146 fC down at ss_hot against 72 fC. The aligned charge was the small difference of two tails of about 60 fC each, balanced by sizing at one corner.

The pump now steers its currents. The sources stay on while they are enabled, and a pmos pair (upb, up) and an nmos pair send each current either into vctrl or into a dump node, which a follower (an lvt nmos pair with an lvt pmos mirror) holds at vctrl. The source drains no longer move with the pulses, so there is no tail and no kick on ibias or nbias, and the phase gates and bias dummies were removed. The first steered cell still gave -2 to -6 fC (schematic, scratch runs build/scratch/s1). The pfd's complements lead its true outputs by about 80 ps on the set edge. upb therefore turned the pmos output switch on before up turned the dump switch off, but dnb turned the nmos dump switch off before dn turned its output switch on, and in that gap the down source drew its current from cd, which vctrl refilled afterwards. The nmos pair now takes its gates through two matched inverters (dn_late from dnb, dnb_late from dn), so both pairs make before they break. The follower then set what was left. With a regular pmos mirror it could not follow above 1.11 V at ss_hot, which moved cu by 33 mV on every pulse and cost 3 fC (run s3). With 20 uA into 1.8 pF, and again with 40 uA into 0.9 pF, it needed more than a reference cycle to follow the bench's steps of vctrl from 0.9 to 0.45 and 1.35 V, so the loop bench's pump tables at ss_hot read gains of 52 and 138 uA, then 88 and 24 uA, at those two points (earlier runs of build/signoff/loop_ss_hot). An 80 uA tail and 0.2 pF now let it follow a 0.9 V step within 6 ns.

With the steered cell the pump check gives a net aligned charge of -0.26 to +0.74 fC at ss_hot, -0.40 to +1.13 fC at ff_cold and -0.47 to -0.12 fC at tt over 0.65 to 1.15 V, and -0.45 to +0.35 fC for codes 0 and 3 at 0.9 V (doc/records/pump_offset.txt). The loop bench at ss_hot locks, with its settling run +0.049 ns off after 113 cycles (doc/records/loop_bench_ss_hot.txt). The cost is the steered current itself: the enabled pump draws 170 uA from vdd at all times, against 20 uA idle before. The dump node is still 30 mV above vctrl at 0.45 V, because the follower's tail runs out of headroom there, and the pump table at that point reads +4 fC.

The pump's inputs now carry only the steering gates and two inverters, so up rises sooner at the pump. In the model bench's pump run the overlap of up and dn at the pump is 305 to 337 ps at tt, 437 to 483 ps at ss_hot and 220 to 251 ps at ff_cold, inside the plan's 200 to 500 ps, which answers the short overlap noted above (signoff sim model, build/signoff/model_<corner>, schematic). The pfd's width gain for 50 ps is 1.19 to 1.27 at tt, ss_hot and ff_cold (benches/blocks_divpfd.py pfd, schematic), where it was 1.33 at ff_cold with the old pump.

Pump offset and up/down mismatch under fixed-seed mismatch
----------------------------------------------------------

With the kit's mismatch on, the current-steering pump's aligned charge at code 1 spreads by about 1.5 fC rms at tt and 2.3 fC rms at ss_hot. The static phase offset then reaches 79 ps at tt and 111 ps at ss_hot as abs(mean) + 3 sigma, against the 50 ps that half the loop bench's 100 ps window allows, and the worst of 30 seeds is -69 and -86 ps (doc/records/pump_mismatch.txt, schematic). At ss_hot one seed is over the 5 fC aligned-charge limit. The up/down mismatch is 3.9 and 4.0% rms, and 4 and 3 of 30 seeds are over the 5% limit. By device area the mismatch is set by the bias references (MR1, MR3 and MR5, five units each), and the aligned charge follows it with about 0.4 fC per uA. That accounts for a quarter of the charge's variance, and the rest comes from timing and threshold mismatch in the pfd, the steering pairs and their inverters, and the follower, which the run does not separate. The circuit has not been changed yet. Larger references would cut the current term, and a run with the follower and the steering devices enlarged one at a time would show which of them sets the rest.

qdiv layout: well notches beside the pfet gate heads
----------------------------------------------------

The first drawing of qdiv failed the n-well spacing rule (nwell.2a, 1.27 um) in both Magic and the KLayout deck, and Magic's hvi.5 at the same places. The device generator draws an n-well around each pfet that bulges out by 0.19 um around its gate heads, while the row's own well stopped 0.2 um beyond the diffusion, so the bulges of neighbouring devices left notches narrower than 1.27 um. The two pfet row wells now reach 2.4 um from the device centres, past every bulge (extracted layout, signoff run signoff/qdiv.toml --only drc).

qdiv layout: via stacks on the output nfet heads
------------------------------------------------

Metal1 spacing failed where a via stack sat on an output-stage nfet gate head. The stack's m1 pad was 0.32 um tall and came within 0.115 um of the drain strip below the head, and at x = ±2.72 um that strip is the output itself. The stacks now sit 0.03 um higher on pads 0.26 um tall and 0.32 um wide, which leaves 0.175 um.

qdiv layout: latch gate heads under the m1 minimum area
-------------------------------------------------------

The latch's data gates are joined from the pfet to the nfet on li, so their heads kept only the generator's m1 pad of 0.29 x 0.23 um, under the 0.083 um² minimum. The pads were first grown about their centres, which broke m1 spacing to the drain strips by 0.015 um, and now grow away from the diffusion to 0.29 um square.

qdiv: I-to-Q spread under mismatch on the extracted layout
----------------------------------------------------------

With the extracted layout in place of the schematic, the qdiv block check (benches/blocks_quad.py --mismatch 30, tt, ck at 1.0 GHz) gives an I-to-Q error of 0.96 degrees rms over 30 seeds, with a worst seed at 2.38 degrees, against 0.71 degrees rms and 1.44 degrees worst for the schematic without wire loads (doc/records/qdiv_extracted_quad_tt.txt). The systematic part of the layout is 0.15 degrees, so the spread is device mismatch in the latches and output stages, widened by the drawn loads (about 14 fF on each latch node, 10 fF on each output and 13 fF on each clock). One seed in 30 is therefore over the 2 degrees that the qdiv_alone row allows. The device sizes have not been changed. Larger latch and output devices would narrow the spread, and the qdiv_alone bench will show whether its own drive and load give the same picture.

The quad deck found no operating point at ff_cold
-------------------------------------------------

With the kit's mismatch at seed 1 and ff_cold, the quad bench's first search run never started. Gmin and source stepping both failed, and ngspice's fallback, a 10 us transient with the ring running, was still going after seven minutes (benches/quad.py, schematic, run build/run/quad/seed1/ff_cold). The other 89 samples of the three corners were fine. A DC sweep of the supply on that deck showed the cause. vcobuf's first stage is self-biased at its threshold, so at DC the stages after it sit at high gain, and ck, ckd, the divider cell, qdiv and the output buffers all flipped state between neighbouring points of the sweep. Holding one ring stage apart and qdiv's master latch, as the block check did, was not enough.

The bench now holds vcobuf's zp and zn, ck, ckb and ckd, the divider cell's q and m, and all four qdiv latch nodes in one consistent logic state by .ic for the operating point, and lets them go when the run starts. All 90 samples of the three corners then reach their operating point, with the merged bank and with the whole bank, and the settled figures of seeds that converged before moved by under 0.001 deg. Note that an explicit op command ignores .ic, so the operating point has to be tried through tran. The quadrature benches also cut ngspice's fallback to 2 ps and fail the run on its note, so a missing operating point costs seconds instead of the time-out.

I-to-Q spacing under mismatch at ss_hot
---------------------------------------

With 30 fixed-seed mismatch samples at ss_hot on the schematic, the drawn block's own row (qdiv alone from kit inverters) read up to 2.31 deg against 2 deg, in 3 samples, and the quad bench's I-to-Q spacing read 3.12 deg against 3 deg in one sample (doc/records/quad_schematic.txt). At tt and ff_cold both rows hold, with 1.68 and 2.52 deg at tt. Two thirds of the quad bench's spread is the duty cycle of ck at qdiv's input, which the ring and vcobuf spread by 0.63% rms and which the divider turns into 1.76 deg per %. qdiv and the obufs add 0.88 deg rms in quad and 0.76 deg rms alone. The duty cycle at ss_hot holds, at 1.89% against 2%, but 1.3% of it is there without mismatch, a rise against fall difference of about 27 ps between ck and the pins. Nothing has been changed yet. The two terms come from vcobuf's self-biased first stage and qdiv's clocked latch devices, all at the kit's minimum length, and the drawn qdiv's wiring will add to them.

Duty cycle at ss_hot with the extracted qdiv
--------------------------------------------

With qdiv's extraction in the quad bench, the duty cycle at ss_hot reads 1.67 to 2.19% over 30 samples, and 4 of them are over 2% (CI run on 1f5b982, quad bench). On the schematic with estimated wire loads it was 1.89% worst. The mean is 1.86% and the spread only 0.13% rms, so the miss is the output path's own rise against fall difference at ss_hot, which the drawn output loads (about 10 fF on each of i, ib, q and qb) make larger, and not mismatch. tt and ff_cold hold at 1.05 and 0.36%. Nothing has been changed yet. Balancing the rise and fall of qdiv's output stage, whose nfets are 1.5 um against pfet stacks of 11.25 um, is the first thing to try.

qdiv: wider coupling nmos and latch pmos pulled the duty cycle low
------------------------------------------------------------------

With the output and coupling NOR nmos all at 3 um, the duty error on the schematic went from 0.59, 1.53 and 0.01% at tt, ss_hot and ff_cold to 1.29, 0.72 and 1.50%, with the outputs now high for less than half the cycle (qdiv_alone, nominal, doc/records/qdiv_matching.txt, attempt A). The coupling NOR's nmos fights the output pmos stack while the output rises, and at twice its old width it slowed that rise more than the wider output nmos sped the fall. The coupling data nmos went back to 1.5 um, and the output NOR nmos to one 3.75 um finger, which left 0.26, 0.46 and 0.68%. Doubling the latch input pmos then took another 1.2 to 1.5% off at every corner, because the latch nodes now rise faster than they fall. The output NOR pmos at 6.25 um fingers (and the coupling pmos, drawn in the same rows, at 6.25 um) restored it, with 0.07, 0.44 and 0.46% on the extraction of commit 145c735.

qdiv: I-to-Q spread at ss_hot above the aim after resizing
----------------------------------------------------------

After the resizing, the extraction meets the qdiv_iq_spacing row at tt with 1.20 deg worst over signoff's 30 samples, but at ss_hot 3 of 30 seeds read 1.52 to 1.67 deg against the 1.4 deg we aimed at for every corner (benches/qdiv_alone.py --seed 1..30 on the extraction of 145c735, doc/records/qdiv_matching.txt). The limit of the row is 2 deg and is held. The layout with 3.75 um latch pmos read the same at ss_hot (1.57 deg). On the schematic at ss_hot, with the same seeds in each attempt, the wider latch and output pmos cut the rms from 0.93 to 0.82 deg, but each seed keeps its sign and most of its size, and keepers twice as wide did not help (0.86 deg rms). Most of the remaining ss_hot spread is therefore not in qdiv's resized devices. It has not been traced yet. The bench's kit clock drivers and obuf are the candidates, and a run with each of them resized in turn on the same seeds would separate them.

vcobuf: the wider input stage moved the nominal I-to-Q spacing
--------------------------------------------------------------

With stage 1, its latch, foot and head three times wider, stage 2 and the second latch twice and the coupling MIM at 7 x 7 um (102 fF instead of 53), the quad bench (a scratch copy with probes on vcobuf's nets) read a nominal spacing error of 2.48 deg at ss_hot and 0.55 deg at tt, against 0.05 and 0.03 deg before (schematic, no mismatch). The chain itself was still symmetric. The bench starts from the operating point, and the ring's first swing kicks xp up and xn down by about 0.5 V through the coupling capacitors. The bias resistors pull them back with a time constant of about 2.7 ns in the wider chain, against 1.25 ns before, so at 8 ns, where the bench's window starts, xp still sat 22 mV above its settled level and xn 25 mV below it. That moved ck's duty cycle to 51.07% and ckb's to 49.71%. With the window started at 30 ns the same chain read 0.02 deg.

The bias resistors RP and RN are now 14 um long (15 kohm instead of 41 kohm at tt), which brings the time constant to about 1.05 ns, and the nominal spacing error reads 0.02 deg at tt, ss_hot and ff_cold (doc/records/vcobuf_matching.txt).

qdiv_alone: the kit's clock inverters widened the row
-----------------------------------------------------

With the resized qdiv, inv_2 into inv_8 gave ck 114 ps rises against vcobuf's 94 ps at tt, so the drive was changed to the kit's clock inverters, clkinv_2 into clkinv_8, whose edges (81 and 76 ps) and duty (50.7%) came closer. The row then read 1.88 deg over signoff's 30 samples at tt against 1.20 deg with inv_2 into inv_8 (signoff run signoff/qdiv.toml on b5658ff, extracted). The clock inverters are built of 0.42 um nfets, whose threshold mismatch skews ck against ckb by more than the edge shape gains. The drive is inv_2 into inv_8 again, and every drive tried is in doc/records/qdiv_alone_drive.txt.

The loop bench passed its 40 minutes at ff_cold
-----------------------------------------------

With the bench time-outs set at three times the CPU table's figures, a run of the loop bench at all three corners (signoff sim signoff/ditra.toml loop, with the quad and qdiv runs beside it) took 35 and 28 minutes of CPU at tt and ss_hot, and at ff_cold it had not finished its ten transistor cycles after 40 minutes, so lock_corners, model_agreement, ref_spur and power gave no value there. Every part of the bench ran 2.3 to 3.4 times longer than in the table, the block measurements and the settling run as much as the transistor run, so the machine and not the larger vcobuf and qdiv set the time. The loop bench now has 120 minutes and its own runs 60 each.

Pinned quadratic misplaced Kvco/f across the window
---------------------------------------------------
The tuning fit was a quadratic pinned at vmid through 0.45, 0.65, 1.15 and 1.35 V. The ring's Kvco/f has its minimum near vmid and rises on both sides, so at ss_hot the quadratic gave Kvco/f 9.6 and 10.7% above held-out points at vmid and 5.2 and 5.8% below them at vwl, in the two tuning bands. Its rows read bw_max 2.28 MHz and bw_min 1.61 MHz. The settling run's behavioural oscillator took the model's own law, so model_agreement could not see the misfit. The fit now keeps every measured point and the model runs the monotone cubic through them, with Kvco/f as its local slope, and the model bench adds points at vmid +- 0.1 V and checks the slope against held-out points. The cubic misses them by 1.5% at vmid and 0.9% at vwl, and the rows read 2.40 and 1.65 MHz. The settling run's oscillator now follows the measured points themselves. At tt, model_agreement reads 4.0%, and it would reach its 20% only with a slope about 40% off (model bench at ss_hot and loop bench at tt, schematic, records/kvco_fit.txt).

A reference gap in the band search left the PLL in cal_fail
-----------------------------------------------------------

The watchdog was armed by the pump's running state, so during the band search a stopped reference was never seen. A gap of 140 ns inside the count of the band just slow of the target let the fb_clk count run on while the reference count stood, the band read fast, and the search ended on the band below, 4.7% off, with no lock. A 1 us gap in the first trial at N = 20 ended on band 15, and no 1 us gap anywhere in the search raised lol (logic bench on the logic of f9546af, doc/records/logic_gaps_old_logic.txt). The watchdog is now armed whenever enable is high and stops the sequence from any state. A window in which one reference cycle adds more than 3 fb_clk edges is refused and counted again, and under auto_relock a failed search runs once more before cal_fail stands. Every gap case locks within 3.1% of the target now (doc/records/logic_bench_gaps_and_races.txt).

The lock-time row was not the worst case
----------------------------------------

The RTL loop moved the reference phase only once the search had ended, so every search counted from the same phase, and it ran N = 13 and 20 only. The 200-cycle tie-break, which adds 4 us, was therefore reached only where that one phase happened to give a tie, and the row read 16.1, 16.1 and 12.1 us at tt, ss_hot and ff_cold (CI run on a9a5096). The 16 phases are now set at reset release at every N from 13 to 20, and the row reads 16.18 us at every corner, with the tie-break at N = 13, 17 and 15 at tt, ss_hot and ff_cold (model bench, schematic, CI run on c8a4c91).

The last band step went through the filtered gate
-------------------------------------------------

The band output flop moved one cycle after filt_byp fell, so the last band step of the search reached the oscillator through the fixed share's gate filter. The model took 79% of that step as lagging for 33 us, and at tt, N = 13 from 125 C, the loop locked with vctrl at 1.15 V against 0.87 V settled. The model was also wrong about the share, because the bench's own filter deck shows the tail current stepping at once with only a few percent lagging. The sequencer now sets the last band with filt_byp high and lowers it two cycles after the band output steps, and the model takes the lagging share from the fitted filter step (band_step_slow_share, -3.8% at every corner). vctrl at lock now matches its settled value within 4.6 mV at every corner (model bench, schematic, CI run on c8a4c91).

The logic bench could not fail on two of its slips
--------------------------------------------------

tracker_direction expected the drift sign of the nominal parameter set, so a correct tracker would fail it with a corner's fit, whose drift can have the other sign. Icarus also has no metastability, so a watchdog built on a single toggle bit passed moving_phase_offset. The tracker cases now judge each bank step by the window flag the logic held before it, with drift of both signs, and the harness lets a first synchroniser flop whose D input changes within 100 ps of its clock edge take either value, from a fixed seed. The toggle-bit watchdog now fails 14 of the 27 cases (doc/records/logic_bench_toggle_bit.txt).

PFD reset pulse past 500 ps with the kit cells' junctions
---------------------------------------------------------

Once the kit cells were simulated from capacitance-only extractions of their own layouts, the reset pulse of the PFD built from two dfrbp_1 flops, an a21oi_4 and buf_8 outputs grew from 303 to 336 ps to 427 to 459 ps at tt (blocks_divpfd pfd, run build/run/divpfd/tt before the change), 612 to 654 ps at ss_hot and 308 to 337 ps at ff_cold (the same bench on the kit-flop PFD). In the kit flop RESET_B lifts the slave node through a 0.42 um pmos and Q follows through its inverter, and every node on that path now carries its drain and source junctions. The a21oi was already the only stage we had added, so there was nothing left to shorten. The same flops also set most of the pump's static offset under mismatch, because every device in them is 0.42 um or less, and the kit's _2 and _4 flops widen only the output inverters.

The PFD is now drawn at transistor level. Each side has a small arm latch, a set NAND with 2 um nmos and an output latch whose 2 um reset nmos clears q in one stage, and the reset gate is followed by three inverters. The first two are 0.22 um long, which sets the pulse. The reset pulse is now 295 to 315 ps at tt, 393 to 419 ps at ss_hot and 228 to 242 ps at ff_cold, and 228 to 419 ps over the four crossings as well (blocks_divpfd pfd, schematic with extracted kit cells, doc/records/pfd_reset.txt).

Phase window's inner threshold past 30% at ss_hot with the kit cells' junctions
-------------------------------------------------------------------------------

With the kit flops and gates of phwin read from their extractions, ph_in's threshold at ss_hot moved from 1.84 ns to 1.95 ns on the kit-flop PFD, exactly at the 30% limit, and to 2.05 ns (+36.7%) on the transistor PFD, one sweep step later. tt moved from 1.45 to 1.55 ns and ff_cold from 1.15 to 1.25 ns, and ph_out at ss_hot from 7.38 to 7.63 ns (blocks_phwin, schematic with extracted kit cells). The flops' D and clock nodes carry their junctions now, and at ss_hot the short ramp needs longer to pass the D threshold before the clock edge. R1 went from 66 to 61 um and R2 from 105 to 100 um, which puts ph_in at 1.15, 1.45 and 1.85 ns (-23.3 to +23.3%) and ph_out at 4.88, 5.88 and 7.37 ns at ff_cold, tt and ss_hot (doc/records/phwin_thresholds.txt). R1 at 58 um was too far, with ph_in at 1.05 ns at ff_cold.
Pump follower out of headroom below 0.9 V
-----------------------------------------

The dump-node follower was an lvt nmos pair with an lvt pmos mirror on an 80 uA tail of 40 source fingers (L = 2.25 um, W = 0.56 um). Those fingers need more Vds than vctrl minus the pair's Vgs leaves at the low end. With the pump enabled and idle at code 3, the tail was out of saturation by 283 mV at 0.45 V and 171 mV at 0.65 V at ss_hot and carried 21 uA of its 80, so the dump node sat 32 mV above vctrl. At ss, -40 C, 1.71 V it was 132 mV out at 0.65 V, carried 4 uA at 0.45 V, and the dump node sat 44 mV high (scratch DC sweep of the idle pump with the follower's operating points, schematic, runs build/scratch/diag_a_ss_hot_3 and diag_a_ss_cold_3). At codes 2 and 3 the pump current was above the tail even where it was saturated. An aligned comparison at code 3 and 0.45 V then left +5.31 fC at ss_hot, against +2.52 fC with the follower replaced by an ideal copy of vctrl (the pump check's aligned instance with one settling and one counted cycle, runs build/scratch/al_old_ss_hot and al_oldideal_ss_hot).

The follower now has a pmos half beside the nmos one, as winc does. An lvt pmos pair (MB1, MB2) in its own well on a 120 uA tail of 60 source fingers from ibias, with an lvt nmos mirror (MB3, MB4), drives the same dump node, and the nmos half's tail went to 120 uA as well, so either half alone carries the 108 uA of code 3. The nmos half's pair and mirror were scaled with its tail (24 and 12 fingers), which keeps each mirror finger at 5 uA. At 0.45 V at ss_hot the pmos tail now keeps 522 mV of margin and the dump node sits 13.0 mV above vctrl (9.9 mV at ss, -40 C, 1.71 V), and the aligned charge at code 3 is -0.21 fC (runs build/scratch/diag_n1_ss_hot_3, diag_n1_ss_cold_3 and al_n1_ss_hot). The two tails add 160 uA at 1.8 V, about 0.29 mW.

Pump charge at 1.35 V from the follower's offset
------------------------------------------------

At 1.35 V only the nmos half of the follower works, and its mirror output MA4 has 0.375 V across it at ss_hot, 27 mV above its saturation voltage. The pair then runs 45 uA against 38 uA, and the dump node holds 15.1 mV below vctrl (14.6 mV at ss, -40 C, 1.71 V, code 3, idle, runs build/scratch/diag_a_ss_hot_3 and diag_a_ss_cold_3). Every steering edge moves cu and cd by that difference, and the charge goes to vctrl. The aligned comparison at code 3 and ss_hot read -1.54 fC at 1.35 V, and +0.07 fC on the same deck with an ideal follower (runs build/scratch/al_old_ss_hot and al_oldideal_ss_hot), so the follower's offset is the cause. That deck gives 0.09 to 0.11 fC per mV of dump-node offset at the two ends of the range.

Scaling the mirrors with the 120 uA tails kept MA4's margin where it was, but did not remove the offset. With the pmos half off, the nmos half still has to carry the pump's own net idle current (about 2 uA at 1.35 V) and the pmos half's mirror error (MB4 11 uA against MB3 9 uA), so the dump node stays 15.1 mV low. Mirrors of 24 and 48 fingers gave -11.4 and -9.2 mV, and 24 or 48 fingers at L = 2 um gave -14.0 and -10.4 mV (runs build/scratch/diag_v24_ss_hot_3, diag_m48_ss_hot_3, diag_l2_ss_hot_3 and diag_l2w_ss_hot_3). The wider mirror moved the charge at 1.35 V the wrong way in the aligned deck (+1.89 fC against +1.16 fC, run al_v24_ss_hot), because the wider steering pairs (below) now leave a positive charge there. The cell keeps the 12-finger mirrors. The offset at 1.35 V is still open. A follower with more gain at the high end, such as one folded output stage for both halves, might reduce it, but it has not been tried.

Wider steering pairs moved the aligned charge
---------------------------------------------

With the steering pairs four times wider (16 fingers) for matching, the aligned charge at code 3, ss_hot, read -1.38 fC at 0.9 V with the nmos pair driven by inv_8, and -0.08 fC with the old inv_4. At 1.35 V the same two drives gave +1.16 and +2.48 fC, and at 0.45 V -0.21 and +0.41 fC (runs build/scratch/al_n1_ss_hot and al_vA_ss_hot). The inv_8 keeps every point of that corner and code inside 1.5 fC, so the cell uses it. At tt and at the lower codes, though, the pump check reads -3.5 to -3.9 fC at 0.65 and 0.9 V at codes 0 and 1 (build/run/pump/tt), and inv_4 only brings code 1 to -3.12 and -2.55 fC. With the steering pairs back at 4 fingers and inv_4, the same deck gives -0.25 and -0.37 fC at code 1 (runs build/scratch/al_vA_tt and al_vS_tt), so the wider pairs themselves set the charge. The likely cause is their channel and overlap charge, four times larger, which the pmos and nmos pairs no longer cancel, but that was not separated. The wider pairs also doubled the charge's spread under mismatch (doc/records/pump_mismatch.txt). The pairs went back to 4 fingers on inv_4. The pump check at tt then reads +0.31 to +0.74 fC at 0.9 V at every code, and what is left over the 1.5 fC target at 0.45 and 0.65 V follows the follower's static offset (doc/records/pump_offset.txt).

The aligned deck needs 10 ps steps
----------------------------------

On the same aligned deck at code 3 and ss_hot, a 20 ps step limit moved the charge by up to 0.57 fC (at 0.45 V) from the 10 ps run, and a 50 ps limit by 2.8 fC (runs build/scratch/al_s20_ss_hot and al_s50_ss_hot). The pump check keeps its 10 ps limit, which makes one code of its pulse grid cost about ten minutes of CPU. A run at 5 ps was not made, so the 10 ps figures can still carry an error of a few tenths of a femtocoulomb.
PFD reset pulse too long at the slow crossings
----------------------------------------------

At the ss_cold crossing the PFD's reset pulse read 592 to 631 ps against the block check's 200 to 500 ps, and the gain over a 50 ps lead read 1.36 against 1.3. At ss_rc_low (ss, 125 C, 1.71 V, low R and C) it read 612 to 654 ps (benches/blocks_divpfd.py refbuf pfd tspc ends, schematic with the kit cells from their extractions, doc/records/crossings_ss_cold.txt and crossings_ss_rc_low.txt). The same check read 438 to 481 ps at ss_hot in doc/records/pfd_reset.txt, but that run simulated the kit cells from their plain SPICE, without junctions. The PFD holds no kit resistor or capacitor, so the passive corner should not move it, and the extra 130 to 170 ps more likely comes from the extracted cells' junctions than from the crossing. The PFD was not run again at ss_hot with the extracted cells, so this is not shown. The loop still locked at ss_cold, where the loop bench's own measurement read 636 ps. The kit-flop PFD was then replaced by the transistor-level PFD of the note above, and `make crossings` on it reads 367 to 388 ps at ss_cold, 290 to 312 ps at ff_hot_low, 393 to 419 ps at ss_rc_low and 228 to 242 ps at ff_rc_high (doc/records/crossings_*.txt, schematic with extracted kit cells).

The loop bench gave no model comparison at ss, -40 C, 1.71 V (open)
--------------------------------------------------------------------

At the ss_cold crossing the loop bench's settling run locked (settle 1.18 us, peak -2.00 ns, no slips) and the ten-cycle run counted 20 on every cycle with vctrl moving against the offset, so locked read 1. The V-to-I fit found no description with up to two doublets. Its note reads that the tail current's phase leads a pole at 256 MHz by 422 ps of delay (421 and 457 ps with one and two doublets), so step_error_pct was not given and model_agreement has no value at that crossing (doc/records/crossings_ss_cold.txt). At ff_hot_low the same bench read step_error_pct 2.9%. On the transistor PFD and the complementary follower the crossing run gives the same note at ss_cold (422 ps) and 1.3% at ff_hot_low. On the changed V-to-I of the bandwidth note below it gives 521 ps at ss_cold and 1.4% at ff_hot_low, and the model bench at ss_cold gives no phase margin for the same reason. The fit takes the pole from the -3 dB point, so a response whose phase lags less than that pole implies reads as a negative delay, but the cause at ss_cold was not looked into.

Window comparator's high hysteresis at ff, 125 C, 1.71 V (open)
---------------------------------------------------------------

At the ff_hot_low crossing the pump check reads the high comparator of winc tripping at 1.1512 V rising and 1.1487 V falling, 2.5 mV of hysteresis against the check's 10 to 40 mV, while the low comparator keeps 23.9 mV (benches/blocks_pump.py, doc/records/crossings_ff_hot_low.txt, schematic with extracted kit cells). At tt both read 20 to 21 mV. The trip points themselves stay within 1.2 mV of 1.15 V, so the window still works, but with 2.5 mV of hysteresis a slow vctrl near the edge can toggle win_hi, and the logic's window flag would see the chatter. The cause was not looked into.

The Q route detour is no longer caught (open)
---------------------------------------------

Once qdiv_alone's clock drive went to inv_4 into inv_8, matched again to vcobuf's edges with the kit cells' junctions, the planted fault q_route_detour (6.2 fF more on q) read 1.59 deg worst over the 30 samples at tt, against the row's 2 deg, where the clean layout reads 1.03 deg (signoff's fault check in the CI run on cc236da, extracted layout). The old drive, inv_2 into inv_8, reads 1.83 deg on the clean layout with the junctions, and it was not kept for the sake of the fault. The fault stands on signoff/pending (qdiv:faults:q_route_detour). A detour that the row must catch, or a row with the margin to catch this one, is still to be chosen.

Loop bandwidth under 1.5 MHz at ss, 125 C, 1.71 V with low passives
--------------------------------------------------------------------

At the ss_rc_low crossing the model bench read bw_min_mhz 1.28 at N = 20 with vctrl at vwh (1.10 V), against the specification's 1.5 MHz, while bw_max_mhz read 2.55 at N = 13 and vwl (make crossings on 4095b4d, doc/records/crossings_ss_rc_low.txt of e415b41, schematic with extracted qdiv and kit cells). Kvco/f at the N = 20 lock point was 0.084 per V, against 0.119 at ss_hot. The crossings had not run the model bench before, so bandwidth was never computed where the passives cross the transistors.

The cause is in the V-to-I. Its two halves are placed by vrl and vrh, which the reference current sets across a resistor string, so both scale with the reference's voltage: vrl read 0.50 V at ss_cold, 0.60 V at tt and 0.73 V at ss_rc_low, and vrh 1.39 V there. The control window is a fixed share of the supply, so at ss_rc_low the upper half only began above vwh. A DC sweep of bias and vco_dac into a 1.3 V ring top (scratch deck, band 0) gave a relative gain dI/dV / I of 0.21 per V at vwl and 0.15 at vwh at that corner, against 0.24 at both at tt. The V-to-I share's units (4.5 by 0.5 um) also lost slope at the corner's 100 uA a unit: the same sweep gave 0.126 per V at 1.35 V with a 1.3 V ring top and 0.151 with 1.0 V.

Placing vrl and vrh at fixed shares of the supply was tried first in the scratch sweep and made it worse, because the halves' spans still scale with the reference: the cold corners opened a gap between the halves, where the relative gain fell to 0.13 per V at ss_cold and ff_cold and 0.09 at ff_rc_high, and the upper half at ss_rc_low then met the share's lost slope (0.12 per V at vwh). A string centred on half the supply with its span on the reference was no better at ss_rc_low (0.13 to 0.15 per V over the window).

The string stays on the reference. RA went from 13.75 to 12 um, which starts the upper half as the lower one levels off, and RN from 5.2 to 4.5 um, because the tail current is larger where the upper half works. The share's units went wider, with the copy diode scaled to keep four units. Three sizes were run with the model bench outside signoff on the changed schematic (scratch checkout, build/run/model/<corner>, schematic with extracted qdiv and kit cells):

- 9 by 0.5 um met the bandwidth at ss_rc_low (1.75 to 2.54 MHz) and tt, but the osc bench put the V-to-I pole at 68.0 MHz at ss_rc_low, under the 70 MHz of DR-15.
- 6.75 by 0.5 um met the bandwidth at all seven corners and crossings (1.68 MHz lowest at ss_rc_low, 2.80 MHz highest at ff_rc_high), but the pole fell to 64.4 MHz at ss_hot.
- 5.4 by 0.4 um put the pole at 84.8 MHz at ss_hot and the bandwidth at 1.62 to 2.75 MHz, but at ff_rc_high the V-to-I fit then found no pole and delay (the phase leads a 281 MHz pole by 389 ps), so the model gave no phase margin there.

The cell keeps 6.1 by 0.45 um: the pole is 73.8 MHz at ss_hot, and the model bench reads 1.63 to 2.58 MHz at ss_rc_low, 1.86 to 2.53 at ss_hot and 1.97 to 2.78 at ff_rc_high, with at least 62.5 degrees. The figures at every crossing on the committed cell are in doc/records/crossings_*.txt. What is left of the spread is mostly the ring itself. At ss_rc_low its frequency follows the tail current with a slope of about 0.7 at 650 MHz and 0.55 at 1 GHz (Kvco/f over the relative gain of the DC sweep), so Kvco/f at N = 13 stays about a quarter above N = 20 at the same vctrl.

Loop bench alignment gave up on its short probe
-----------------------------------------------

On the changed V-to-I the CI run on 439629e failed the loop bench at ss_hot before its ten transistor cycles. The alignment run, 60 ns with the pump off, put the divider's feedback edges at 21.1, 41.1 and 61.1 ns, since the first edge comes 20 ckd periods after the ring starts, and the bench stopped on two edges instead of trying its 100 ns probe, which it held only for unsettled periods. The bench now takes the longer probe in both cases, and still fails if that one holds fewer than three edges 20 ns apart (tests/test_loop_bench.py). The loop bench at ss_hot then read lock, 2.2% against the model, -54.2 dBc and 10.2 mW (signoff sim on 43994ea's loop bench, schematic with extracted qdiv and kit cells), and the CI run on 43994ea passed.
