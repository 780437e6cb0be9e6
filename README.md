# Ditra

Ditra is clock IP for the base die of a wide stacked-memory interface, in SKY130 at 1.8 V. An integer-N charge-pump PLL on a banded three-stage ring oscillator multiplies a 50 MHz reference by N = 13 to 20, so the oscillator runs at 650 MHz to 1.0 GHz. A master-slave divide-by-2 clocked from the ring's complementary outputs then gives the DDR clock and its quarter-cycle strobe (I, Q and their complements, 325 to 500 MHz into 200 fF each). The loop keeps lock while the stack heats: a window comparator watches the control voltage, and a thermometer-coded bank of 48 switched PMOS-varactor units is stepped by one unit whenever vctrl leaves its inner window, with the loop closed throughout.

```
 ref_in --[refbuf]--ref_clk--+--[pfd]--up/dn--[cp]--+-- vctrl --+-------------[vco]--ck,ckb--[qdiv]--[obuf x4]--> clk_i clk_q clk_ib clk_qb
                             |    ^                 |           |   dac + V-to-I, ring,   |
                             |    | fb_clk         [lf]       [winc]  varactor bank, vcobuf
                             |    +----[divider: 4 x div2/3]<-----------------ckd--------+
                             |                                  | win_hi, win_lo
                             +--------------------------[logic: sequencer, band search, lock detect, drift tracker, registers]
```

## Results

Every figure below is from ngspice with the kit's corner models. qdiv is drawn (layout/qdiv.tcl), and every bench that simulates it (osc, model, loop and quad) takes its capacitance-only extraction, while the other leaves are simulated from their schematics. The kit's standard cells in the leaves (the phase window's flops, the pump's and the window comparator's gates) and the benches' own drivers are simulated from capacitance-only extractions of the kit's layouts, through signoff's [[cell]] key in both configurations and the same netlist outside signoff, so they carry their junctions as our own devices do. Rows whose source says model come from the sampled loop model fitted to those simulations. Unless a row names another run, the figures come from `bash .ci/run` on a clean clone of commit 43994ea on 2026-12-22, which ran `signoff run signoff/ditra.toml` (benches osc, model, loop, quad, logic and flow, results under build/signoff/ditra/spec) and `signoff run signoff/qdiv.toml`, and exited 0. signoff/ditra.toml ended in SIGNOFF PASS, with every row met and its three planted faults caught. signoff/qdiv.toml passed DRC, LVS, extraction and its row, and ended in SIGNOFF OPEN, because its planted fault q_route_detour is not caught (1.59 deg against the row's 2 deg) and stands on `signoff/pending`. Every row that is not met stands on `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Oscillator low end, bank at 24, vctrl 0.45 V (osc_low) | at most 650 MHz | 465.4 | 417.9 | 521.9 | schematic, osc bench |
| Oscillator high end, vctrl 1.35 V (osc_high) | at least 1000 MHz | 1367 | 1146 | 1587 | schematic, osc bench |
| Least band overlap (band_overlap) | at least 30% | 58.3 | 55.0 | 61.6 | schematic, osc bench |
| Supply pushing at fixed codes, bands for N = 13 and 20 | under 10%/V | 6.3, 2.9 | 4.8, 1.8 | 8.4, 7.6 | schematic, osc bench |
| Drift at fixed codes, -40 to 125 C, bands for N = 13 and 20 | under 12% | 4.6, -1.6 | 2.6, -5.2 | 3.3, -1.3 | schematic, osc bench |
| Lowest -3 dB bandwidth, N = 13 to 20 (bandwidth_low) | at least 1.5 MHz | 2.01 | 1.86 | 2.05 | model fitted to schematic, model bench |
| Highest -3 dB bandwidth, N = 13 to 20 (bandwidth_high) | at most 3 MHz | 2.55 | 2.53 | 2.68 | model, model bench |
| Least phase margin (phase_margin) | at least 55 deg | 64.4 | 62.5 | 64.5 | model, model bench |
| Integrated jitter at I, 10 kHz to 25 MHz, worst N (jitter, jitter_stretch) | 12 ps, stretch 9 ps | 4.10 | 4.03 | 4.09 | model with .noise and ISF estimates, model bench |
| Reset release to lock, band search included, worst of 16 phases set at reset at each N from 13 to 20 (lock_time) | at most 20 us | 16.18 | 16.18 | 16.18 | model with the logic's RTL, model bench |
| lol flags in the -40 to 125 C ramps (drift_no_lol) | 0 | 0 | 0 | 0 | model with the logic's RTL, model bench |
| vctrl range in the ramps (drift_vctrl_low, drift_vctrl_high) | 0.45 to 1.35 V | 0.64 to 1.12 | 0.60 to 1.10 | 0.67 to 1.14 | model with the logic's RTL, model bench |
| Peak error after a one-unit bank step (bank_step, stretch) | at most 2 ns | 1.26 | 1.26 | 1.32 | model with the logic's RTL, model bench |
| Lock on transistors, N = 20 (lock_typical, lock_corners) | locked | 1 | 1 | 1 | schematic with extracted qdiv, loop bench's two runs |
| Model against the settling run after the 2 ns step (model_agreement) | at most 20% | 2.21 | 2.22 | 1.43 | schematic with extracted qdiv, and model, loop bench |
| Reference spur at I (ref_spur) | at most -33 dBc | -49.9 | -54.2 | -48.9 | schematic with extracted qdiv, loop bench, ten transistor cycles from lock |
| Supply power in lock (power) | at most 14 mW at tt | 10.50 |  |  | schematic with extracted qdiv, loop bench, ten transistor cycles from lock |
| Logic bench failures and cases (logic_bench, logic_cases) | 0 failures, at least 6 cases | 0 of 27 | | | RTL in Icarus around the model, logic bench |
| Outputs unknown after reset (logic_reset) | 0 | 0 | | | RTL in Icarus |
| Setup and hold slack at the flow's slow corner, 5% derate (flow_setup_slow, flow_hold_slow) | at least 0 | 1.362, 0.423 ns | | | routed logic with OpenRCX parasitics, flow bench (no corner of this table) |
| Setup and hold slack at the flow's fast corner, 5% derate (flow_setup_fast, flow_hold_fast) | at least 0 | 2.850, 0.098 ns | | | routed logic with OpenRCX parasitics, flow bench |
| Detailed-route DRC and antenna violations (flow_route) | 0 | 0 | | | the flow's router checks, flow bench |
| Outputs unknown after reset in the flow's netlists (flow_netlist_reset, a row of the project's own) | 0 | 0 | | | synthesised and routed netlists on the kit's functional cell models, flow bench |
| I-to-Q spacing at 500 MHz, worst of 30 mismatch samples (iq_spacing) | at most 3 deg | 1.24 | 1.50 | 1.02 | schematic with extracted qdiv, quad bench |
| Duty cycle error at 500 MHz, worst of 30 mismatch samples (duty_cycle) | at most 2% | 0.41 | 0.74 | 0.69 | schematic with extracted qdiv, quad bench |
| qdiv alone, I-to-Q spacing, worst of 30 mismatch samples (qdiv_iq_spacing) | at most 2 deg | 1.03 |  |  | extracted layout, qdiv_alone bench of signoff/qdiv.toml, whose samples signoff runs at tt only |
| qdiv area (qdiv.area_um2) |  | 680.3 um2 |  |  | extracted layout, 21.30 by 31.94 um, signoff/qdiv.toml |

The loop bench uses the specification's two runs. The settling run keeps refbuf, pfd, phwin, cp, lf, winc, bias and vco_dac on transistors and replaces the oscillator and dividers by a behavioural core whose frequency follows the tuning points measured at the corner, through a monotone cubic (doc/records/kvco_fit.txt). The second run puts the whole pll_loop on transistors for ten reference cycles from lock, which gives the spur and the power. The pump steers always-on sources between vctrl and a dump node that a complementary follower holds at vctrl. An aligned comparison leaves +0.3 to +0.7 fC on vctrl at 0.9 V at tt, but up to +3.4 fC at 0.45 V and -1.5 fC at 1.35 V, where the follower's static offset is about 10 mV (doc/records/pump_offset.txt, schematic, on `signoff/pending`). The earlier source-switched pump left -6.6 fC at ss_hot, which held the loop 0.1 ns off and outside the bench's 100 ps window. The PFD is drawn at transistor level, and the kit cells elsewhere carry their extracted junctions. The model carries the V-to-I's pole, delay and slow doublets per band, fitted from the .ac of the tail current, and the vco_dac's filtered gate no longer carries the unit gates, so the doublet that was 15% at ss_hot is now 1.6% (doc/records/vtoi_doublet.txt, third attempt, and vtoi_doublet_model.txt). `make loop` runs the whole loop on transistors in one run at tt, and it now enters the 100 ps window 1.33 us after the pump starts and stays there (doc/records/loop_full_tt.txt, plot doc/plots/lock_tt.png).

Figures of the blocks beside the rows, from the same CI run and from the block checks:

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Oscillator phase noise at 1 MHz from 1 GHz, whole chain (N = 20 band) | -96.9 dBc/Hz | -98.0 dBc/Hz | -96.5 dBc/Hz | schematic .noise and ISF, estimate, model bench |
| The same, by source: ring, fixed share, V-to-I | -110.2, -108.0, -97.5 | -109.6, -109.0, -98.7 | -110.3, -107.2, -97.1 | schematic .noise and ISF, estimate, model bench (dBc/Hz at the band's own frequency) |
| Tail current noise at 1 MHz, bands for N = 13 and 20 | 34, 60 pA/rtHz | 38, 48 pA/rtHz | 33, 57 pA/rtHz | schematic, osc bench |
| Jitter at N = 13 and N = 20 | 4.10, 3.69 ps | 4.03, 3.57 ps | 4.09, 3.59 ps | model with .noise and ISF estimates, model bench |
| V-to-I pole, lowest over the bands for N = 13 and 20 and five control voltages (design review: above 70 MHz) | 89.6 MHz | 73.8 MHz | 108.6 MHz | schematic, osc bench |
| Bandwidth and phase margin over N = 13 to 20 at the four crossings of benches/crossings.toml | 1.63 to 2.78 MHz, at least 62.8 deg | | | model fitted to schematic, make crossings on 9fd9e51 (doc/records/crossings_*.txt); no margin at ss_cold, where the V-to-I fit finds no pole and delay |
| Pump leakage, cp_en high, up and dn low, 0.45 to 1.35 V | 0.004 nA | 0.026 nA | 0.004 nA | schematic, benches/blocks_pump.py (doc/records/pump_idle_leakage.txt); 0.030 nA at ff, 125 C, 1.71 V |
| Phase window ph_in and ph_out thresholds | 1.45, 5.88 ns | 1.85, 7.37 ns | 1.15, 4.88 ns | schematic with extracted kit cells, benches/blocks_phwin.py (doc/records/phwin_thresholds.txt) |
| PFD reset pulse (200 to 500 ps); at the crossings 228 to 419 ps | 295 to 315 ps | 393 to 419 ps | 228 to 242 ps | schematic with extracted kit cells, benches/blocks_divpfd.py pfd (doc/records/pfd_reset.txt) |
| Net charge of an aligned comparison, codes 0 to 3, 0.45 / 0.9 / 1.35 V (target 1.5 fC) | +2.2 to +3.4 / +0.3 to +0.7 / -1.3 to -1.5 fC | not run on this cell | not run | schematic with extracted kit cells, benches/blocks_pump.py (doc/records/pump_offset.txt), no mismatch; over the target at 0.45 and 0.65 V, on `signoff/pending` |
| Dump-node offset from vctrl after 5 ns pulses, 0.45 / 1.35 V (check limit 10 mV) | +9.7 to +11.4 / -9.8 to -10.8 mV | not run on this cell | not run | the same run |
| Static phase offset from the PFD and pump under mismatch, abs(mean) + 3 sigma of 30 seeds, worst of 0.65, 0.9 and 1.15 V (target 50 ps) | 48.9 ps | 56.9 ps | not run | schematic with extracted kit cells, benches/blocks_pump.py --mismatch 30 (doc/records/pump_mismatch.txt); over the target at ss_hot, on `signoff/pending` |
| Divider, N = 13 to 20, and after a 10 us stop at 125 C | exact | exact, also at 1.4 GHz | exact | schematic, benches/blocks_divpfd.py (doc/records/divider_static.txt), before the kit cells' junctions |
| Divider through a 2 us pd stop driven by the oscillator, ckd while stopped and the counts after release | 0.055 mV, 13 periods of exactly 20 | 0.019 mV, 15 periods of exactly 20 | not run | schematic with extracted qdiv and kit cells, benches/blocks_divpfd.py pdstop (doc/records/divider_static.txt) |
| Bias start-up after a 1 us supply ramp, reference and tail | 1.41, 2.30 us | 1.58, 2.60 us | 1.29, 2.19 us | schematic, benches/blocks_chain.py (doc/records/bias_startup.txt) |
| qdiv alone, I-to-Q error, worst of 30 mismatch seeds outside signoff (the row itself is judged at tt only) | see the results table | 1.67 deg, 3 of 30 over 1.4 | 0.85 deg | extracted layout, `qdiv_alone.py --seed 1` to `30` (doc/records/qdiv_matching.txt) |
| qdiv alone without mismatch: supply current, pd leakage with the clock still, ck to clk_i delay pushing, clock load | 0.75 mA, 5.2 nA, -262 ps/V, 71 fF | 0.73 mA, 117 nA, -306 ps/V, 70 fF | 0.78 mA, 1.0 nA, -206 ps/V, 72 fF | extracted layout, benches/qdiv_alone.py on a9a5096 (doc/records/qdiv_alone_nominal.txt) |

Runs made once and kept in doc/records: the loop with the reference 2 ns ahead at tt locks with pfd_rst holding the PFD clear (loop_reference_leads_tt.txt), and a 50 mV supply drop in the locked tt loop moved vctrl by 6.8 mV with 0.17 ns of peak error (loop_supply_step_tt.txt). Both ran on the design before vcobuf and qdiv were resized, and were not run again. The plots are doc/plots/tuning_tt.png (`make osc-plot`, the schematic at tt as it is now), phase_noise_tt.png (`make noise-plot`), lock_tt.png (`make loop`) and bank_step_tt.png (`make bank-step`), these three from the schematic at tt before that resize and before the V-to-I's last change, and qdiv_layout.png (`make layout`), the drawn qdiv as it is now.

The planted faults of the loop and the logic are [[fault]] entries of signoff/ditra.toml. tests/faults/vtoi_bypass.patch, a V-to-I that reaches the tail without the band scaling, fails bandwidth_high at every corner (5.72 to 5.89 MHz in the CI run on 43994ea; doc/records/fault_vtoi_bypass.txt holds an earlier run). The logic has two: tests/faults/tracker_wrong_way.patch, a drift tracker that steps away from the window, fails 4 cases of the logic bench, and tests/faults/toggle_bit_watchdog.patch, a watchdog on a single toggle bit in place of the 2-bit Gray count, fails 14, because the harness lets a synchroniser's first flop resolve either way when its input moves within 100 ps of the clock (doc/records/logic_bench_toggle_bit.txt). The drawn qdiv has two more in signoff/qdiv.toml: tests/faults/qdiv_same_phase.patch clocks both latches on one phase in the schematic and the layout script, and tests/faults/q_route_detour.patch adds a 120 um metal3 detour to the Q route. qdiv_iq_spacing catches the same-phase latches, which read 180 deg in all 30 samples, because their outputs no longer halve the clock. The detour, 6.2 fF on q by signoff extract, reads 1.59 deg worst against 1.03 deg clean in the CI run, under the row's 2 deg, so it is not caught and stands on `signoff/pending`.

## CPU time per corner

Measured by the CI run on a clean clone of 43994ea (2026-12-22), in minutes of CPU on one core each, with the corners, samples and benches sharing the machine's eight cores and nothing else running. The whole of `.ci/run` took 32 minutes, the spec check of signoff/ditra.toml 17.0, its faults check 10.7, and signoff/qdiv.toml about 2.2. This machine ran the benches two to three times faster than the one of the earlier table on cc236da, so the minutes below leave more room than the factors in signoff/ditra.toml's comments, which were set from that run. The faults check is set by vtoi_bypass, which runs the whole model bench at every corner. Every bench's minutes in signoff/ are at least three times its worst figure below.

| Bench | tt | ss_hot | ff_cold | Note |
|---|---|---|---|---|
| osc | 2.4 | 2.2 | 2.8 | 32 bands at three control voltages, the bank codes, pushing and drift; minutes 30 |
| model | 9.1 | 8.9 | 9.1 | logic in the loop 4.6 to 4.8 (lock runs at 16 phases and 8 N, bank steps and four ramps); minutes 75 |
| loop | 9.5 | 9.4 | 10.7 | settling run 2.6 to 2.7, ten transistor cycles 3.9 to 4.0; minutes 120 |
| quad, per sample | 0.45, worst 0.55 | 0.39, worst 0.52 | 0.40, worst 0.49 | mean and worst of 30 samples; minutes 6 |
| qdiv_alone, per sample | 0.16, worst 0.17 | | | 30 samples at tt, signoff/qdiv.toml; minutes 5 |
| logic | 0.4 | | | 27 cases, the bench's own count; no corner; minutes 10 |
| flow | 6.9 | | | the stock flow's run on two threads (4.4 min wall), as the flow bench prints it; the timing, reset test and reports are not in it; no corner; minutes 60 |

## Using the repository

The sign-off tool `signoff` is needed, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, all of which stand on `signoff/pending`. The other tools are ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and Python 3 with the packages in `requirements.txt` (cocotb among them), and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | runs the tests (pytest), the test command of this repository |
| `make netlists` | netlists every leaf schematic into `build/xschem`, draws qdiv into `build/layout/qdiv.gds`, and extracts it and every kit cell that signoff/ditra.toml lists into `build/extracted` (`signoff extract`, capacitance only) |
| `make layout` | draws qdiv with Magic from layout/qdiv.tcl and renders `doc/plots/qdiv_layout.png` |
| `signoff run signoff/qdiv.toml` | the drawn qdiv: DRC in Magic and KLayout, LVS, extraction, its qdiv_alone row under 30 mismatch samples at tt, and its two planted faults |
| `signoff run signoff/ditra.toml` | every bench at every corner and both planted faults, judged against the specification |
| `signoff sim signoff/ditra.toml BENCH --corner tt` | one bench (osc, quad, loop, model or logic) at one corner, or the flow bench, which has no corner |
| `make flow` | the logic through the stock OpenROAD flow (flow/), its slack at the slow and fast corners, route violations, cells, area and power, and the reset test on its netlists |
| `signoff sim signoff/qdiv.toml qdiv_alone --corner tt` | the drawn qdiv's own bench on its extraction (`--schematic` for the schematic) |
| `make rtl`, `make reset-test`, `make rtl-smoke`, `make rtl-gates` | lint and synthesis of the logic, its Icarus reset test, smoke cases on the RTL and on the gate netlist |
| `make loop` | the whole loop on transistors at tt in one run, `doc/plots/lock_tt.png` |
| `make bank-step` | a one-unit bank step in the locked tt loop, `doc/plots/bank_step_tt.png` |
| `make noise-plot` | the oscillator's phase noise by source at tt, `doc/plots/phase_noise_tt.png` |
| `make osc-plot` | the tuning curves at tt, `doc/plots/tuning_tt.png` |
| `make crossings` | each block's shortest bench and the model bench's bandwidth and margin at the four crossings of benches/crossings.toml, and the loop bench at the two supply crossings, written to doc/records/crossings_*.txt, failures included |
| `make behavioural` | the loop on ideal blocks at the plan's values, `doc/plots/behavioural_lock.png` |
| `DITRA_CORNER=tt .venv/bin/python benches/blocks_*.py` | the block checks of the chain, divider and PFD, pump, phase window and quadrature path |
| `DITRA_CORNER=tt .venv/bin/python benches/quad.py --seed 3` | one mismatch sample of the quad bench outside signoff. Outside signoff every bench simulates qdiv's extraction from `build/extracted`, as signoff does, so this repeats signoff's sample 3 (qdiv_alone.py --seed 3 and signoff's sample 3 both read 0.3218 deg at tt on the layout before its last redraw, the one comparison made). `--schematic` takes qdiv's schematic instead, a different view and so a different figure. qdiv_alone.py and blocks_quad.py take both options too |

CI runs `bash .ci/run`, which installs what it needs, builds the netlists, runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem | the leaf schematics and symbols, drawn, with the reason for each size beside its device |
| layout | the Magic script that draws qdiv, and the script that renders its plot |
| spice | the hand-written levels vco, divider and pll |
| rtl | the control logic in SystemVerilog (doc/logic.rst) |
| flow | the configuration and constraints of the stock OpenROAD flow on the logic |
| model | the sampled loop model, its fits and its noise and jitter code (model/README.md) |
| benches | the signoff benches (osc, loop, model, logic, flow), the cocotb harness in benches/cosim, the block checks and the measurement code |
| tests | pytest tests, with cases, RTL test benches and planted faults |
| signoff | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc | design review, failure notes, the logic's description, one-off run records (doc/records) and plots |
