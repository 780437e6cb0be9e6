"""Exact per-cycle update of the loop filter, the V-to-I pole and doublets, and the phase integral."""

import math

import numpy
from scipy.linalg import expm

# state order, with the doublets' slow states, the integral and its late part after vf
V1, V2, VF = range(3)


def doublet_response(s, ratios, taus):
    """The V-to-I doublets' transfer, 1 at DC: the product of (1 + s tau / ratio) / (1 + s tau)."""
    response = numpy.ones_like(s, dtype=complex)
    for ratio, tau in zip(ratios, taus):
        response = response * (1 + s * tau / ratio) / (1 + s * tau)
    return response


def doublet_weights(ratios, taus):
    """The doublets as partial fractions of vf: veff = direct vf + sum(weight_j lag_j).

    lag_j is vf through a first-order lag of tau_j. direct is the product of 1 / ratio, the share
    that follows at once, and the weights are the residues, so direct + sum(weights) = 1 at DC.
    """
    direct = math.prod(1 / ratio for ratio in ratios)
    weights = []
    for j, tau in enumerate(taus):
        zeros = math.prod(1 - other / (tau * ratio) for other, ratio in zip(taus, ratios))
        poles = math.prod(1 - other / tau for i, other in enumerate(taus) if i != j)
        weights.append(zeros / poles)
    return direct, weights


def preset_conductance(params):
    """Conductance from vmid to the C1 node that gives vctrl the measured preset time constant.

    The preset pulls C1, and vctrl follows through R, so the slow root of the two-capacitor network
    is set to -1/preset_tau_s. That root can never be faster than R C2.
    """
    a = 1 / (params.r_ohm * params.c1_f)
    b = 1 / (params.r_ohm * params.c2_f)
    s = 1 / params.preset_tau_s
    if s >= b:
        raise ValueError(f"preset_tau_s {params.preset_tau_s:.3g} s is not slower than R C2")
    return params.c1_f * s * (a + b - s) / (b - s)


def state_count(params):
    """v1, v2, vf and one slow state per doublet."""
    return 3 + len(params.vtoi_doublet_tau_s[0])


def system(params, band, preset=False):
    """Continuous matrices A and B (inputs leakage, vmid) with the V-to-I of a band.

    The states are v1, v2, vf, the doublets' lags of vf and last the integral of veff, the
    voltage that the oscillator follows.
    """
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    pole_hz, _, ratios, taus = params.vtoi_at(band)
    pole = 2 * math.pi * pole_hz
    conductance = preset_conductance(params) if preset else 0.0
    states = state_count(params)
    integral = states
    a = numpy.zeros((states + 1, states + 1))
    a[V1, V1] = -1 / (r * c1) - conductance / c1
    a[V1, V2] = 1 / (r * c1)
    a[V2, V1] = 1 / (r * c2)
    a[V2, V2] = -1 / (r * c2)
    a[VF, V2] = pole
    a[VF, VF] = -pole
    direct, weights = doublet_weights(ratios, taus)
    a[integral, VF] = direct
    for slow, (tau, weight) in enumerate(zip(taus, weights), start=3):
        a[slow, VF] = 1 / tau
        a[slow, slow] = -1 / tau
        a[integral, slow] = weight
    b = numpy.zeros((states + 1, 2))
    b[V2, 0] = 1 / c2
    b[V1, 1] = conductance / c1
    return a, b


def _propagate(a, b, length_s):
    """State transition and input integral of x' = a x + b u over length_s, u held."""
    size, inputs = b.shape
    augmented = numpy.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a
    augmented[:size, size:] = b
    whole = expm(augmented * length_s)
    return whole[:size, :size], whole[:size, size:]


class CycleMatrices:
    """One window of length_s in a band with the pump charge landing charge_at_s after its start.

    state(end) = phi @ state(start) + inputs @ (leakage, vmid) + charge * q. The oscillator sees
    veff vtoi_delay_s late, so its phase over the window is the integral of veff from -delay to
    length - delay. Row integral (the one after the states) gives the part from 0 to
    length - delay, and row late the part from length - delay to length, which the next window
    carries in. Both start from zero in every window, so only the states carry over.
    """

    def __init__(self, params, length_s, charge_at_s, band, preset=False):
        if not 0 <= charge_at_s <= length_s:
            raise ValueError("the charge must land inside the window")
        split = length_s - params.vtoi_at(band)[1]
        if split < 0:
            raise ValueError("the window is shorter than the V-to-I delay")
        a, b = system(params, band, preset)
        states = integral = state_count(params)
        transition, inputs = _propagate(a, b, length_s)
        early_transition, early_inputs = _propagate(a, b, split)

        self.phi = numpy.vstack((transition[:states, :states], early_transition[integral, :states],
                                 transition[integral, :states] - early_transition[integral, :states]))
        self.inputs = numpy.vstack((inputs[:states], early_inputs[integral],
                                    inputs[integral] - early_inputs[integral]))

        kick = numpy.zeros(states + 1)
        kick[V2] = 1 / params.c2_f
        response = expm(a * (length_s - charge_at_s)) @ kick
        early = expm(a * (split - charge_at_s)) @ kick if charge_at_s < split else numpy.zeros(states + 1)
        self.charge = numpy.concatenate((response[:states], [early[integral], response[integral] - early[integral]]))
        self.states = states
        self.length_s = length_s

        # plain floats for the per-cycle update
        self.rows = tuple(tuple(float(x) for x in row) for row in self.phi)
        self.input_rows = tuple(tuple(float(x) for x in row) for row in self.inputs)
        self.charge_rows = tuple(float(x) for x in self.charge)
