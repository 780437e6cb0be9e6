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

Every figure below is from schematic simulation (no layout is extracted yet) in ngspice with the kit's corner models, or from the sampled loop model fitted to those simulations where the source column says model. Unless a row names another run, the figures come from `bash .ci/run` on a clean clone of commit 1768a46 on 2026-12-20, which ran `signoff run signoff/ditra.toml` (benches osc, model, loop and logic, results under build/signoff/ditra/spec). Every row that is not met stands on `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Oscillator low end, bank at 24, vctrl 0.45 V (osc_low) | at most 650 MHz | 471.8 | 417.6 | 537.3 | schematic, osc bench |
| Oscillator high end, vctrl 1.35 V (osc_high) | at least 1000 MHz | 1357 | 1135 | 1576 | schematic, osc bench |
| Least band overlap (band_overlap) | at least 30% | 55.1 | 52.0 | 58.4 | schematic, osc bench |
| Supply pushing at fixed codes, bands for N = 13 and 20 | under 10%/V | 4.3, -0.3 | 2.7, -1.3 | 6.3, 4.8 | schematic, osc bench |
| Drift at fixed codes, -40 to 125 C, bands for N = 13 and 20 | under 12% | 3.4, -2.5 | 1.4, -5.7 | 2.0, -1.8 | schematic, osc bench |
| Lowest -3 dB bandwidth, N = 13 to 20 (bandwidth_low) | at least 1.5 MHz | 2.06 | 1.78 | 2.01 | model fitted to schematic, model bench |
| Highest -3 dB bandwidth, N = 13 to 20 (bandwidth_high) | at most 3 MHz | 2.32 | 2.57 | 2.49 | model, model bench |
| Least phase margin (phase_margin) | at least 55 deg | 65.7 | 63.4 | 65.0 | model, model bench |
| Integrated jitter at I, 10 kHz to 25 MHz, worst N (jitter, jitter_stretch) | 12 ps, stretch 9 ps | 3.99 | 3.85 | 3.70 | model with .noise and ISF estimates, model bench |
| Reset release to lock, band search included, worst N (lock_time) | at most 20 us | 12.1 | 16.1 | 16.1 | model with the logic's RTL, model bench |
| lol flags in the -40 to 125 C ramps (drift_no_lol) | 0 | 0 | 0 | 0 | model with the logic's RTL, model bench |
| vctrl range in the ramps (drift_vctrl_low, drift_vctrl_high) | 0.45 to 1.35 V | 0.64 to 1.15 | 0.60 to 1.10 | 0.67 to 1.06 | model with the logic's RTL, model bench |
| Peak error after a one-unit bank step (bank_step, stretch) | at most 2 ns | 1.38 | 1.30 | 1.38 | model with the logic's RTL, model bench |
| Lock on transistors, N = 20 (lock_typical, lock_corners) | locked | 1 | 0 (pending) | 1 | schematic, loop bench's two runs |
| Model against the settling run after the 2 ns step (model_agreement) | at most 20% | 1.09 | not given (pending) | 1.57 | schematic and model, loop bench |
| Reference spur at I (ref_spur) | at most -33 dBc | -54.2 | -56.1 | -50.7 | schematic, loop bench, ten transistor cycles from lock |
| Supply power in lock (power) | at most 14 mW at tt | 8.86 | | | schematic, loop bench, ten transistor cycles from lock |
| Logic bench failures and cases (logic_bench, logic_cases) | 0 failures, at least 6 cases | 0 of 21 | | | RTL in Icarus around the model, logic bench |
| Outputs unknown after reset (logic_reset) | 0 | 0 | | | RTL in Icarus |
| I/Q spacing and duty cycle (iq_spacing, duty_cycle) | 3 deg, 2% on the extracted bench | not built | | | pending; block check only |

The loop bench uses the specification's two runs. The settling run keeps refbuf, pfd, phwin, cp, lf, winc, bias and vco_dac on transistors and replaces the oscillator and dividers by a behavioural core fitted at the corner. The second run puts the whole pll_loop on transistors for ten reference cycles from lock, which gives the spur and the power. At ss_hot the settling run overshoots to +0.37 ns after the step and is still 0.14 ns off after 110 cycles, outside the bench's 100 ps window. The model fitted at ss_hot follows it (+0.11 ns there), and a run with the V-to-I held flat behaved the same, so the loop appears to settle towards a static offset of about 0.1 ns, most likely from the pump's ss_hot leakage and aligned charge, which are not yet split. The V-to-I's .ac also holds a slow doublet (15% at ss_hot, 3% at tt) that the model's one pole and a delay miss by 0.74 deg, so the bench gives no step_error_pct at ss_hot. Both stand on `signoff/pending`, with two recorded attempts on the doublet (doc/failures.rst and doc/records/vtoi_doublet.txt). `make loop` still runs the whole loop on transistors in one run, and at tt it is 0.16 ns off 1.3 us after the pump starts (doc/records/loop_full_tt.txt).

Figures of the blocks beside the rows, from the same CI run and from the block checks:

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Oscillator phase noise at 1 MHz from 1 GHz, whole chain (N = 20 band) | -98.0 dBc/Hz | -98.8 dBc/Hz | -97.2 dBc/Hz | schematic .noise and ISF, estimate, model bench |
| The same, by source: ring, fixed share, V-to-I | -110.1, -108.2, -98.7 | -109.6, -109.5, -99.6 | -110.6, -108.1, -97.8 | schematic .noise and ISF, estimate, model bench (dBc/Hz at the band's own frequency) |
| Tail current noise at 1 MHz, bands for N = 13 and 20 | 32, 56 pA/rtHz | 35, 37 pA/rtHz | 30, 52 pA/rtHz | schematic, osc bench |
| Jitter at N = 13 and N = 20 | 3.99, 3.41 ps | 3.85, 3.46 ps | 3.70, 3.55 ps | model with .noise and ISF estimates, model bench |
| Pump leakage, cp_en high, up and dn low, 0.45 to 1.35 V | 0.06 nA | 0.97 nA | 0.06 nA | schematic, benches/blocks_pump.py (doc/records/pump_idle_leakage.txt); 3.5 nA at ff, 125 C, 1.71 V |
| Phase window ph_in and ph_out thresholds | 1.45, 5.88 ns | 1.84, 7.38 ns | 1.15, 4.88 ns | schematic, benches/blocks_phwin.py (doc/records/phwin_thresholds.txt) |
| PFD reset pulse | 315 to 336 ps | 447 to 474 ps | 225 to 240 ps | schematic, benches/blocks_divpfd.py |
| Divider, N = 13 to 20, and after a 10 us stop at 125 C | exact | exact, also at 1.4 GHz | exact | schematic, benches/blocks_divpfd.py (doc/records/divider_static.txt) |
| Bias start-up after a 1 us supply ramp, reference and tail | 1.42, 2.34 us | 1.58, 2.26 us | 1.29, 2.12 us | schematic, benches/blocks_chain.py (doc/records/bias_startup.txt) |

Runs made once and kept in doc/records: the loop with the reference 2 ns ahead at tt locks with pfd_rst holding the PFD clear (loop_reference_leads_tt.txt), and a 50 mV supply drop in the locked tt loop moved vctrl by 2.6 mV with 0.20 ns of peak error (loop_supply_step_tt.txt). The plots are doc/plots/tuning_tt.png and phase_noise_tt.png from the current chain (schematic), and lock_tt.png and bank_step_tt.png from the first cut of the loop before the current chain, pfd_rst and phwin (schematic, `make loop` and `make bank-step` on that design), which have not been run again since.

Both planted faults are [[fault]] entries of signoff/ditra.toml. tests/faults/vtoi_bypass.patch, a V-to-I that reaches the tail without the band scaling, fails bandwidth_high at every corner (5.35 to 6.09 MHz), and tests/faults/tracker_wrong_way.patch, a drift tracker that steps away from the window, fails the logic bench in 10 cases (doc/records/fault_vtoi_bypass.txt).

## CPU time per corner

Measured by the same CI run on one core each, with the corners and benches sharing the machine's eight cores. The whole of `.ci/run` took 28.5 minutes, the sign-off's spec check 19 of them and its faults check 8.

| Bench | tt | ss_hot | ff_cold | Note |
|---|---|---|---|---|
| osc | 3.3 | 2.9 | 3.9 | 32 bands at three control voltages, the bank codes, pushing and drift |
| model | 8.9 | 8.6 | 9.3 | block measurements 3 to 4, noise 2.2 to 2.5, logic in the loop 2.7 to 2.9; the specification allows 10 |
| loop | 13.3 | 13.8 | 15.9 | measurements 4.6 to 5.7, settling run 4.5 to 4.7, ten transistor cycles 4.0 to 5.6; the budget is 30 |
| logic | 0.3 | | | 21 cases, no corner |

## Using the repository

The sign-off tool `signoff` is needed, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, all of which stand on `signoff/pending`. The other tools are ngspice, xschem, Icarus Verilog, Yosys and Python 3 with the packages in `requirements.txt` (cocotb among them), and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make test` | runs the tests (pytest), the test command of this repository |
| `make netlists` | netlists every leaf schematic into `build/xschem` |
| `signoff run signoff/ditra.toml` | every bench at every corner and both planted faults, judged against the specification |
| `signoff sim signoff/ditra.toml BENCH --corner tt` | one bench (osc, loop, model or logic) at one corner |
| `make rtl`, `make reset-test`, `make rtl-smoke`, `make rtl-gates` | lint and synthesis of the logic, its Icarus reset test, smoke cases on the RTL and on the gate netlist |
| `make loop` | the whole loop on transistors at tt in one run, `doc/plots/lock_tt.png` |
| `make bank-step` | a one-unit bank step in the locked tt loop, `doc/plots/bank_step_tt.png` |
| `make noise-plot` | the oscillator's phase noise by source at tt, `doc/plots/phase_noise_tt.png` |
| `make osc-plot` | the tuning curves at tt, `doc/plots/tuning_tt.png` |
| `make behavioural` | the loop on ideal blocks at the plan's values, `doc/plots/behavioural_lock.png` |
| `DITRA_CORNER=tt .venv/bin/python benches/blocks_*.py` | the block checks of the chain, divider and PFD, pump, phase window and quadrature path |

CI runs `bash .ci/run`, which installs what it needs, builds the netlists, runs `make test` and then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem | the leaf schematics and symbols, drawn, with the reason for each size beside its device |
| spice | the hand-written levels vco, divider and pll |
| rtl | the control logic in SystemVerilog (doc/logic.rst) |
| model | the sampled loop model, its fits and its noise and jitter code (model/README.md) |
| benches | the signoff benches (osc, loop, model, logic), the cocotb harness in benches/cosim, the block checks and the measurement code |
| tests | pytest tests, with cases, RTL test benches and planted faults |
| signoff | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc | design review, failure notes, the logic's description, one-off run records (doc/records) and plots |
