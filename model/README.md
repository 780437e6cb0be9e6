# Loop model

The loop model is a sampled z-domain description of the Ditra PLL in Python. It steps once per
50 MHz reference cycle, takes every parameter from block simulations, and is what the model bench
uses for bandwidth, phase margin, jitter, lock time, the temperature ramps and the bank step. The
logic's cocotb bench drives it cycle by cycle in place of the analog blocks.

## How a cycle is computed

We work in the oscillator's time. A window starts at the ref_clk edge less the divider delay, so
a feedback edge placed at time t inside the window reaches the PFD t after ref_clk, and the pump
charge that the PFD releases at ref_clk lands `divider_delay_s` into the window.

1. Oscillator. The frequency at the window start is
   f = f_mid(band, T) (1 - s)^(bank - 24) r(veff), with veff held inside the V-to-I range, veff
   being vf through the V-to-I's slow doublets (below). f_mid comes from the band table at vmid,
   s is the unit step on the side of mid-code that the code is on, and r is the tuning curve,
   the monotone cubic through the measured f / f_mid of the tuning bands (see Fits). Between the
   tuning bands r and s are interpolated in band, and every quantity is interpolated in
   temperature by the polynomial through the measured temperatures (quadratic for -40, 27 and
   125 C). Kvco/f wherever the model uses it is the local slope r' / r.
2. Network. The states are v1 (C1), v2 (vctrl, the whole node C2), vf, the frequency-setting
   voltage behind the V-to-I and tail pole, and one slow state per doublet. With the pump charge
   q landing at D, the end of the window is exactly
   x' = e^(AT) x + (integral of e^(As) B) (i_leak, vmid) + e^(A(T - D)) b q,
   with the matrices computed once by matrix exponential. The oscillator follows veff
   `vtoi_delay_s` late (the V-to-I's excess delay, tau), so the window's phase is the integral of
   veff from -tau to T - tau. Two more rows give the integral from 0 to T - tau and from T - tau to
   T, and the second is carried into the next window. The integral is exact for any delay
   shorter than the window.
3. PFD. It is a tri-state detector with the pulse bookkeeping of the real one. A down pulse
   ends at the reference edge, so its charge is known before the window's phase is worked out.
   An up pulse starts at the reference edge and ends at the first feedback edge, which is placed
   from the phase without the pulse's own charge. Each pulse is charged Q(width) once in total.
   Q comes from the measured tables at the vctrl that the window starts at, interpolated linearly
   between the two nearest tables (held beyond the outer ones) and continued with the measured
   Icp beyond each table's ends. The table already holds whatever the pump does while up and dn
   overlap. `pfd_reset_s` is the flops' own reset time (their internal reset held low), and a
   feedback or reference edge that arrives inside it is lost.
4. Divider. Edges fall where the accumulated phase passes multiples of N, spread over the window
   at its mean frequency.
5. Phase window. ph_in and ph_out compare error_s with their own thresholds on each side:
   `phwin_in_lag_s` and `phwin_out_lag_s` when the feedback lags (error_s >= 0),
   `phwin_in_lead_s` and `phwin_out_lead_s` when it leads.

The V-to-I's gain against vctrl is not flat below the loop's band. The fixed-share units' drains
couple into their filtered gate, so the tail current takes a vctrl step at once with its
high-frequency gain and then settles, over tens of microseconds, to a gain that is higher at
ss_hot by about 15% (chain deck in band 25, schematic, in the V-to-I doublet record). The oscillator points, taken at fixed vctrl, give the DC gain, while the loop
around 2 MHz sees the high-frequency one. We model each such slow doublet j by its ratio r_j (gain
at DC over gain above it) and time constant tau_j, that is the transfer
(1 + s tau_j / r_j) / (1 + s tau_j). In the time domain this is
veff = vf / r + s_1 (1 - 1 / r) for one doublet, s_1 being vf through a first-order lag of tau_1,
and for several the partial fractions of their product, veff = d vf + sum of w_j s_j with
d = product of 1 / r_j and d + sum of w_j = 1. The DC tuning law from the oscillator points
therefore holds unchanged. For example, with r = 1.15 and tau = 35 us a 10 mV step of vf moves
the frequency at once as 8.7 mV would, and the rest follows over the next 100 us.

The pole, the delay and the doublets change with the band, because the tail current does. At
ss_hot the doublets are 1.05 in band 16 but 1.13 and 1.027 in band 25, where N = 20 locks (model
and loop benches at ss_hot, schematic, in the V-to-I doublet model record). The
model therefore takes them per band (`vtoi_band`), measured at the corner's temperature in the
bands where Kvco/f is measured. Between those bands each value is interpolated linearly in band,
and beyond them it is held, as Kvco/f is. They are not interpolated in temperature, so a ramp
keeps the corner's V-to-I. Every band carries the same number of doublets, so that the state
vector does not change with the band. A band that shows fewer gets a ratio of 1 in the missing
place, which is no doublet at all. In a band halfway between a band with 1.13 and 1.027 and one
with 1.05 and 1, the loop sees 1.09 and 1.0135. A band change keeps the doublets' states, and the
delayed part of the last window's phase, which covered the old delay, is stretched to the new one
at the present veff.

The preset is a conductance from vmid to C1, sized so that the network's slow root matches the
measured preset time constant.

A band change with filt_byp high (every step of the search, the last one included) moves the
frequency at once. With filt_byp low, as after a band override in lock, `band_step_slow_share` of
the log frequency step follows with `fixed_filter_tau_s` and the rest moves at once. The share
is signed, positive when the frequency lags its step and negative when it overshoots. It is not
the fixed DAC's share of the tail current (`fixed_share`, which the model bench prints), because
the band bits switch the fixed share's unit sources at once and only the disturbance of their
shared filtered gate settles slowly. The nominal set takes a lag of 0.022 as a round figure for
tests.

The linear model (`model.linear`) uses the same matrices with the pump's gain near zero at its
vctrl (Kq, interpolated between the tables' fitted gains), so
L(z) = Kq (Kvco/f) ((c + c'/z) (zI - Phi)^-1 g + d + d'/z) / (z - 1) in seconds of edge timing,
where N drops out and the primed terms are the integral's late part. This L(z) is exactly the alias
sum Kq f_ref sum over m of G(s + j m 2 pi f_ref) of the continuous loop G with its charge impulses,
which a test checks. Bandwidth is always the -3 dB point of H = L / (1 + L) on z = exp(j 2 pi f T).
The phase margin is read at the first unity crossing of L, and it includes the sampling, the pole,
the doublets, the V-to-I delay and the divider delay. The rows take Kq and Kvco/f at each of vwl, vmid and vwh.

## Using it

| Call | Gives |
|---|---|
| `SampledLoop(params, n, band, bank, temperature_c)` | the per-cycle model with its controls as attributes |
| `loop.step()`, `loop.step(reference=False)` | one reference cycle, with or without a reference edge |
| `loop.shift_reference(seconds)` | moves the reference edge that ends the next window, and all later ones |
| `loop.set_state(vctrl_v, v1_v, error_s)` | places the filter and the next feedback edge |
| `loop_figures(params)` | bw_min_mhz, bw_max_mhz, pm_min_deg over N = 13 to 20 and vctrl at vwl, vmid and vwh |
| `jitter_by_source(params, n, sources)` | rms jitter at I from 10 kHz to 25 MHz by source, and the total |
| `runs.phase_step`, `runs.worst_start_phase`, `runs.bank_step`, `runs.temperature_ramp` | the model bench's runs |
| `runs.trajectory(params, n, band, bank, vctrl_v, cycles, reference_step_s, step_cycle)` | error_s per cycle from a given state with a reference step, for the comparison with the transistor loop |
| `python -m model [set.json]` | the figures below for a parameter set |

After each step the loop holds fb_count and fb_edges (times after ref_clk), error_s (fb minus ref,
positive when the feedback lags), ph_in, ph_out, win_hi, win_lo, vctrl_v and frequency_hz.
error_s has the sign of the transistor loop bench's phase error (`phase_errors` in
benches/measure.py, the nearest fb_clk edge less the ref_clk edge at the PFD inputs), so a
reference that lags, with ref_clk after the feedback edge, reads negative in both. While the
PFD is held clear, error_s is the nearest feedback edge and ph_in and ph_out are low. The bank is a
code from 0 to 48 (the number of units on), which the cocotb bench counts from the thermometer
bus.

The noise inputs are one-sided spectra on an increasing grid that covers 10 kHz to 25 MHz:

| Path | Unit | Transfer to the output edge |
|---|---|---|
| oscillator | dBc/Hz on the oscillator, or s^2/Hz | 1 - H |
| input (reference, refbuf, divider, PFD) | dBc/Hz on f_ref, or s^2/Hz | H, which is N H in radians |
| pump | A^2/Hz, averaged over the cycle | node impedance, pole, doublets, delay, Kvco/f / s, then 1 / (1 + L) |
| resistor | V^2/Hz in series with R (4kTR by default) | divider onto vctrl, then as the pump |
| output (qdiv, obuf) | dBc/Hz on I, or s^2/Hz | 1 |

## Fits

Every fit in `model.fits` takes the raw measurement and returns parameter fields:

| Fit | From | Gives |
|---|---|---|
| `fit_pump` | charge per cycle against up - dn width, at one or more vctrl | the tables, and the gain and offset near zero at each vctrl |
| `fit_vctrl_node` | .ac impedance of vctrl with its loads | R, C1, C2 |
| `fit_oscillator` | frequency points over band, bank, vctrl and temperature | the band table, the tuning curves, unit steps |
| `fit_preset` | vctrl settling through the preset | preset_tau_s |
| `fit_pole` | .ac of tail current against vctrl | the -3 dB pole and the excess delay beyond it |
| `fit_vtoi` | .ac of tail current against vctrl from 100 Hz or below | the slow doublets, then `fit_pole` on the transfer with them divided out |
| `vtoi_by_band` | one `fit_vtoi` result per band | the per-band fields, each band filled out to the same doublets |
| `fit_tuning_range` | DC tail current (or frequency) against vctrl, swept past both knees | tuning_low_v, tuning_high_v |
| `fit_fixed_share` | tail current at vmid, and with the V-to-I copy at its floor | fixed_share, a bench figure that the model does not use |
| `fit_fixed_filter` | tail current after a band change with filt_byp low | fixed_filter_tau_s, band_step_slow_share |
| `fit_leakage` | net current into vctrl at several vctrl | the signed worst |

The tuning curves are kept as measured. At every temperature each tuning band holds f / f_mid at
its vctrl points, which must be the same in every tuning band and at every temperature, with two
or more on each side of vmid, and the frequency must rise from each point to the next, or the fit
raises. The model runs the monotone piecewise cubic (Fritsch and Carlson, with the end slopes that
scipy's PCHIP takes) through these points and a straight line with the end slopes beyond them, so
Kvco/f at vwl, vmid and vwh is the local slope of a curve through every measured point. On a
known curve, f = a + b v + c v^3 at 0.45, 0.65, 0.9, 1.15 and 1.35 V, the cubic's slope is
within 1.5% at vmid and 2.5% at 0.65 and 1.15 V (tests/test_model_fits.py). The model bench adds
points at vmid +- 0.1 V, and at the corner's temperature it measures held-out points 40 mV either
side of every tuning point and of vwl and vwh, which the fit never sees, and prints the fitted
Kvco/f against theirs (`kvco_b<band>_p<index>_*`, the worst in `kvco_miss_worst_pct`).

The ring's Kvco/f is not a smooth quadratic in vctrl. At ss_hot it has its minimum near vmid
and rises again on both sides, so the quadratic pinned at vmid that the cubic replaced missed
the held-out slope by +9.6 and +10.7% at vmid and by -5.2 and -5.8% at vwl in the two tuning
bands, and the cubic misses by +1.5% and -0.9% there. Its largest miss, about 3%, is at the end
points 0.45 and 1.35 V, where the end slope rests on one side only (model bench, ss_hot,
schematic, doc/records/kvco_fit.txt).

The excess delay is fitted on the phase up to 5 MHz, about four times the crossover, because
that is where it costs the margin. `fit_vtoi`, which the benches use, first fits the doublets
and a gain and a delay to the log of the transfer up to 5 MHz, adding doublets (at most two)
until the pole and delay that `fit_pole` then finds follow the phase within 0.5 deg, and the whole
fit follows the gain within 0.87% (0.5 deg in radians). The .ac must start a decade below the
slowest doublet's corner, which the benches do from 10 Hz. `vtoi_by_band` fills out a band that
shows fewer doublets from the nearest band that shows the most. Each of its own doublets takes the
place with the nearest time constant, and a place left over keeps that band's time constant with a
ratio of 1. For example, a transfer that falls 3 dB at 87 MHz but shows
-1.2 deg at 1.27 MHz, where the pole alone gives -0.8 deg, fits about 0.8 ns. Each knee of the
tuning range is where the slope has fallen to half its value at vmid, and the model holds the
frequency flat beyond it. `fit_fixed_filter` takes the slow share as the exponential at the band
change over the whole step, from the last point before the change to the fitted final value. For
example, a tail current that steps from 2.000 to 2.064 mA and shows a slow part of -1.4 uA at the
change gives 0.022, a lag. A parameter set that still holds `fixed_share` fails to load with the
name of the field that replaced it, so it has to be fitted again.

## Figures at the plan's values

From `.venv/bin/python -m model` on the nominal set (model only, no corner; record in
doc/records/model_nominal.txt). The cycle times were taken with the 8 cores shared and moved by
about 1 us from run to run. The nominal set has the plan's loop (Icp 72 uA, R 16 kohm,
C1 36 pF, C2 1.5 pF, a straight tuning curve with Kvco/f 0.15 per V at vmid), one pump table at vmid, an 80 MHz pole with no
excess delay, a 1 ns divider delay and the plan's tuning range (0.45 to 1.35 V) and fixed-share
filter (16 us).

| Figure | Value |
|---|---|
| Bandwidth, N = 13 to 20, vctrl 0.65 to 1.15 V | 1.90 to 2.06 MHz |
| Crossover | 1.28 to 1.38 MHz |
| Phase margin | 65.7 deg |
| Acquisition from the worst of 32 start phases, vctrl at vmid | 84 cycles (1.7 us) |
| One-unit bank step (1.2%), peak error | 1.2 ns |
| Python time per cycle in lock | 4.2 to 5.3 us, about 0.5 us more with three pump tables and a V-to-I delay, and about 1.3 us more with the temperature moving |

The plan quotes about 2.1 MHz and 60 deg for the same loop. Its figures match a model that
delays the pump charge by half a reference period. Our sampled loop does not have that delay,
because the charge arrives as a short pulse at the reference edge, and with C2 at 1.5 pF it agrees
with the continuous-time loop within 1 deg and 2% below crossover. Adding 10 ns to the loop delay in
our model gives 2.17 MHz and 61.4 deg. A V-to-I delay costs the margin about three quarters of its
phase at crossover, because the sampled loop's images give some of it back. At N = 20 and vmid,
`LinearLoop(...).figures()` on the nominal set (model only) gives 65.43, 64.99 and 63.78 deg with
0.8, 2 and 5 ns against 65.72 deg with none.

## Tests

tests/test_model_linear.py, test_model_jitter.py, test_model_fits.py, test_model_loop.py,
test_model_parameters.py, test_model_runs.py and test_model_ramps.py hold the known-answer tests:
the textbook second-order loop, the linear loop against the alias sum of the continuous one with
and without a V-to-I delay, its gain above the doublets, its gain in a band between two V-to-I
bands (between theirs, and held beyond them), the jitter integrator on 1/f^2 noise
through a known high-pass, the fits on synthetic records, the sampled loop against its own
linearisation (with pump tables by vctrl, with a delay, with doublets and with the V-to-I by band),
its frequency through a doublet after a vctrl step and after a band change, and in a large step, the plan's loop, the trajectory's sign through
the transistor bench's own `phase_errors`, and the ramps with a stand-in tracker in Python. The
ramps take about 45 s.
