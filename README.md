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

Every figure below is from ngspice with the kit's corner models. qdiv is drawn (layout/qdiv.tcl), and every bench that simulates it (osc, model, loop and quad) takes its capacitance-only extraction, while the other leaves are simulated from their schematics. Rows whose source says model come from the sampled loop model fitted to those simulations. Unless a row names another run, the figures come from `bash .ci/run` on a clean clone of commit 1f5b982 on 2026-12-21, which ran `signoff run signoff/ditra.toml` (benches osc, model, loop, quad and logic, results under build/signoff/ditra/spec) and `signoff run signoff/qdiv.toml`. signoff/qdiv.toml ended in SIGNOFF OPEN with DRC, LVS and extraction passed. signoff/ditra.toml ended in SIGNOFF FAIL only because duty_cycle, which the run found missed at ss_hot, was not yet on `signoff/pending`, and the next commit adds it. Every row that is not met stands on `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Oscillator low end, bank at 24, vctrl 0.45 V (osc_low) | at most 650 MHz | 478.2 | 425.8 | 542.3 | schematic, osc bench |
| Oscillator high end, vctrl 1.35 V (osc_high) | at least 1000 MHz | 1356 | 1135 | 1574 | schematic, osc bench |
| Least band overlap (band_overlap) | at least 30% | 54.2 | 50.5 | 57.8 | schematic, osc bench |
| Supply pushing at fixed codes, bands for N = 13 and 20 | under 10%/V | 6.7, 2.8 | 5.0, 1.9 | 9.0, 7.4 | schematic, osc bench |
| Drift at fixed codes, -40 to 125 C, bands for N = 13 and 20 | under 12% | 4.7, -1.2 | 2.7, -4.8 | 3.3, -0.9 | schematic, osc bench |
| Lowest -3 dB bandwidth, N = 13 to 20 (bandwidth_low) | at least 1.5 MHz | 1.82 | 1.61 | 1.76 | model fitted to schematic, model bench |
| Highest -3 dB bandwidth, N = 13 to 20 (bandwidth_high) | at most 3 MHz | 2.13 | 2.24 | 2.33 | model, model bench |
| Least phase margin (phase_margin) | at least 55 deg | 65.6 | 64.2 | 63.9 | model, model bench |
| Integrated jitter at I, 10 kHz to 25 MHz, worst N (jitter, jitter_stretch) | 12 ps, stretch 9 ps | 4.14 | 4.14 | 4.15 | model with .noise and ISF estimates, model bench |
| Reset release to lock, band search included, worst N (lock_time) | at most 20 us | 16.1 | 12.1 | 12.1 | model with the logic's RTL, model bench |
| lol flags in the -40 to 125 C ramps (drift_no_lol) | 0 | 0 | 0 | 0 | model with the logic's RTL, model bench |
| vctrl range in the ramps (drift_vctrl_low, drift_vctrl_high) | 0.45 to 1.35 V | 0.64 to 1.14 | 0.60 to 1.10 | 0.73 to 1.07 | model with the logic's RTL, model bench |
| Peak error after a one-unit bank step (bank_step, stretch) | at most 2 ns | 1.44 | 1.38 | 1.41 | model with the logic's RTL, model bench |
| Lock on transistors, N = 20 (lock_typical, lock_corners) | locked | 1 | 1 | 1 | schematic with extracted qdiv, loop bench's two runs |
| Model against the settling run after the 2 ns step (model_agreement) | at most 20% | 3.83 | 4.27 | 3.28 | schematic with extracted qdiv, and model, loop bench |
| Reference spur at I (ref_spur) | at most -33 dBc | -50.6 | -54.5 | -49.4 | schematic with extracted qdiv, loop bench, ten transistor cycles from lock |
| Supply power in lock (power) | at most 14 mW at tt | 9.28 | | | schematic with extracted qdiv, loop bench, ten transistor cycles from lock |
| Logic bench failures and cases (logic_bench, logic_cases) | 0 failures, at least 6 cases | 0 of 21 | | | RTL in Icarus around the model, logic bench |
| Outputs unknown after reset (logic_reset) | 0 | 0 | | | RTL in Icarus |
| I-to-Q spacing at 500 MHz, worst of 30 mismatch samples (iq_spacing) | at most 3 deg | 2.58 | 3.44 | 2.20 | schematic with extracted qdiv, quad bench; 1 of 30 over at ss_hot, on `signoff/pending` (on the schematic 2.52, 3.12, 2.03, doc/records/quad_schematic.txt) |
| Duty cycle error at 500 MHz, worst of 30 mismatch samples (duty_cycle) | at most 2% | 1.05 | 2.19 | 0.36 | schematic with extracted qdiv, quad bench; 4 of 30 over at ss_hot, on `signoff/pending` (on the schematic 0.91, 1.89, 0.47) |
| qdiv alone, I-to-Q spacing, worst of 30 mismatch samples (qdiv_iq_spacing) | at most 2 deg | 2.50 | | | extracted layout, qdiv_alone bench of signoff/qdiv.toml, whose samples signoff runs at tt only; 3 of 30 over, on `signoff/pending` |
| qdiv area (qdiv.area_um2) | | 467.3 um2 | | | extracted layout, 21.30 by 21.94 um, signoff/qdiv.toml |

The loop bench uses the specification's two runs. The settling run keeps refbuf, pfd, phwin, cp, lf, winc, bias and vco_dac on transistors and replaces the oscillator and dividers by a behavioural core fitted at the corner. The second run puts the whole pll_loop on transistors for ten reference cycles from lock, which gives the spur and the power. The pump steers always-on sources between vctrl and a dump node held at vctrl, so an aligned comparison leaves at most 1.2 fC on vctrl at any corner over 0.65 to 1.15 V (doc/records/pump_offset.txt, schematic). The earlier source-switched pump left -6.6 fC at ss_hot, which held the loop 0.1 ns off and outside the bench's 100 ps window. The model carries the V-to-I's pole, delay and slow doublets per band, fitted from the .ac of the tail current, and the vco_dac's filtered gate no longer carries the unit gates, so the doublet that was 15% at ss_hot is now 1.6% (doc/records/vtoi_doublet.txt, third attempt, and vtoi_doublet_model.txt). `make loop` runs the whole loop on transistors in one run at tt, and it now enters the 100 ps window 1.33 us after the pump starts and stays there (doc/records/loop_full_tt.txt, plot doc/plots/lock_tt.png).

Figures of the blocks beside the rows, from the same CI run and from the block checks:

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Oscillator phase noise at 1 MHz from 1 GHz, whole chain (N = 20 band) | -97.2 dBc/Hz | -98.6 dBc/Hz | -97.0 dBc/Hz | schematic .noise and ISF, estimate, model bench |
| The same, by source: ring, fixed share, V-to-I | -110.5, -107.9, -97.8 | -109.7, -109.0, -99.4 | -110.6, -107.2, -97.7 | schematic .noise and ISF, estimate, model bench (dBc/Hz at the band's own frequency) |
| Tail current noise at 1 MHz, bands for N = 13 and 20 | 33, 57 pA/rtHz | 35, 42 pA/rtHz | 31, 54 pA/rtHz | schematic, osc bench |
| Jitter at N = 13 and N = 20 | 4.14, 3.85 ps | 4.14, 3.63 ps | 4.15, 3.79 ps | model with .noise and ISF estimates, model bench |
| Pump leakage, cp_en high, up and dn low, 0.45 to 1.35 V | 0.004 nA | 0.026 nA | 0.004 nA | schematic, benches/blocks_pump.py (doc/records/pump_idle_leakage.txt); 0.030 nA at ff, 125 C, 1.71 V |
| Phase window ph_in and ph_out thresholds | 1.45, 5.88 ns | 1.84, 7.38 ns | 1.15, 4.88 ns | schematic, benches/blocks_phwin.py (doc/records/phwin_thresholds.txt) |
| PFD reset pulse | 306 to 337 ps | 436 to 479 ps | 222 to 249 ps | schematic, benches/blocks_divpfd.py pfd |
| Net charge of an aligned comparison, code 1, 0.65 to 1.15 V | -0.47 fC | +0.74 fC | +1.13 fC | schematic, benches/blocks_pump.py (doc/records/pump_offset.txt), worst point, no mismatch |
| Static phase offset from the pump under mismatch, abs(mean) + 3 sigma of 30 seeds | 79 ps | 111 ps | not run | schematic, benches/blocks_pump.py --mismatch 30 (doc/records/pump_mismatch.txt); over the 50 ps design target, on `signoff/pending` |
| Divider, N = 13 to 20, and after a 10 us stop at 125 C | exact | exact, also at 1.4 GHz | exact | schematic, benches/blocks_divpfd.py (doc/records/divider_static.txt) |
| Bias start-up after a 1 us supply ramp, reference and tail | 1.41, 2.30 us | 1.58, 2.60 us | 1.29, 2.19 us | schematic, benches/blocks_chain.py (doc/records/bias_startup.txt) |
| qdiv alone, I-to-Q error, worst of 30 mismatch samples (qdiv_iq_spacing, at most 2 deg) | 1.68 deg | 2.31 deg, 3 of 30 over | 1.20 deg | schematic, `signoff sim signoff/qdiv.toml qdiv_alone --schematic` (doc/records/quad_schematic.txt), before the layout; with the extracted qdiv see the results table |
| qdiv alone without mismatch: supply current, pd leakage with the clock still, ck to clk_i delay pushing | 0.48 mA, 3.5 nA, -305 ps/V | 0.47 mA, 94 nA, -357 ps/V | 0.50 mA, 0.55 nA, -233 ps/V | schematic, benches/qdiv_alone.py (doc/records/quad_schematic.txt) |

Runs made once and kept in doc/records: the loop with the reference 2 ns ahead at tt locks with pfd_rst holding the PFD clear (loop_reference_leads_tt.txt), and a 50 mV supply drop in the locked tt loop moved vctrl by 6.8 mV with 0.17 ns of peak error (loop_supply_step_tt.txt). Both were run again on the current design. The plots are doc/plots/tuning_tt.png (`make osc-plot`), phase_noise_tt.png (`make noise-plot`), lock_tt.png (`make loop`) and bank_step_tt.png (`make bank-step`), each from the schematic at tt, and qdiv_layout.png (`make layout`), the drawn qdiv.

The two planted faults of the loop are [[fault]] entries of signoff/ditra.toml. tests/faults/vtoi_bypass.patch, a V-to-I that reaches the tail without the band scaling, fails bandwidth_high at every corner (4.71 to 5.49 MHz in the CI run), and tests/faults/tracker_wrong_way.patch, a drift tracker that steps away from the window, fails the logic bench in 10 cases (doc/records/fault_vtoi_bypass.txt). The drawn qdiv has two more in signoff/qdiv.toml: tests/faults/qdiv_same_phase.patch clocks both latches on one phase in the schematic and the layout script, and tests/faults/q_route_detour.patch adds a 120 um metal3 detour to the Q route. Neither can be caught yet, because the clean qdiv_iq_spacing row already misses, and both stand on `signoff/pending`.

## CPU time per corner

Measured by the CI run on a clean clone of 4b34d34 (2026-12-21) on one core each, with the corners, samples and benches sharing the machine's eight cores. The whole of `.ci/run` took 31 minutes, the spec check of signoff/ditra.toml 17.9, its faults check 7.3, and signoff/qdiv.toml about 3. The earlier run on 1f5b982, with three block-check simulations running beside it, took 40 minutes and gave every row the same figure, but its quad samples took up to 63 s at ff_cold.

| Bench | tt | ss_hot | ff_cold | Note |
|---|---|---|---|---|
| osc | 3.1 | 2.7 | 3.3 | 32 bands at three control voltages, the bank codes, pushing and drift |
| model | 6.7 | 6.6 | 7.2 | block measurements 2.7 to 3.3, noise 1.6 to 1.7, logic in the loop 2.1 to 2.3; the specification allows 10 |
| loop | 10.9 | 10.4 | 13.2 | measurements 3.8 to 4.3, settling run 3.0 to 3.8, ten transistor cycles 3.6 to 5.1; the budget is 30 |
| quad, per sample | 0.46, worst 0.56 | 0.41, worst 0.61 | 0.57, worst 0.81 | mean and worst of 30 samples; the budget is 1 minute a sample |
| qdiv_alone, per sample | 0.20, worst 0.26 | | | 30 samples at tt, signoff/qdiv.toml |
| logic | 0.3 | | | 21 cases, no corner |

## Using the repository

The sign-off tool `signoff` is needed, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, all of which stand on `signoff/pending`. The other tools are ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys and Python 3 with the packages in `requirements.txt` (cocotb among them), and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | runs the tests (pytest), the test command of this repository |
| `make netlists` | netlists every leaf schematic into `build/xschem`, draws qdiv into `build/layout/qdiv.gds` and extracts it into `build/extracted/qdiv.spice` (`signoff extract`, capacitance only) |
| `make layout` | draws qdiv with Magic from layout/qdiv.tcl and renders `doc/plots/qdiv_layout.png` |
| `signoff run signoff/qdiv.toml` | the drawn qdiv: DRC in Magic and KLayout, LVS, extraction, its qdiv_alone row at every corner under mismatch, and its two planted faults |
| `signoff run signoff/ditra.toml` | every bench at every corner and both planted faults, judged against the specification |
| `signoff sim signoff/ditra.toml BENCH --corner tt` | one bench (osc, quad, loop, model or logic) at one corner |
| `signoff sim signoff/qdiv.toml qdiv_alone --corner tt` | the drawn qdiv's own bench on its extraction (`--schematic` for the schematic) |
| `make rtl`, `make reset-test`, `make rtl-smoke`, `make rtl-gates` | lint and synthesis of the logic, its Icarus reset test, smoke cases on the RTL and on the gate netlist |
| `make loop` | the whole loop on transistors at tt in one run, `doc/plots/lock_tt.png` |
| `make bank-step` | a one-unit bank step in the locked tt loop, `doc/plots/bank_step_tt.png` |
| `make noise-plot` | the oscillator's phase noise by source at tt, `doc/plots/phase_noise_tt.png` |
| `make osc-plot` | the tuning curves at tt, `doc/plots/tuning_tt.png` |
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
| model | the sampled loop model, its fits and its noise and jitter code (model/README.md) |
| benches | the signoff benches (osc, loop, model, logic), the cocotb harness in benches/cosim, the block checks and the measurement code |
| tests | pytest tests, with cases, RTL test benches and planted faults |
| signoff | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc | design review, failure notes, the logic's description, one-off run records (doc/records) and plots |
