Control logic
=============

The logic (module ditra_ctrl in rtl/) starts the loop, picks the oscillator band, declares lock and loss of lock, steps the varactor bank while the temperature moves, and holds the registers. It is synthesisable SystemVerilog for sky130_fd_sc_hd. Everything runs on ref_clk except a counter of fb_clk edges and the reference watchdog, which run on fb_clk.

Start-up sequence
-----------------

Reset, an accepted ndiv write and a rise of enable all send the sequencer back to its first state. There the pump is off (cp_en low), pfd_rst, preset and filt_byp are high, the band is 16 and the bank code is 24, unless the band or bank register overrides them. The bank therefore returns to 24 before every search.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - State
     - Reference cycles
     - What happens
   * - settle
     - 128 after reset or a rise of enable, otherwise 32
     - Bias, oscillator and the preset filter settle. N is checked at the end, and a value outside 13 to 20 ends in cal_fail.
   * - search
     - 5 x (8 + 64)
     - One trial per band bit, from bit 4 down. After a band change we wait 8 cycles and then count fb_clk over 64 cycles. A refused count window is counted again after another 8 cycles.
   * - band 0 count
     - 8 + 64, if needed
     - Only when every trial was too fast, so band 0 was never counted.
   * - pick
     - 1
     - The nearer of the result and its upper neighbour is kept, and the end band is accepted or refused.
   * - tie-break
     - 63 + 8 + 128 + 1, if needed
     - Only when both candidates read equally far from the target. Both are counted over 128 cycles and pick runs again.
   * - last band
     - 3
     - The kept band is set while filt_byp is still high, and filt_byp falls two cycles after the band output steps, so the band step settles with the bypass on.
   * - filter
     - 16
     - filt_byp is low and the fixed-share DAC filter settles.
   * - run
     - until the next restart
     - preset falls and cp_en rises, and pfd_rst falls half a cycle later on the falling edge of ref_clk, so that the PFD's first comparison pairs the right edges for any error under 10 ns. The lock detector and the tracker work here.

With band_override set the search is skipped and the sequence goes from settle straight to filter with the band register. A bad N leaves the sequencer in a failed state with cal_fail set and the pump off until the next restart, so lock is never declared. A refused end band does the same, except that with auto_relock set the whole sequence first runs once more from a short settle, and cal_fail stands only if the second search fails too. A search that cannot succeed therefore still ends in cal_fail, one search later (394 to 466 cycles, 7.9 to 9.3 us, without a tie-break). The retry is armed again by every restart and by every loss of lock or of the reference.

Settle after power-up
~~~~~~~~~~~~~~~~~~~~~

The oscillator's current chain takes 1.43 to 1.84 us after pd falls before its tail current is within 1% of its final value (the bias start-up record in doc/records, schematic, tt, ss_hot and ff_cold), because the bias current slews the 32 pF on the fixed-share DAC's filtered gate. With a 32-cycle settle, band 16 would be counted from 0.82 us on, read low, and the search could keep bit 4 when it should clear it. So the first settle after a rise of enable lasts 128 cycles (2.56 us), and the first count then begins 2.74 us after pd falls, 0.9 us after the slowest corner (ss_hot) has settled. A restart with the chain running (an ndiv write, a relock after lol or a lost reference) keeps the 32-cycle settle, since nothing in the chain has moved.

The first settle after reset is the long one too. enable resets to 1, so pd is low for the whole of reset, but the logic cannot tell a reset given with the chain running from a power-on reset, and the latter is the usual start. On a 1 us supply ramp the tail settles 2.30 us after the ramp begins (tt), which is 1.35 us after the supply passes 1.71 V. A reset released as the supply enters its range would therefore meet a tail that is still moving, and the long settle covers it with 1.2 us to spare. The integration must hold rst_n until the supply is within its range. We accept the cost, which is 96 cycles (1.92 us) on every start from reset.

The sequencer keeps a flag (waking) that is set in reset and while enable is low, and cleared when a long settle runs to its end. A restart during the long settle, such as software writing N just after reset, therefore starts the long settle again rather than a short one.

Band search
-----------

A higher band code means more tail current and a higher frequency, and the target is 64 fb_clk edges in 64 reference cycles. Each trial sets the next bit; a count below 64 keeps it. At the end, every trial that was too fast is exactly one above the result, so the result and its upper neighbour have both been counted unless the result is 0 (band 0 is then counted once more) or 31 (which has no upper neighbour). The band whose count is nearer 64 is kept.

The count is the difference of two samples of the synchronised fb_clk total taken 64 cycles apart. Each sample can include or miss the edge nearest to it, so a true ratio c reads as the integer just below or just above it, and as c - 1, c or c + 1 when c is an integer.

An end band is accepted when its count is within 2 of 64. For example, a band 2% short has c = 62.7 and reads 62 or 63, so it is accepted, while one 6% short has c = 60.2 and reads 60 or 61, so it is refused. In general a band within 3.1% of the target is accepted at every sampling phase, and one more than 4.7% away is refused at every phase. Between the two the result depends on the phase.

Refused count windows
~~~~~~~~~~~~~~~~~~~~~

A reference gap inside a count window stretches the window in time while fb_clk keeps running, so the band reads fast. A gap long enough to stall the reference Gray count for 6 fb_clk cycles is caught by the watchdog (see Lost reference), but a shorter one is not. For example, at N = 20 a band with a true count of 63 reads 4 edges high (67) after a 100 ns gap (ref_clk rises 100 ns apart), is judged fast, and the search can end on two bands 3 counts off.

The sequencer therefore keeps the last cycle's fb_clk total and refuses a count window in which one reference cycle adds more than 3 edges. The search never sees fb_clk above 133 MHz, which is 2.7 edges a cycle, and a first-flop capture on either side of an edge moves a sample by one edge at most, so a correct count never trips the rule. The window runs from its mark through the count, and through pick and the extension in a tie-break. A refused window is not used, and the same band is counted again after the 8-cycle wait (over 128 cycles in a tie-break). The fourth refused window in one search fails it, as a refused end band does, so a reference full of short gaps ends in cal_fail rather than searching for ever.

A gap of 40 ns adds one edge and is not refused. It can move a count by one, as the sampling phase can, and the acceptance rule below already allows for that.

Tie-break
~~~~~~~~~

Because each count can be one edge off, two candidates that read equally far from 64 may differ by up to 3.1% in their true distance, which is about a band. We therefore count both again over 128 cycles, which resolves 0.78%, and keep the nearer. For example, with N = 13 placed 2.37% above band 0 and 0.80% below band 1, the true counts are 62.5 and 64.5. From some phases they read 63 and 65, a tie. Over 128 cycles they read 124 or 125 and 129 or 130, so band 1 is kept from every phase.

The band in use at the end of the search is always one of the two candidates, so its count runs on from the same mark until it covers 128 cycles. The pick cycle belongs to that window, which is why the extension (EXTEND) lasts 63 cycles. The other candidate is then set, left 8 cycles and counted over 128, and pick compares both counts with 128. A second tie keeps the lower band. Both bands are then within 1.6% of the same distance from the target, so either serves.

After a tie-break the kept band is accepted when its 128-cycle count is within 4 of 128. A band within 3.1% of the target still reads within the limit at every phase, and a band more than 3.9% away is refused at every phase, so the acceptance rule above holds with a narrower zone in between. When the two candidates lie on either side of the target, the band kept is at most half the band spacing plus 0.8% from it, which is inside 3.1% for any band spacing under 4.6%, so a tie-break never refuses it. The only end-band tie is band 0 against band 1 with both too fast and reading the same count.

With the tie-break, the band kept is never more than 1.6% farther from the target than the other candidate. Without a tie the two errors differ by at least one count, and over 64 cycles that already bounds a wrong choice to 1.6%. A target 0.6 of the way from band 0 to band 1 (1.95% and 1.30% away) can therefore still end in band 0 from some phases.

The tie-break adds 200 cycles (4.0 us). The longest search is the band 0 count followed by a tie-break after a long settle, which is 761 cycles from the start of settle to the end of pick (128 + 5 x 72 + 72 + 1 + 63 + 8 + 128 + 1), against 561 without the tie-break. With the last-band and filter waits the pump then starts 780 cycles (15.6 us) after the sequence begins. After a short settle every figure is 96 cycles less.

In the loop model with the logic in Icarus, at N = 13 between bands 0 and 1 over 16 phases, lock came at worst 17.56 us (878 cycles) after reset release on that path and 12.92 us with the band 0 count alone (the long-settle lock record in doc/records, nominal loop parameters). These runs start from reset and write N inside the long settle, and a start after a rise of enable runs the same sequence, so it locks the same time after the enable write. A restart with the chain running is 1.92 us shorter, 15.64 us at worst in the same runs with the short settle. Those runs predate the last-band wait, which adds 3 cycles (60 ns). The specification allows 20 us from reset release.

Lock and loss of lock
---------------------

In run, fb_clk is counted over back-to-back windows of 32 reference cycles. Lock is declared at the end of a window in which the synchronised ph_in was high on all 32 cycles and the count was 31, 32 or 33. Since ph_in reaches the logic through two flops, the first window after the pump starts can never pass, so lock comes at the earliest 64 cycles after cp_en rises.

Once locked, any one of these raises lol and clears lock:

- ph_out high on 4 consecutive cycles,
- a window count of 30 or less, or 34 or more,
- the watchdog below.

lol is sticky until a 1 is written to its status bit. With auto_relock set (the reset value) a loss restarts the sequence. Without it, a loss found by the lock detector leaves the pump running and the detector keeps looking, so lock can be declared again while lol stays set.

Lost reference
--------------

With ref_clk stopped, nothing on ref_clk can act, so the watchdog runs on fb_clk. A 2-bit Gray count of ref_clk edges crosses into the fb_clk domain through two flops, and whenever enable is high, ref_lost is raised when that count has stood for 6 fb_clk cycles. It is armed through settle and the band search too, because a reference lost there would otherwise leave a corrupted count that nothing flags (DR-30). In lock the two clocks share one frequency, which is why a sampled ref_clk or a toggle bit would not do (DR-25). A toggle bit sampled on an edge that its clock meets resolves at random each cycle, so it stands for 6 samples about once in 32 cycles. In the Gray count only the bit that changed can resolve either way, so the synchronised count steps by 0, 1 or 2 a cycle and never stands for more than 2 samples. During the search fb_clk stays under 133 MHz, far from the 250 MHz (5 times ref_clk) that would make it stand for 6. ref_lost turns cp_en off, clears the lock pin and sets the lol pin through gates, without a ref_clk edge.

lol rises on the 8th fb_clk edge after the last ref_clk rise, 7 to 8 fb_clk periods after it. Once the reference stops, the pump's down current pulls vctrl to its floor and fb_clk falls 6 to 8% below 50 MHz in the loop model, which gives 147 to 171 ns for any skew of fb_clk at the logic (the reference-stop skew record in doc/records). The plan's 8 cycles gave 190 to 215 ns, past the 0.2 us that the lost-reference case allows for half the skews. When ref_clk returns, ref_lost is brought into the reference domain through two flops, where it sets the sticky lol and ref_lost status bits. Whatever state the sequencer is in, it then either restarts the sequence (auto_relock) or stops with the pump off until the next restart, an ndiv write or a rise of enable. A loss during the first long settle starts the long settle again, because the waking flag clears only when a long settle runs to its end. The fb_clk side holds ref_lost until the reference domain acknowledges it, and while ref_lost is held its stall count stays at zero, so one stop gives one loss.

Drift tracking
--------------

While locked with track_en set and no bank override, a window comparator output held for 16 cycles (after its two-flop synchroniser) moves the bank code by one, then the tracker waits 128 cycles. Code k turns units 0 to k - 1 on, and more units lower the frequency, so win_hi steps the code down and win_lo steps it up. A step asked for below 0 or above 48 is not taken and sets track_limit.

Power-down
----------

pd is the inverse of enable and reaches every analog block except refbuf, so ref_clk and the logic keep running. While enable is low the sequencer stays in its first state with lock clear, and the lock detector, tracker, watchdog and relock are idle. Writing enable 0 and then 1 therefore gives no lol and no cal_fail, and the loop locks again after the long settle and a new search.

Registers
---------

The port is synchronous to ref_clk. A write takes effect on the rising edge with reg_we high. Read data is registered, so reg_rdata shows the register that reg_addr selected at the previous rising edge.

.. list-table::
   :header-rows: 1
   :widths: 8 12 50 14 16

   * - Address
     - Register
     - Bits
     - Reset
     - Refused write
   * - 0
     - ctrl
     - 0 enable, 1 auto_relock, 2 track_en, 3 band_override, 4 bank_override, 6:5 icp_trim, 7 reads 0
     - 0x27
     - never
   * - 1
     - ndiv
     - 4:0 N. An accepted write restarts the sequence.
     - 16
     - value outside 13 to 20
   * - 2
     - band
     - 4:0 override value on write, band in use on read
     - 16
     - value above 31
   * - 3
     - bank
     - 5:0 override code on write, code in use on read
     - 24
     - value above 48
   * - 4
     - status
     - 0 lock, 1 lol, 2 cal_fail, 3 track_limit, 4 win_hi, 5 win_lo, 6 write_refused, 7 ref_lost
     - 0
     - never
   * - 5 to 7
     - none
     - read 0
     -
     - every write

The reset value of ctrl sets enable, auto_relock and track_en, with icp_trim = 1, so the PLL locks and tracks after reset with no register access. In status, lol, track_limit, write_refused and ref_lost are sticky and are cleared by writing 1 to their bit. An event in the same cycle wins over the clear. lock, win_hi and win_lo show the current state, and cal_fail holds until the next restart. A refused write sets write_refused and changes nothing else. The band and bank override values take effect at once when their override bit is set.

The divider code follows N: div_ext = 1 and div_p = N - 8 for N = 13 to 15, div_ext = 0 and div_p = N - 16 for N = 16 to 20.

Clock domains
-------------

Every crossing is a plain two-flop synchroniser (ditra_sync), and each domain has its own reset synchroniser with asynchronous assert.

.. list-table::
   :header-rows: 1
   :widths: 32 16 52

   * - Synchroniser
     - Direction
     - Signal
   * - u_fb_gray_sync
     - fb to ref
     - u_fb_domain.fb_gray, 9-bit Gray count of fb_clk edges
   * - u_ref_lost_sync
     - fb to ref
     - u_fb_domain.ref_lost
   * - u_fb_domain.u_ref_gray_sync
     - ref to fb
     - ref_gray, 2-bit Gray count of ref_clk edges
   * - u_fb_domain.u_arm_sync
     - ref to fb
     - enable (the ctrl register bit)
   * - u_fb_domain.u_lost_ack_sync
     - ref to fb
     - lost_ack
   * - u_flag_sync
     - pins to ref
     - win_hi, win_lo, ph_in, ph_out
   * - u_rst_ref, u_rst_fb
     - reset
     - rst_n

The bits of fb_gray must arrive within one fb_clk period of each other (7.5 ns at 133 MHz), so the flow should give that bus a maximum delay rather than a plain false path. The pins cp_en, lock and lol are gated by u_fb_domain.ref_lost, an fb_clk flop.

Nets for a testbench
--------------------

A bench that must produce a case the closed loop cannot can force these nets:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Net
     - Use
   * - ditra_ctrl.u_lock_detect.window_count
     - the 32-cycle count that the lock detector judges, for 31, 33 (lock holds) and 30, 34 (loss)
   * - ditra_ctrl.ndiv
     - N as the sequencer and divider see it, for a value outside 13 to 20
   * - ditra_ctrl.u_sequencer.band_count
     - the count of the band under trial, over 64 cycles or 128 in a tie-break
   * - ditra_ctrl.fb_total
     - the synchronised fb_clk edge total in the reference domain

Checks
------

``make rtl`` compiles the logic in Icarus with warnings as failures, synthesises it in Yosys against the typical sky130_fd_sc_hd library, and fails on a latch, a net with two drivers or an unmapped cell. ``make reset-test`` runs tests/rtl/reset_tb.sv in Icarus: it asserts rst_n with both clocks stopped and every input driven, releases it with both clocks running, and prints reset_unknown_outputs, the number of the 75 output bits that are X or Z 10 reference cycles later. ``make rtl-smoke`` runs the directed cases of tests/rtl/smoke_tb.sv, and ``make rtl-gates`` repeats the reset test and the smoke cases on the synthesised netlist with the kit's cell models. tests/test_rtl.py runs all of them, checks that the rtl check refuses a latch and two drivers, checks that the reset test counts an undriven output, and runs the end-band acceptance cases at three phases of fb_clk. It also runs the smoke case tie with six pairs of forced 128-cycle counts (both orders of a nearer band, a second tie, and the limit of 4 met and missed), and the case nearer at twenty phases of fb_clk for targets 20.25, 20.75 and 0.75 bands, each a quarter band from the nearer band. The case nearer checks that the nearest band is kept from every phase, that a tie-break ran from one phase at least, and that each 128-cycle count lies within one edge of its true value.

The smoke cases' lock and pump-on counts are checked to the cycle, so a change of any wait shows up. A case that must not lock waits 2000 cycles, long enough for the second search that auto_relock runs before cal_fail stands. The case refclk_stop runs at twenty phases of fb_clk, each of which must raise lol within 200 ns. Two edited copies of the logic must fail: one whose settle after power-up is 32 cycles (the case enable_toggle catches it), and one whose watchdog waits 8 cycles (late at 15 of the 20 phases).

.. list-table::
   :header-rows: 1
   :widths: 44 16 40

   * - Figure
     - Value
     - Run
   * - Cells after synthesis, typical library
     - 1215
     - make rtl (Yosys 0.69), synthesised netlist
   * - Output bits unknown after reset
     - 0 of 75
     - make reset-test (Icarus 13), RTL; make rtl-gates, netlist
   * - Reset release to lock, band 20, fb_clk on target
     - 576 cycles (11.5 us)
     - make rtl-smoke, case main, RTL and netlist
   * - Same with the band 0 count
     - 648 cycles (13.0 us)
     - smoke_tb with +case=accept +target_band=-0.6667, RTL
   * - Same with a tie-break, band 20
     - 776 cycles (15.5 us)
     - make rtl-smoke, case tie, RTL
   * - Same with the band 0 count and a tie-break
     - 848 cycles (17.0 us)
     - smoke_tb with +case=nearer +target_band=0.75 +phase_ns=1.5, RTL
   * - Write of enable 1 to pump on, band 20
     - 509 cycles
     - make rtl-smoke, case enable_toggle, RTL and netlist
   * - ndiv write in lock to pump on, band 20
     - 413 cycles
     - make rtl-smoke, case enable_toggle, RTL and netlist
   * - lol after the last ref_clk rise, fb_clk 8% slow once stopped
     - 152 ns (152 to 169 ns over 20 phases)
     - make rtl-smoke, case refclk_stop, RTL; tests/test_rtl.py for the phases

These are logic simulations only. The smoke bench's oscillator is a delay that follows the band (3% a band) and runs 8% slow while the reference is stopped, and its phase detector reads ph_in whenever the pump runs, so the lock times above leave out acquisition. The closed-loop bench below, the crossing checks and the timing of the OpenROAD flow are not part of these checks.

Closed-loop bench
-----------------

The logic bench (benches/logic_bench.py) runs the RTL in Icarus through cocotb, closed around the sampled loop model with the nominal loop parameters, and then runs the reset test. The harness in benches/cosim makes every clock edge from a plan that the model writes one reference window at a time, so every figure of this bench comes from the model with the logic's RTL. The bench prints each case with its figures and any missed check, then failures, cases and reset_unknown_outputs, which are the logic_bench, logic_cases and logic_reset rows.

Metastability
~~~~~~~~~~~~~

Icarus has none, so the harness watches the first flop of every ditra_sync instance. When a bit's D input changes within 100 ps of that flop's clock edge, on either side, the harness writes the old or the new value of that bit into the flop, from a fixed seed (race_seed = 1), 101 ps after the edge and long before the second flop samples it. Every other bit keeps what the flop captured. In lock the model's two clocks meet within 100 ps on every cycle, which is where a toggle-bit watchdog fails. The harness checks in tests/test_cosim.py put every fb_clk edge on a ref_clk edge for 4096 windows. There the watchdog's synchronised Gray count steps by 0, 1 or 2 a cycle, never stands for more than 2 samples and raises no lol, and with the edges 150 ps apart no bit resolves at random.

Cases
~~~~~

A reference gap is the time between the two ref_clk rises around it, so a 100 ns gap leaves out 4 rises. The coupling plans the whole periods as windows without a ref_clk edge and stretches the first of them by any remainder, and the model steps through the same windows. The gap cases use a near-target band scaled to count 63, with 61 below it and 65 above (band 8 at N = 13, band 22 at N = 20).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Case
     - What it checks
   * - gaps_in_candidates_n13, gaps_in_candidates_n20
     - Gaps of 40, 100 and 140 ns at the middle of the near-target band's count, of the count of the band above, and of the near-target band's 128-cycle tie-break count. Each run locks with no cal_fail and the band within 3.1%.
   * - long_gaps_in_search_n13, long_gaps_in_search_n20
     - A 1 us gap in the long settle, the first trial, the tie-break extension, LAST_BAND and FILTER. Each run also leaves lol and ref_lost set.
   * - long_gap_without_relock
     - With auto_relock clear, a 1 us gap in the first trial stops the sequence with lol and ref_lost set, no cal_fail and the pump never started, and an ndiv write then locks.
   * - below_band_0, above_band_31, end_band_6pct_short
     - The search runs twice before cal_fail, and once without auto_relock.
   * - tracker_drift_up, tracker_drift_down
     - Drift of +10% and -8% from -40 to 125 C at N = 13, heated and cooled. Every bank step is one unit toward the window from the flag that the logic's synchronised win_hi or win_lo showed at the 8 wakes before it, so win_hi steps down and win_lo steps up whatever the drift sign. Both ramps step, opposite ways, with vctrl within 0.1 V of the window and no lol.
   * - moving_phase_offset
     - fb_clk slides through one reference period over 10,000 windows in lock with no lol, and some synchroniser bits resolve at random on the way.

In the final run (the gaps-and-races logic bench record in doc/records) every one of the 27 cases passed. The 40 ns gaps locked at 11.56 to 15.56 us from reset release with no refused window and no lol. Each 100 ns gap had its window refused once and counted again, without lol, and locked at 17.06 to 18.34 us. The 140 ns gaps were caught by the watchdog and relocked at 18.6 to 26.3 us. The 1 us gaps relocked 17.8 to 29.1 us after reset release, a time that holds the gap and a second sequence after it, while the lock-time row is measured without gaps (the model bench). On the logic as it was before these changes, every gap case fails. There the 140 ns gap in the near-target count ends without lock on the band below it (4.7% off) at both N, no 1 us gap raises lol, and the 1 us gap in the first trial at N = 20 ends without lock on band 15 (the old-logic gap record in doc/records).

Two planted faults must fail this bench, tests/faults/tracker_wrong_way.patch (a tracker that steps away from the window) and tests/faults/toggle_bit_watchdog.patch (a toggle bit in place of the 2-bit Gray count). The records of each fault's run on a patched copy are in doc/records.

Synthesis and place and route
-----------------------------

The logic goes through the kit's stock OpenROAD flow on the sky130hd platform (flow/config.mk and flow/constraint.sdc, run by benches/flow_bench.py, or ``make flow``). ref_clk is constrained at 50 MHz and fb_clk at 7.5 ns, the fastest the band search can see (band 31 at ff_cold over N = 13). The crossings between the two clocks are held to one fb_clk period with ``set_max_delay -ignore_clock_latency`` in both directions and their hold checks cut. We do not use asynchronous clock groups, because they would leave the skew of the 9-bit Gray count unbounded. The flow repairs both Liberty corners (ss at 100 C and 1.60 V, ff at -40 C and 1.95 V), and the bench times the routed design one corner at a time with a 5% derate on cells and nets.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - Setup slack, slow and fast
     - 1.362, 2.850 ns
     - ref_lost into the lol port is the worst path at both corners
   * - Hold slack, slow and fast
     - 0.423, 0.098 ns
     -
   * - Route DRC and antenna violations
     - 0
     -
   * - Cells, area
     - 1606, 17328 um2
     - every routed instance except fill and tap cells, on a 150 um square die
   * - Power, slow and fast
     - 1.51, 2.21 mW
     - report_power with its default activity and fb_clk at 133 MHz, an upper estimate
   * - Outputs unknown after reset, synthesised and routed netlists
     - 0
     - tests/rtl/reset_tb.sv on the kit's functional cell models

The figures come from signoff sim of the flow bench on commit f81187c (the routed layout with OpenRCX parasitics, doc/records/flow.txt).
