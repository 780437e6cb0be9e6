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

RESULTS_TABLE

Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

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
| xschem/src | leaf cells as device lists, one per cell |
| xschem | the leaf schematics and symbols, generated from xschem/src by tools/schgen.py |
| spice | the hand-written levels vco, divider and pll |
| benches | the signoff benches (osc, loop), the block checks and the measurement code |
| tests | pytest tests, with cases, fixtures and planted faults |
| signoff | the sign-off configuration, its copy of the locked limits, and the pending list |
| doc | design review, failure notes and plots |
