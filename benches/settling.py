"""Behavioural oscillator and divider for the settling run, from the corner's oscillator points."""

import math

import numpy
from scipy.interpolate import PchipInterpolator

# Full-swing ramp of the behavioural feedback edge, about as fast as the kit source that the
# feedback path delay was measured with. The bench's 50 ps step cap puts a time point inside
# every ramp on both sides of its mid crossing, so the edge time is exact at the source.
EDGE_RAMP = 100e-12

# the integrator states carry 1 pF, so their currents stay near the pump's
STATE_FARAD = 1e-12

# timing error node in ns
TAU_SCALE = 1e-9


class Law:
    """Frequency through the measured points of one band and bank at the corner.

    Between the points it is the monotone cubic through them (scipy's PCHIP, not the model's own
    code), beyond them a straight line with the end slopes, and vctrl is held inside low_v..high_v.
    """

    def __init__(self, vctrl_v, f_hz, low_v, high_v):
        vctrl = numpy.asarray(vctrl_v, dtype=float)
        frequency = numpy.asarray(f_hz, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != frequency.shape or vctrl.size < 3:
            raise ValueError("the frequency law needs three or more points, one frequency each")
        if not (numpy.all(numpy.isfinite(vctrl)) and numpy.all(numpy.isfinite(frequency))
                and math.isfinite(low_v) and math.isfinite(high_v)):
            raise ValueError("the frequency law holds a non-finite value")
        if numpy.any(numpy.diff(vctrl) <= 0):
            raise ValueError("the law's points must increase in vctrl")
        if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
            raise ValueError("the law's frequencies must be positive and rise with vctrl")
        if not low_v < high_v:
            raise ValueError("the tuning range is empty")
        self.vctrl_v, self.f_hz = vctrl, frequency
        self.low_v, self.high_v = float(low_v), float(high_v)
        self._curve = PchipInterpolator(vctrl, frequency, extrapolate=False)
        self._ends = self._curve.derivative()(vctrl[[0, -1]])

    def frequency(self, vctrl_v):
        v = numpy.clip(numpy.asarray(vctrl_v, dtype=float), self.low_v, self.high_v)
        below = self.f_hz[0] + self._ends[0] * (v - self.vctrl_v[0])
        above = self.f_hz[-1] + self._ends[1] * (v - self.vctrl_v[-1])
        inside = self._curve(numpy.clip(v, self.vctrl_v[0], self.vctrl_v[-1]))
        return numpy.where(v < self.vctrl_v[0], below, numpy.where(v > self.vctrl_v[-1], above, inside))

    def kvco_over_f(self, vctrl_v):
        """Local slope over frequency; zero where vctrl is held."""
        if not self.low_v < vctrl_v < self.high_v:
            return 0.0
        v = min(max(vctrl_v, self.vctrl_v[0]), self.vctrl_v[-1])
        slope = float(self._curve.derivative()(v))
        return slope / float(self.frequency(vctrl_v))

    def expression(self, node):
        """The same law as an ngspice expression of a node voltage, one ternary per piece."""
        held = f"min(max(v({node}),{self.low_v:.12g}),{self.high_v:.12g})"
        x, f = self.vctrl_v, self.f_hz
        text = f"({f[-1]:.12g}+{self._ends[1]:.12g}*({held}-{x[-1]:.12g}))"
        coefficients = self._curve.c
        for k in range(x.size - 2, -1, -1):
            offset = f"({held}-{x[k]:.12g})"
            c3, c2, c1, c0 = (coefficients[index, k] for index in range(4))
            piece = f"({c0:.12g}+{offset}*({c1:.12g}+{offset}*({c2:.12g}+{offset}*{c3:.12g})))"
            text = f"(({held}<{x[k + 1]:.12g})?{piece}:{text})"
        return f"(({held}<{x[0]:.12g})?({f[0]:.12g}+{self._ends[0]:.12g}*({held}-{x[0]:.12g})):{text})"


def measured_law(rows, band, bank, low_v, high_v):
    """The law through the oscillator points (temperature, band, vctrl, bank, f) of one band and bank."""
    points = sorted((row[2], row[4]) for row in rows if row[1] == band and row[3] == bank)
    if len(points) < 3:
        raise ValueError(f"band {band} at code {bank} has {len(points)} oscillator points, the law needs three")
    if len({row[0] for row in rows if row[1] == band and row[3] == bank}) != 1:
        raise ValueError(f"band {band} at code {bank} has points at more than one temperature")
    vctrl, frequency = zip(*points)
    return Law(vctrl, frequency, low_v, high_v)


def core(name, law, n, f_ref, pole_hz, delay_s, divider_s, origin_s, vdd, doublets=()):
    """Subcircuit (vctrl, fb_src) of the oscillator and divider as one phase state.

    vctrl reaches the frequency through the V-to-I pole and a second pole for its excess delay,
    whose phase matches a delay of delay_s well below the pole, then through the slow doublets,
    given as (ratio, tau_s) pairs slowest first as the loop model carries them. The node tau
    holds, in ns, how late the divided clock runs against an ideal one at N f_ref whose rising
    edges fall at origin_s + k / f_ref. Integrating only that error keeps the state small, so the
    solver's tolerances hold its phase to well under a picosecond over the run. divider_s delays
    the divided phase by a first-order shift along the error's slope.
    """
    for label, value in (("pole", pole_hz), ("delay", delay_s), ("divider", divider_s), ("origin", origin_s),
                         ("f_ref", f_ref), ("vdd", vdd)):
        if not math.isfinite(value):
            raise ValueError(f"{label} is not finite")
    if pole_hz <= 0 or delay_s < 0 or f_ref <= 0 or vdd <= 0 or n < 1:
        raise ValueError("pole, f_ref, vdd and N must be positive and the delay at least zero")
    for ratio, tau in doublets:
        if not (math.isfinite(ratio) and math.isfinite(tau) and ratio > 0 and tau > 0):
            raise ValueError(f"a doublet needs a positive ratio and time constant, got {ratio}, {tau}")
    target = n * f_ref
    lines = [f".subckt {name} vctrl fb_src",
             f"gpole 0 vf1 vctrl vf1 {STATE_FARAD * 2 * math.pi * pole_hz:.12g}",
             f"cpole vf1 0 {STATE_FARAD:g}"]
    if delay_s > 0:
        lines += [f"gdelay 0 vf2 vf1 vf2 {STATE_FARAD / delay_s:.12g}", f"cdelay vf2 0 {STATE_FARAD:g}"]
        node = "vf2"
    else:
        node = "vf1"

    # doublets, veff = direct v + sum(weight lag) with each lag a first-order lag of v
    if doublets:
        from model.network import doublet_weights

        ratios, taus = zip(*doublets)
        direct, weights = doublet_weights(ratios, taus)
        terms = [f"{direct:.12g}*v({node})"]
        for index, (tau, weight) in enumerate(zip(taus, weights)):
            lines += [f"gslow{index} 0 vs{index} {node} vs{index} {STATE_FARAD / tau:.12g}",
                      f"cslow{index} vs{index} 0 {STATE_FARAD:g}"]
            terms.append(f"{weight:.12g}*v(vs{index})")
        lines.append(f"beff veff 0 v={'+'.join(terms)}")
        node = "veff"

    # slope of the timing error, 1 - f / (N f_ref)
    slope = f"(1-{law.expression(node)}/{target:.12g})"
    lines += [f"btau 0 tau i={STATE_FARAD / TAU_SCALE:.12g}*{slope}", f"ctau tau 0 {STATE_FARAD:g}",
              # a DC path for the operating point, a thousand seconds' time constant
              "rtau tau 0 1e15"]
    phase = f"({f_ref:.12g}*(time-{origin_s:.12g}-{TAU_SCALE:g}*v(tau)+{divider_s:.12g}*{slope}))"
    lines += [f"bfb fb_src 0 v={vdd:.12g}*min(max(0.5+sin(2*pi*{phase})/{2 * math.pi * f_ref * EDGE_RAMP:.12g},0),1)",
              f".ends {name}"]
    return "\n".join(lines)


def logic_gate(name, cell, a, y):
    """A kit gate on the logic's own supply, so the IP's supply current leaves it out."""
    return f"x{name} {a} 0 0 vlogic vlogic {y} sky130_fd_sc_hd__{cell}"


def logic_pin(name, net):
    """A logic flop's clock or data pin as a kit clkbuf_1 input."""
    return logic_gate(name, "clkbuf_1", net, f"{name}_nc")


def control_edge(name, net, moment, rising, vdd):
    """A control from the logic: a kit buf_2 driven by a 100 ps ramp at moment."""
    low, high = (0, vdd) if rising else (vdd, 0)
    return "\n".join([f"v{name} {net}_src 0 pwl(0 {low:g} {moment:.6e} {low:g} {moment + 100e-12:.6e} {high:g})",
                      logic_gate(name, "buf_2", f"{net}_src", net)])


def tie(net, high):
    return f"r_{net} {net} {'vdd' if high else '0'} 1"


def settling_deck(bench, core_text, band, vctrl, ref_edges, release, stop, max_step, ring_load, icp_code):
    """Every block that acts in the loop on transistors, the oscillator and divider as core_text.

    The logic releases pfd_rst and raises cp_en at release, so the operating point holds vctrl
    at its initial value with the pump off. vco_dac stays in the deck for its V-to-I gates on vctrl, with its tail into ring_load in place
    of the ring. The feedback edge reaches the pfd through a kit driver pair, as the divider's
    output would.
    """
    import model_bench

    x = bench.x
    vdd = bench.vdd
    nets = {f"b{bit}": f"b{bit}" for bit in range(5)}
    lines = ["vsupply vdd 0 {vdd}", "vlogic vlogic 0 {vdd}",
             f"vref ref_src 0 pwl({model_bench.clock_pwl(ref_edges, 0.5 / bench.f_ref, bench.ref_rise, vdd)})",
             "rref ref_src ref_in 50", "cref ref_in 0 1p",
             x("ref", "refbuf", ref_in="ref_in", ref_clk="ref_clk", vdd="vdd", vss="0"),
             logic_pin("logic_clock", "ref_clk"),

             # phase detector and pump
             control_edge("pfd_rst", "pfd_rst", release, False, vdd),
             x("pfd", "pfd", ref_clk="ref_clk", fb_clk="fb_clk", pfd_rst="pfd_rst", up="up", upb="upb", dn="dn",
               dnb="dnb", vdd="vdd", vss="0"),
             x("phwin", "phwin", up="up", dn="dn", ph_in="ph_in", ph_out="ph_out", vdd="vdd", vss="0"),
             logic_pin("sync_in", "ph_in"), logic_pin("sync_out", "ph_out"),
             control_edge("cp_en", "cp_en", release, True, vdd), tie("icp0", icp_code & 1), tie("icp1", icp_code >> 1),
             x("cp", "cp", up="up", upb="upb", dn="dn", dnb="dnb", cp_en="cp_en", icp0="icp0", icp1="icp1",
               ibias="ibias_cp", vctrl="vctrl", vdd="vdd", vss="0"),

             # bias, filter and window comparators
             tie("pd", False), tie("preset", False), tie("filt_byp", False),
             x("bias", "bias", pd="pd", ibias_vco="ibias_vco", ibias_cp="ibias_cp", ibias_winc="ibias_winc",
               vmid="vmid", vwl="vwl", vwh="vwh", vdd="vdd", vss="0"),
             x("lf", "lf", vctrl="vctrl", vmid="vmid", preset="preset", vdd="vdd", vss="0"),
             x("win", "winc", vctrl="vctrl", vwl="vwl", vwh="vwh", ibias="ibias_winc", pd="pd", win_lo="win_lo",
               win_hi="win_hi", vdd="vdd", vss="0"),
             logic_pin("sync_lo", "win_lo"), logic_pin("sync_hi", "win_hi"),

             # V-to-I gates on vctrl, then the behavioural oscillator and divider
             *[tie(f"b{bit}", band >> bit & 1) for bit in range(5)],
             x("dac", "vco_dac", **nets, vctrl="vctrl", ibias="ibias_vco", pd="pd", filt_byp="filt_byp",
               itail="vtop", vdd="vdd", vss="0"),
             ring_load.format(net="vtop"),
             core_text, "xosc vctrl fb_src osc_divider",
             "rfb fb_src fb_a 50", logic_gate("fb1", "inv_2", "fb_a", "fb_b"), logic_gate("fb2", "inv_4", "fb_b", "fb_clk"),
             logic_pin("count", "fb_clk"),

             # routes as in the pll level
             "cw_ref_clk ref_clk 0 24f", "cw_fb_clk fb_clk 0 16f",
             "cw_up up 0 7f", "cw_upb upb 0 5.5f", "cw_dn dn 0 7f", "cw_dnb dnb 0 5.5f", "cw_pfd_rst pfd_rst 0 16f",
             "cw_ph_in ph_in 0 16f", "cw_ph_out ph_out 0 16f",
             "cw_vctrl vctrl 0 31f", "cw_vtop vtop 0 4f", "cw_ibias_vco ibias_vco 0 31f",
             "cw_ibias_cp ibias_cp 0 25f", "cw_ibias_winc ibias_winc 0 25f", "cw_vmid vmid 0 24f",
             "cw_vwl vwl 0 25f", "cw_vwh vwh 0 25f",
             f".ic v(vctrl)={vctrl:.6f} v(xlf.c1top)={vctrl:.6f} v(xosc.tau)=0",
             ".options method=trap klu"]
    control = [f"tran 10p {stop:.6e} 0 {max_step:.4e}",
               "wrdata settle.txt v(ref_clk) v(fb_clk) v(vctrl) v(up) v(dn) v(ph_in) v(ph_out)"]
    return "\n".join(lines), "\n".join(control)
