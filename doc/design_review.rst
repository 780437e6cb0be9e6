Design review
=============

The plan was reviewed against the specification before design work began, by working concrete cases through it. Each finding below holds a failing case that was shown, the fix taken into the plan, and the test or run that covers it. A second reading of the plan (cases R2-1 to R2-4) added cases on start-up, register writes, relock and the phase detector, the review of the first closed loop on transistors added DR-20 to DR-29, the review of the drawn qdiv and its quadrature path added DR-39 to DR-43, the review of the logic and the model added DR-30 to DR-34 and, on the pump, DR-35 and DR-37, a third reading of the changed plan added R3-1 to R3-5, and the model bench at the crossings added DR-44. The status column says whether that test exists in this repository now.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - DR-1
     - The crossover was sized at 2.1 MHz, which puts the closed-loop -3 dB point at 2.7 to 4.9 MHz over the gain spread.
     - high
     - Bandwidth is the -3 dB point of the sampled model's jitter transfer. Kvco/f = 0.15 per V, Icp = 72 uA, R = 16 kohm, C1 = 36 pF, C2 = 1.5 pF.
     - Model bench rows bandwidth_low and bandwidth_high at N = 13 to 20 at every corner; unit test on a second-order loop in tests/test_model_linear.py. Built.
   * - DR-2
     - A ring at -90 dBc/Hz at 1 MHz integrates to over 11 ps at N = 13 at ss_hot, and the current chain's own noise was left out.
     - high
     - The whole oscillator, current chain included, must reach -95 dBc/Hz at tt and -93 dBc/Hz at ss_hot. Jitter is taken at the worst N.
     - benches/oscnoise.py (.noise over the cycle and the ISF with the whole current chain) feeds the model bench's jitter row at every corner; jitter integrator and ISF tests in tests/test_model_jitter.py and tests/test_phase_noise.py. Built.
   * - DR-3
     - C2 left out about 0.2 pF of the vctrl node, which costs phase margin at ss_hot.
     - medium
     - C2 is the whole vctrl node, and the drawn MIM is C2 less the measured node capacitance.
     - The pump block check and the model bench measure the vctrl node by .ac with cp, winc and lf attached, and the model bench takes margin and bandwidth at vwl and vwh. Built.
   * - DR-4
     - A five-step search that ends at band 0 never counted band 0.
     - medium
     - After five steps, the result and its upper neighbour are counted if they were not, and the nearer is kept.
     - Logic bench cases below_band_0, between_bands_nearer_0, between_bands_nearer_1 and above_band_31. Built, passing.
   * - DR-5
     - A search judging at vmid refuses frequencies that the oscillator rows count as covered.
     - medium
     - An end band is accepted when its count is within 3% of the target, and the bands are placed with margin.
     - Model bench lock_time at every N from 13 to 20 with the logic, from 16 phases set at reset; logic cases end_band_2pct_short and end_band_6pct_short. Built, passing.
   * - DR-6
     - Sixteen bank units cannot cover a 12% drift in the direction that adds capacitance.
     - high
     - 48 units, mid-code 24, unit step 0.9% to 1.6%.
     - Osc bench prints the unit step at codes 0, 24 and 48; the model bench ramps -40 to 125 C and back at N = 13 and 20 with the logic in the loop. Built.
   * - DR-7
     - Bands at 500 MHz to 1.3 GHz leave 2% to 3% of margin at the resistor corners.
     - medium
     - Kvco/f = 0.15 per V with overlap above 40% and bands spanning about 470 MHz to 1.5 GHz at tt.
     - Osc bench rows osc_low, osc_high and band_overlap at every corner (built).
   * - DR-8
     - A power-down that reaches refbuf stops ref_clk, so enable can never be written back.
     - high
     - refbuf is static CMOS with no bias and no power-down.
     - Unit test that refbuf has no pd port; logic cases cold_start_n13, cold_start_n20 and enable_toggle. Built, passing.
   * - DR-9
     - A lost reference leaves lock asserted with the outputs 10% low.
     - medium
     - A watchdog on fb_clk raises lol and stops the pump, and the V-to-I keeps a floor current.
     - Logic case reference_stop. Built, passing.
   * - DR-10
     - The transistor loop could pass 30 minutes a corner.
     - medium
     - The loop starts at preset codes and vctrl, runs 2.5 us, and writes the static bank as merged instances.
     - CPU table per bench in the README, taken from the CI run. Superseded by DR-26.
   * - DR-11
     - The varactor step depends on the ring's swing, which falls at the lowest band.
     - high
     - Unit step of 0.9% to 1.6% in the bands for N = 13 and N = 20 at every corner, sized for the lowest band.
     - Osc bench unit steps in both bands at every corner; model bench ramps at N = 13 and 20. Built.
   * - DR-12
     - Frequency grows as the 0.5 to 0.65 power of the tail current.
     - high
     - Offset weight and V-to-I gain set from the measured slope, ring supply node at most VDD - 0.3 V at band 31 at ss_hot.
     - Osc bench prints the slope and the ring supply at band 31 (built).
   * - DR-13
     - A plain inverter misses the lowest band's small swing at ff_cold.
     - medium
     - vcobuf has a self-biased or differential first stage.
     - Osc bench checks full-swing ck and ckd at band 0 (built).
   * - DR-14
     - A quad bench driven by vcobuf alone misses the ring's own skew.
     - medium
     - The quad bench runs ring and vcobuf into qdiv and obuf under mismatch, with the ckd tap balanced.
     - benches/quad.py runs bias, vco with its whole bank, the divider's first cell on ckd, qdiv and four obuf at 1 GHz, 30 samples a corner, on the extracted qdiv. With vcobuf and qdiv resized (DR-41 to DR-43) iq_spacing reads 1.24, 1.50 and 1.02 deg and duty_cycle 0.41, 0.74 and 0.69% at tt, ss_hot and ff_cold (signoff sim on cd577a7, doc/records/quad_resized.txt). Built, met.
   * - DR-15
     - A V-to-I pole at 37 MHz and 2 ns of loop delay eat phase margin.
     - medium
     - V-to-I pole above 70 MHz, carried in the sampled model with the loop delays.
     - The model bench fits the pole, vtoi_delay_s and the slow doublets from the tail current's .ac in the bands for N = 13 and N = 20, and carries them and the refbuf, divider and PFD delays into every model row. The osc bench prints the lowest V-to-I pole, 90.5, 75.3 and 108.4 MHz at tt, ss_hot and ff_cold (CI run on 4a65d2b, schematic). Built, met.
   * - DR-16
     - One input type cannot cover vctrl from 0.45 to 1.35 V at 1.71 V.
     - medium
     - PMOS-lvt input for the vwl comparator, NMOS-lvt for vwh, and a complementary V-to-I input.
     - Pump block check of winc thresholds at ss_hot and ff_cold (built). V-to-I curve in the osc bench (built).
   * - DR-17
     - Kit cells spread the PFD reset pulse by 1.85 times.
     - low
     - Reset window 200 to 500 ps.
     - Divider and PFD block check measures the reset pulse at every corner (built).
   * - DR-18
     - An exact count match can stall lock detection.
     - medium
     - Lock needs a count within one of 32.
     - Logic cases forced_count_one and forced_count_two. Built, passing.
   * - DR-19
     - A slow preset path leaves vctrl short of vmid at the first count.
     - low
     - The preset holds through reset, vmid is buffered, and the search starts after the start-up wait.
     - Pump block check measures the preset settling from 0 V; the model bench's lock_time starts from reset release. Built.
   * - R2-1
     - A bias filter below 10 kHz has not settled when the band search counts, so the search picks a band far too high.
     - high
     - The filter's resistor is bypassed until the search ends, and the band current's settling is measured in a start-up run from power-down.
     - Start-up runs of bias and vco_dac from both supply ramps and from a pd release (doc/records/bias_startup.txt: tail settled 1.48 to 1.66 us after pd falls); the logic waits 128 reference cycles (2.56 us) after reset and after enable rises before it counts. Built.
   * - R2-2
     - Writing N during the search leaves the loop on the wrong band with no flag and no relock.
     - medium
     - The whole sequence restarts when ndiv changes or enable rises.
     - Logic cases ndiv_write_in_search and ndiv_write_in_lock. Built, passing.
   * - R2-3
     - A relock keeps the used-up bank code, so the next heating can run out of bank.
     - medium
     - The bank returns to 24 before every search unless overridden.
     - Logic case heat_relock_cold_heat. Built, passing.
   * - R2-4
     - No signal carries the PFD's phase error to the lock detector, so the lock windows are never tested on transistors.
     - medium
     - A phase-window block takes up and dn and gives the logic two flags, simulated with both error signs at every corner.
     - The phwin leaf's block check (benches/blocks_phwin.py) at every corner, both signs (doc/records/phwin_thresholds.txt), and the model bench's phwin fit. Built.
   * - DR-20
     - The reference current followed the supply and half the V-to-I was referred to vdd, so the oscillator pushed 608 MHz/V against a Kvco of 146 MHz/V, and a 50 mV supply drop in lock moved vctrl past vwh.
     - high
     - A beta-multiplier reference with start-up and pd, the fixed share through a filtered DAC, the V-to-I through its own DAC copy with no branch referred to vdd. Pushing under 10% of f per volt.
     - The osc bench prints supply_pushing_pct_per_v in the bands for N = 13 and N = 20 at every corner (6.7 and 2.8 at tt, 5.0 and 1.9 at ss_hot, 9.0 and 7.4 at ff_cold, schematic, CI run on 4a65d2b). doc/records/loop_supply_step_tt.txt repeats the 50 mV drop in the transistor loop at tt: vctrl moved 6.8 mV, peak error 0.17 ns, on the current design. Built, met.
   * - DR-21
     - The current chain alone put 873 pA/rtHz on the 2.1 mA tail at 1 MHz, about -75 dBc/Hz, which sinks the jitter row.
     - high
     - Fixed share through a DAC with its gate filtered below 10 kHz, V-to-I through a DAC copy on the band bits, long unit sources.
     - benches/oscnoise.py gives the oscillator's phase noise by source and the tail noise, and the model bench prints both at every corner. At 1 GHz the whole oscillator reads -97.2 dBc/Hz at 1 MHz at tt and -98.6 at ss_hot against -95 and -93, with 57 and 42 pA/rtHz on the tail in the bands for N = 20 (CI run on 4a65d2b, schematic, estimate). Built, met.
   * - DR-22
     - With cp_en high and up and dn low the pump leaked 15 to 17 nA at ss_hot and 171 to 178 nA at ff, 125 C, 1.71 V.
     - medium
     - High-threshold up switches and held source nodes, under 10 nA enabled and idle at every corner and crossing.
     - benches/blocks_pump.py sweeps vctrl 0.45 to 1.35 V. The pump now steers always-on sources between vctrl and a dump node held at vctrl, and leaks at worst 0.004, 0.026 and 0.004 nA at tt, ss_hot and ff_cold and 0.030 nA at ff, 125 C, 1.71 V (doc/records/pump_idle_leakage.txt, schematic). The same cell leaves at most 1.2 fC on vctrl from an aligned comparison, where the earlier source-switched cell left -6.6 fC at ss_hot and held the loop 0.1 ns off (doc/records/pump_offset.txt). The model bench fits the enabled and idle leakage at every corner. Built, met. The other crossings wait for the crossing runs on signoff/pending (corner_crossings).
   * - DR-23
     - The divider's power-up edges left dn set, so with the reference leading by 2 ns the loop slipped a cycle and was still 0.42 ns off after 1.3 us.
     - medium
     - pfd_rst holds both PFD flops clear while the pump is off. The logic releases it on the falling edge of ref_clk, half a reference cycle after cp_en rises.
     - doc/records/loop_reference_leads_tt.txt: the transistor loop at tt with the reference 2 ns ahead locks (locked = 1, no slip). The PFD block check tests a stray edge held clear by pfd_rst (doc/records/pfd_reset.txt), and the model bench's lock_time is taken from the worst of 16 phases set at reset. Built, met.
   * - DR-24
     - The new reference had no temperature target, and a Vgs/R or constant-gm reference would drift past what the bank covers.
     - high
     - Drift at fixed codes under 12% from -40 to 125 C at every corner, bands placed from the new reference's spread.
     - The osc bench prints drift_pct in the bands for N = 13 and N = 20 at every corner (+4.7 and -1.2% at tt, +2.7 and -4.8% at ss_hot, +3.3 and -0.9% at ff_cold, schematic, CI run on 4a65d2b). The model bench ramps -40 to 125 C and back at N = 13 and 20 with the logic in the loop. Built, met.
   * - DR-25
     - A watchdog that samples ref_clk on fb_clk fires in lock, and a toggle bit fires about once in 250 cycles while the phase drifts through the flops' window.
     - medium
     - A 2-bit Gray count of ref_clk passed into the fb_clk domain through two flops, firing when it stays unchanged. We fire after 6 fb_clk cycles rather than 8, because 8 missed the 0.2 us lol limit at some fb_clk skews (doc/records/reference_stop_skew.txt).
     - Logic cases reference_stop and moving_phase_offset (10,000 locked cycles). Built, passing.
   * - DR-26
     - The whole transistor loop took 23 to 28 minutes a corner, and the new blocks add devices to every run.
     - medium
     - The loop bench uses the two runs: a settling run with the oscillator and dividers behavioural, fitted at that corner, and ten reference cycles of the whole loop on transistors started in lock. ``make loop`` keeps the whole transistor run as a record.
     - CPU table in the README, from the CI run. Built.
   * - DR-27
     - With enable low fb_clk stops, lol rises and, with auto_relock, a search runs on a stopped oscillator and ends in cal_fail.
     - low
     - While enable is low the sequence holds at its first step with lock clear and the detectors idle.
     - Logic case enable_toggle. Built, passing.
   * - DR-28
     - The pump's gain near zero phase error was never measured.
     - medium
     - The model takes the pump's charge against up - dn width over -1 to +1 ns at three control voltages at every corner.
     - The model bench prints the pump tables and the fitted gain near zero (pump_gain_a_0 to pump_gain_a_2) at every corner. Built.
   * - DR-29
     - The later divider cells were dynamic to shorten the loop run.
     - low
     - Three static CMOS divide-by-2/3 cells after the TSPC first cell, each of two pass-gate master-slave flops whose storage nodes are held by keepers in both clock phases.
     - benches/blocks_divpfd.py counts every N exactly at every corner, at 1.4 GHz at ss_hot, from four start states, and after the clock stops for 10 us at 125 C at either level (doc/records/divider_static.txt, schematic). Built, met. The two findings that stood open, the 160 transistors against a budget of 130 and the TSPC first cell's leak while the clock is stopped, are closed under DR-38.
   * - DR-30
     - The watchdog was armed only while the pump ran, so a reference that stopped during the band search corrupted a count unseen, and 4 of 10 gaps placed in the search ended in cal_fail with no lock and lol low, auto_relock set.
     - high
     - The watchdog is armed whenever enable is high, and a lost reference stops the sequence from any state, raises lol and restarts it under auto_relock. Without auto_relock the sequence stops and holds until an ndiv write or a rise of enable.
     - Logic cases long_gaps_in_search_n13 and long_gaps_in_search_n20 (1 us gaps in the settle, the first trial, the tie-break extension, LAST_BAND and FILTER) and long_gap_without_relock, each locking or holding as it must. On the logic before the fix every one of these cases fails (doc/records/logic_gaps_old_logic.txt). Built, passing.
   * - R3-1
     - A reference gap shorter than the watchdog's wait still corrupts a count, and a band read fast ends the search on the wrong pair.
     - high
     - A count window in which one reference cycle adds more than 3 fb_clk edges is refused and counted again, a fourth refusal in one search fails it, and with auto_relock a failed search runs once more before cal_fail stands.
     - Logic cases gaps_in_candidates_n13 and gaps_in_candidates_n20: gaps of 40, 100 and 140 ns inside the near-target band's count, the band above and the tie-break count, all locking within 3.1% of the target (doc/records/logic_bench_gaps_and_races.txt). On the old logic the 140 ns gap in the near-target count ended on the band below, 4.7% off, with no lock. below_band_0, above_band_31 and end_band_6pct_short still set cal_fail, after two searches. Built, passing.
   * - R3-2
     - Under signoff the kit gates came from the kit's SPICE before any extraction, so the reset path would be tuned on one view and signed off on another.
     - high
     - The kit cells get signoff's [[cell]] key with parasitics = "c", the benches outside signoff build the same netlist, and the model bench's pump run loads up and dn with the loop's 7 fF routes, as the block check does.
     - Every transistor bench in signoff/ditra.toml lists the kit cells, and qdiv_alone in signoff/qdiv.toml its two drive inverters, so signoff puts their extractions first in the run's netlist. benches/sim.py keeps the first definition of each subcircuit of that netlist, drops the kit's plain copies that each leaf's part still carries, and fails a run whose kit cell is missing or whose first copy is not the extraction. Outside signoff it builds the same netlist from build/extracted, which `make netlists` fills through signoff extract (tests/test_sim_netlist.py). The PFD: the model bench's pfd_reset_s (the held-clear time) against the block check's median is -0.6%, -0.2% and -1.2% at tt, ss_hot and ff_cold, and the shortest and longest overlaps agree within 1.2% (model bench's delay and pump runs alone, doc/records/pfd_reset.txt, schematic with extracted kit cells). Built, met within 2% for the PFD.
   * - DR-31
     - The 16 starting phases were applied after the search, so the phase of the first count never varied and the row was not the worst case.
     - medium
     - The phase is set at reset release.
     - lock_time in the model bench is the worst over 16 phases set at reset (see R3-4).
   * - R3-4
     - The RTL loop ran N = 13 and 20 only, while the tie-break falls at whichever N puts the target between two bands.
     - medium
     - 16 phases at reset at every N from 13 to 20, about 30 to 40 CPU seconds a corner on this machine.
     - The model bench prints lock_time with the N and phase of its worst case: 16.18 us at N 13 (phase 13/16) at tt, N 17 (0/16) at ss_hot and N 15 (3/16) at ff_cold, against the 20 us limit (model bench on the schematic, CI run on c8a4c91). Built, met.
   * - DR-32
     - The band output changed one cycle after filt_byp fell, so the last band step went through the fixed share's filter, and the model held back 79% of it for 33 us where the bench's filter deck shows a few percent lagging.
     - medium
     - The last band is set while filt_byp is high (state LAST_BAND), and filt_byp falls two cycles after the band output steps. A band step with filt_byp low leaves band_step_slow_share of it, fitted from the filter deck's slow step (-3.8% at every corner, band 16 to 17), in place of the fixed share.
     - The model bench prints vctrl at lock against its settled value for each ramp start: 0.9330 V against 0.9330 V at tt, N = 13 from 125 C, where the review saw 1.15 V against 0.87 V, and the worst gap is 4.6 mV at ss_hot (ramp_start_gap_mv, model bench on the schematic, CI run on c8a4c91). The ramps start from the search's own band and the vctrl the loop settles to. Built.
   * - DR-33
     - tracker_direction expected the nominal set's drift sign and would fail a correct tracker with the tt fit, and a toggle-bit watchdog passed moving_phase_offset because Icarus has no metastability.
     - medium
     - The tracker is judged by the window: each bank step must go toward the flag the logic held before it. Drift cases run with +10% and -8%. The harness lets the first flop of every synchroniser take either value, from a fixed seed, when its D input changes within 100 ps of its clock edge.
     - Logic cases tracker_drift_up and tracker_drift_down, and the faults tracker_wrong_way and toggle_bit_watchdog in signoff's fault check. The toggle-bit watchdog fails 14 of the 27 cases (doc/records/logic_bench_toggle_bit.txt), tracker_wrong_way 4. Built.
   * - R3-5
     - A random capture on every near edge would fail a correct watchdog, since in lock the two clocks' edges fall within 100 ps on every cycle.
     - medium
     - Only a bit whose D input changes inside the 100 ps window resolves at random.
     - Harness checks in tests/test_cosim.py with every fb_clk edge on a ref_clk edge for 4096 windows: the Gray sample steps by 0, 1 or 2 a cycle and never stands for more than two samples, while with the toggle-bit patch it stands for six or more and lol fires. A step of 2 is the old value followed by the new, so the plan's "0 or 1" cannot hold under this capture. Built.
   * - DR-34
     - The quadratic pinned at vmid missed the measured Kvco/f by about +10% at vmid and -5% at vwl at ss_hot, and the settling run used the model's own law, so model_agreement could not see it.
     - medium
     - A monotone piecewise cubic through every measured point (0.45, 0.65, vmid - 0.1, vmid, vmid + 0.1, 1.15 and 1.35 V), with Kvco/f as its local slope, and the settling run's oscillator follows the measured points of its band.
     - Unit tests on f = a + b v + c v^3 in tests/test_model_fits.py. The model bench checks the fitted slope against held-out points 40 mV either side of each point: at ss_hot the cubic misses by +1.5% at vmid and -0.9% at vwl, and bw_max reads 2.40 MHz (doc/records/kvco_fit.txt). Built, met.
   * - DR-36
     - The kit's cell netlist gives W and L only, so the kit cells in the leaves had no junction capacitance, and with it the kit-flop PFD's reset pulse passes 500 ps at ss_hot.
     - high
     - The kit cells in the leaves are simulated from capacitance-only extractions of the kit's layouts, and the PFD is drawn at transistor level with its reset delay set by two 0.22 um long inverters.
     - PFD side: benches/blocks_divpfd.py pfd gives a reset pulse of 295 to 315 ps at tt, 393 to 419 ps at ss_hot and 228 to 242 ps at ff_cold, and 228 to 419 ps over the four crossings, against 612 to 654 ps at ss_hot on the kit-flop PFD (doc/records/pfd_reset.txt, schematic with extracted kit cells). The phase window's resistors were re-centred for its kit flops' junctions (doc/records/phwin_thresholds.txt). Built, met for the PFD and the phase window.
   * - DR-37
     - Under mismatch the pump's static offset was 77 ps (abs(mean) + 3 sigma, 8 seeds at tt) and 107 ps at ss_hot, mostly from the PFD's kit flops (0.42/0.15 um devices), with 11 ps of sigma on the pump's sources and steering switches.
     - low
     - A transistor-level PFD whose set path runs through a 2 um nmos stack and a 3 um pmos stack and whose reset clears q through a 2 um nmos in one stage, and the pump's down reference (MR3 to MR6) at 20 fingers. The steering pairs were tried at 16 fingers, four times wider, and went back to 4: the wider pairs moved the aligned charge to -3.7 fC and took the offset to 178 ps over 12 seeds (first attempt, doc/records/pump_mismatch.txt).
     - benches/blocks_pump.py --mismatch 30 at tt and ss_hot, second attempt: abs(mean) + 3 sigma of 48.9, 33.2 and 37.4 ps at vctrl 0.65, 0.9 and 1.15 V at tt, and 56.9, 42.1 and 50.6 ps at ss_hot, against 79 and 111 ps before (doc/records/pump_mismatch.txt, schematic with extracted kit cells). The sigma is 9 to 13 ps, and at 0.65 V the mean (+20 and +23 ps) is the offset without mismatch, which follows the follower's static offset (DR-35). Built, met at tt, 6.9 ps over the 50 ps target at ss_hot, on signoff/pending (pump_mismatch).
   * - DR-35
     - The follower's tail was out of saturation by 172 mV at 0.65 V at ss_hot and carried 4 to 21 uA of its 80 uA at 0.45 V, where the dump node sat 26 to 37 mV above vctrl, and at codes 2 and 3 the pump current was above the tail.
     - medium
     - A complementary follower. An lvt pmos half (MB1 to MB5) beside the nmos one, each on a 120 uA tail, with the nmos half's pair and mirror scaled with its tail.
     - benches/blocks_pump.py prints the aligned charge, the gain between 1 and 5 ns pulses, the dump-node error 19.5 ns after 5 ns pulses of both signs and each follower device's Vds margin at 0.45, 0.65, 0.9, 1.15 and 1.35 V and codes 0 to 3 (tests in tests/test_pump_measure.py). At ss_hot the gain stays within 3.4% of each code's current over the whole range (it fell by 18 to 31% at 0.45 V before), the aligned charge at 0.45 V is -0.43 to -0.98 fC, and the dump node is back at its static offset 19.5 ns after a 5 ns pulse of either sign (benches/blocks_pump.py at ss_hot and tt, schematic, doc/records/pump_offset.txt). That offset is still +11 to +12.5 mV at 0.45 V and -14 to -14.9 mV at 1.35 V at ss_hot, over the check's 10 mV. With the steering pairs back at four fingers (DR-37) the aligned charge at tt follows that offset, +2.2 to +3.4 fC at 0.45 V and -1.3 to -1.5 fC at 1.35 V, over the 1.5 fC target at 0.45 and 0.65 V at codes 2 and 3 (doc/records/pump_offset.txt, tt only). Built, unmet, on signoff/pending (pump_follower_headroom). At ss_hot the vctrl node now reads 1.753 pF, over 1.5 pF + 15%. At the four crossings the check reads up to 4.8 fC of aligned charge (ss_rc_low) and up to 15.8 mV at the dump node, and MA1 is 18 mV out of saturation at 1.35 V at ss_cold (doc/records/crossings_*.txt). ff_cold was not run with the check.
   * - R3-3
     - The pump left -2.02 fC at tt and -3.56 fC at ss_hot at 1.35 V, where only the nmos half of a complementary follower works, and tails above 108 uA through mirrors sized for 40 uA a side would lose their headroom.
     - medium
     - The follower's mirrors scale with its tails. The cause at 1.35 V is the follower's static offset, which moves cu and cd on every steering edge.
     - The aligned comparison at code 3 and ss_hot read -1.54 fC at 1.35 V with the old follower and +0.07 fC with an ideal one, with the dump node 15.1 mV below vctrl. The mirrors are scaled (12 fingers at 5 uA each) but the offset is not removed, because at 1.35 V the nmos half alone carries the pump's net idle current and the off pmos half's mirror error, and wider or longer mirrors brought it only to -9.2 mV (doc/records/pump_follower.txt). At ss_hot the check now reads +0.80 to +0.95 fC at 1.35 V at codes 0 to 2 and the dump node -14 to -14.9 mV there. At ss, -40 C, 1.71 V and code 3 the aligned deck of the check gives -2.71 fC at 1.35 V and +6.27 fC at 0.45 V, where the dump node is only 9.9 mV high, so a second cause sits at the low end there (doc/records/pump_follower.txt). Built, open.
   * - DR-39
     - With either planted qdiv fault applied, qdiv_alone exited 1 because the outputs did not halve the clock or never came into quadrature order, and a run that gives no value catches nothing.
     - high
     - A circuit that does not divide is a measured failure. Outputs that do not halve ck read 180 deg of spacing error, start-up that never comes into order reads the whole run in ck cycles, and the bench exits non-zero only when the simulation fails.
     - tests/test_quad_benches.py holds a known answer for each case (a dividing circuit, one dividing by 1 or 3, a stuck output, outputs never in order, and missing or garbled waves). Both [[fault]] entries of signoff/qdiv.toml, qdiv_same_phase and q_route_detour (6.2 fF on q from signoff extract), run in signoff's fault check. Built.
   * - DR-40
     - qdiv_alone drove ck from inv_2 into inv_4, 157 ps rise and 46% duty against vcobuf's 88 ps, and the drivers' mismatch was 27% of the row's variance.
     - medium
     - The drive is inv_2 into inv_8, chosen against vcobuf's edges at tt in the quad bench (about 94 ps rise, 65 ps fall and 49.7% duty) and against the drive's own mismatch. The kit's clock inverters came closer in edge but their 0.42 um nfets widened the row to 1.88 deg.
     - qdiv_alone prints ck_rise_ps, ck_fall_ps and ck_duty_pct at qdiv's pins: 114, 57 ps and 51.1% at tt without mismatch on the extraction, and the quad bench prints the same for vcobuf. Every drive tried, with its edges and its 30-sample worst case at tt, is in doc/records/qdiv_alone_drive.txt. With the kit cells' junctions inv_2 into inv_8 slowed to 119 to 123 ps rise and 51 to 52% duty, with a 30-sample worst of 1.83 deg, so the drive is now inv_4 into inv_8: 113 to 117 ps, 54 to 56 ps and 48.5 to 49.3%, worst 1.03 deg (signoff sim signoff/qdiv.toml qdiv_alone on a scratch worktree, extracted layout). With that drive the fault q_route_detour reads 1.59 deg and is no longer caught, which stands on signoff/pending. Built.
   * - DR-41
     - The latch input nmos (1.5 um fingers) and the output NOR nmos (one 1.5 um finger) set most of qdiv's spread, and qdiv_iq_spacing read 2.50 deg against 2.
     - high
     - Latch input nmos two fingers of 3 um and pmos two of 7.5 um, output NOR nmos one finger of 3.75 um, layout redrawn with its mirror symmetry and matched clock routes.
     - qdiv_iq_spacing on the extraction reads 1.20 deg worst over signoff's 30 samples at tt (doc/records/qdiv_matching.txt). On the extraction at ss_hot 3 of 30 seeds outside signoff read 1.52 to 1.67 deg, over the 1.4 deg aimed at but under the row's 2. Built, met. qdiv draws 0.75 mA with 71 fF on ck, and its area is 680.3 um2.
   * - DR-42
     - vcobuf's first stage and latch set most of the quad spread at ss_hot, and scaling them moved the nominal spacing to +2.9 deg there.
     - high
     - Stage 1, its latch, foot and head three times wider, stage 2 and its weak latch twice, 102 fF coupling. The moved spacing was the coupling's start-up settling inside the bench's window, so the bias resistors went from 41 to 15 kohm, which settles the wider chain as fast as the first cut.
     - Nominal spacing 0.02 deg at every corner on the schematic qdiv, vcobuf's share 0.45 deg rms at ss_hot against 1.04 before (doc/records/vcobuf_matching.txt), and iq_spacing met at every corner (DR-14). The osc rows keep at least 13% to spare. Built, met.
   * - DR-43
     - duty_cycle read 2.19% at ss_hot, 1.67% of it without mismatch, from the slow fall through the output NOR's nmos.
     - medium
     - The output NOR nmos at 3.75 um and its pmos at three fingers of 6.25 um, which centres the duty at every corner together with the wider latch pmos.
     - Nominal duty error on the extraction 0.07, 0.44 and 0.46% at tt, ss_hot and ff_cold in qdiv_alone (doc/records/qdiv_matching.txt), and duty_cycle 0.41, 0.74 and 0.69% worst in the quad bench (DR-14). Built, met.
   * - DR-38
     - The TSPC first cell leaks while its clock is stopped, one stray fb_clk edge in a 10 us low stop at 125 C, and the divider's 130-transistor budget came from the single-run transistor loop that the loop bench no longer uses.
     - low
     - No redesign. ckd stops only while pd is high, vcobuf then parks it low, and the sequencer waits 2.56 us after a rise of enable before it counts. The block check reports the divider's share of the loop's devices in place of the budget, and the loop's CPU is held by the loop bench's minutes.
     - benches/blocks_divpfd.py pdstop: bias, vco_loop and qdiv driving the divider at N = 20 through a 2 us pd stop. ckd stays below 0.06 mV while pd is high, and all 13 (tt) and 15 (ss_hot) fb_clk periods from the first after the release count exactly 20, with the ring restarting within 0.6 ns. The run ends 0.4 us after the release, before the settle ends, and no stray edge fell in its 2 us stop (doc/records/divider_static.txt, schematic with extracted qdiv and kit cells). The divider is 160 of the pll_loop's 786 transistors (20.4%), and the ten-cycle run took 3.9 to 5.5 CPU minutes. Built.
   * - DR-44
     - At ss_rc_low bw_min read 1.28 MHz (N = 20, vwh): the V-to-I's upper half began above the window.
     - high
     - Upper half starts earlier (RA, RN), wider V-to-I share units.
     - make crossings holds bandwidth and margin. Built, met.
   * - Crossings
     - The corners hold process, supply, temperature and passives together, so a block that fails only where they cross (slow and cold, fast and hot at low supply, passives against transistors) would go unseen.
     - medium
     - Each block's shortest bench and the model bench run once outside CI at the four crossings of benches/crossings.toml, and the loop bench's settling run and ten-cycle run at ss_cold and ff_hot_low. The model's bandwidth and margin are held to the specification's rows there.
     - make crossings (benches/crossings.py, two benches at a time) writes doc/records/crossings_<crossing>.txt, failures included, and exits non-zero naming each failed bench, a figure the loop bench left out or a model row missed. On the changed V-to-I (DR-44) the model's bandwidth reads 1.63 to 2.78 MHz over the crossings with at least 62.8 degrees, the PFD's reset pulse reads 228 to 419 ps, the bias starts, the oscillator, divider, phase window and qdiv pass their checks, and the loop locks at ss_cold and ff_hot_low, with step_error_pct 1.4% at ff_hot_low. Two misses are listed in doc/failures.rst and on signoff/pending (corner_crossings): the V-to-I fit at ss_cold, which leaves the model without a phase margin and the loop bench without a model comparison there, and winc's high hysteresis of 2.5 mV at ff_hot_low. The pump misses its aligned-charge target and the dump node's 10 mV at every crossing, as at tt (DR-35). Built, two misses open.
