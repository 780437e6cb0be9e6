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

Every figure below is from schematic simulation (no layout is extracted yet) in ngspice with the kit's corner models. The oscillator and loop figures come from `bash .ci/run` on a clean clone on 2026-12-20, which ran `signoff run signoff/ditra.toml` (benches osc and loop, results under build/signoff/ditra) and ended SIGNOFF OPEN with every open item on `signoff/pending`. The quadrature, pump and divider figures come from the block checks named in the last column, which run by hand and are not sign-off rows.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Oscillator low end, bank at 24, vctrl 0.45 V (osc_low) | at most 650 MHz | 455 | 377 | 559 | schematic, osc bench |
| Oscillator high end, vctrl 1.35 V (osc_high) | at least 1000 MHz | 1410 | 1127 | 1728 | schematic, osc bench |
| Least band overlap (band_overlap) | at least 30% | 44.6 | 45.4 | 44.2 | schematic, osc bench |
| Lock on transistors, N = 20 (lock_typical, lock_corners) | locked | 1 | 1 | 1 | schematic, loop bench |
| Settling after the 2 ns step to 100 ps | | 0.58 us | 0.74 us | 0.48 us | schematic, loop bench |
| Reference spur at I (ref_spur) | at most -33 dBc | -65.2 | -64.4 | -61.3 | schematic, loop bench |
| Supply power in lock (power) | at most 14 mW at tt | 8.44 | 8.30 | 8.77 | schematic, loop bench |
| One-unit bank step in lock, peak PFD error (bank_step, stretch) | 2 ns on the model | 1.03 ns | | | schematic, make bank-step on the kit-gate divider (doc/bank_step_tt.txt) |
| I/Q spacing error, 500 MHz, no mismatch | 3 deg on the extracted bench | 0.0 | 0.0 | 0.0 | schematic, benches/blocks_quad.py |
| I/Q spacing error, worst of 10 mismatch seeds | | 1.17 deg | | | schematic, benches/blocks_quad.py |
| Duty error, 500 MHz | 2% on the extracted bench | 0.10 | 0.88 | 0.42 | schematic, benches/blocks_quad.py |

Through the one-unit bank step at tt, applied through the unit's own control inverter, neither win_lo nor win_hi was asserted, no reference cycle slipped, and the phase error stayed inside the logic's 1.5 ns lock window (peak 1.03 ns, 0.13 ns and falling 1 us after the step). The plot is doc/plots/bank_step_tt.png and the lock transient at tt is doc/plots/lock_tt.png.

Figures of the blocks beside the rows, from the osc bench of the same run and from the block checks:

| Figure | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|
| Band for N = 20 at vmid, Kvco there | 16, 146 MHz/V | 26, 129 MHz/V | 9, 152 MHz/V | osc bench |
| Band for N = 13 at vmid, Kvco there | 4, 105 MHz/V | 8, 99 MHz/V | 1, 111 MHz/V | osc bench |
| Bank unit step, mean over each half of the bank | 1.03 to 1.48% | 0.91 to 1.33% | 1.10 to 1.59% | osc bench |
| Ring supply node at band 31, vctrl 1.35 V | 1.396 V | 1.393 V | 1.382 V | osc bench |
| Pump up/down mismatch, 0.45 to 1.35 V | 4.1% | 4.1% | | benches/blocks_pump.py |
| Pump net charge, up and down on for 0.4 ns | within 2.1 fC | within 4.6 fC | | benches/blocks_pump.py |
| PFD reset pulse | 315 to 336 ps | 447 to 474 ps | 225 to 240 ps | benches/blocks_divpfd.py |
| Divider, N = 13 to 20 | exact | exact, also at 1.4 GHz | exact | benches/blocks_divpfd.py |

## CPU time per corner

Measured at ss_hot on one core each, with the other corners and benches sharing the eight cores, by `bash .ci/run` (osc and loop, which took 31 minutes in all) and by the block check commands.

| Bench | Minutes at ss_hot | Note |
|---|---|---|
| osc | 4.2 | 32 bands at three control voltages and the bank codes, merged bank |
| loop | 26 | band search and alignment 5 minutes, then 1.3 us of closed loop in 21 minutes |
| benches/blocks_divpfd.py | 34 | every N at 1.0 and 1.4 GHz, start states |
| benches/blocks_pump.py | 14 | DC, pulse charge, node capacitance, comparators |
| benches/blocks_quad.py | 1.3 | no mismatch |

The plan's budget for the loop bench was 20 minutes a corner, and the loop still misses it by about a quarter. It was cut from 2.5 us to 1.3 us after the pump is enabled, and the divider from 244 to 121 transistors. The loop deck now holds about 530 transistors.

## Using the repository

The sign-off tool `signoff` is needed, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, all of which stand on `signoff/pending`. The other tools are ngspice, xschem and Python 3 with the packages in `requirements.txt`, and the SKY130 PDK under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make loop` | closes the whole transistor loop at tt and writes `doc/plots/lock_tt.png` |
| `make test` | runs the tests (pytest) |
| `make netlists` | netlists every leaf schematic into `build/xschem` |
| `make osc-plot` | the tuning curves at tt, `doc/plots/tuning_tt.png` |
| `make bank-step` | a one-unit bank step in the locked tt loop, `doc/plots/bank_step_tt.png` |
| `make behavioural` | the loop on ideal blocks at the plan's values, `doc/plots/behavioural_lock.png` |
| `signoff run signoff/ditra.toml` | every bench at every corner, judged against the specification |

CI runs `bash .ci/run`, which builds the netlists, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem | the leaf schematics and symbols, drawn, with the reason for each size beside its device |
| spice | the hand-written levels vco, divider and pll |
| benches | the signoff benches (osc, loop), the block checks and the measurement code |
| tests | pytest tests, with cases, fixtures and planted faults |
| signoff | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc | design review, failure notes and plots |
