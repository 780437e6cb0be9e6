"""Exact per-cycle update of the loop filter, the V-to-I pole and the phase integral."""

import math

import numpy
from scipy.linalg import expm

# state order, then the late part of the integral
V1, V2, VF, INTEGRAL, LATE = range(5)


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


def system(params, preset=False):
    """Continuous matrices A (states v1, v2, vf, integral of vf) and B (inputs leakage, vmid)."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    pole = 2 * math.pi * params.pole_hz
    conductance = preset_conductance(params) if preset else 0.0
    a = numpy.zeros((4, 4))
    a[V1, V1] = -1 / (r * c1) - conductance / c1
    a[V1, V2] = 1 / (r * c1)
    a[V2, V1] = 1 / (r * c2)
    a[V2, V2] = -1 / (r * c2)
    a[VF, V2] = pole
    a[VF, VF] = -pole
    a[INTEGRAL, VF] = 1.0
    b = numpy.zeros((4, 2))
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
    """One window of length_s with the pump charge landing charge_at_s after its start.

    state(end) = phi @ state(start) + inputs @ (leakage, vmid) + charge * q. The oscillator sees
    vf vtoi_delay_s late, so its phase over the window is the integral of vf from -delay to
    length - delay. Row INTEGRAL gives the part from 0 to length - delay, and row LATE the part
    from length - delay to length, which the next window carries in. Both start from zero in
    every window, so only v1, v2 and vf carry over.
    """

    def __init__(self, params, length_s, charge_at_s, preset=False):
        if not 0 <= charge_at_s <= length_s:
            raise ValueError("the charge must land inside the window")
        split = length_s - params.vtoi_delay_s
        if split < 0:
            raise ValueError("the window is shorter than the V-to-I delay")
        a, b = system(params, preset)
        transition, inputs = _propagate(a, b, length_s)
        early_transition, early_inputs = _propagate(a, b, split)

        self.phi = numpy.vstack((transition[:INTEGRAL, :INTEGRAL], early_transition[INTEGRAL, :INTEGRAL],
                                 transition[INTEGRAL, :INTEGRAL] - early_transition[INTEGRAL, :INTEGRAL]))
        self.inputs = numpy.vstack((inputs[:INTEGRAL], early_inputs[INTEGRAL],
                                    inputs[INTEGRAL] - early_inputs[INTEGRAL]))

        kick = numpy.zeros(4)
        kick[V2] = 1 / params.c2_f
        response = expm(a * (length_s - charge_at_s)) @ kick
        early = expm(a * (split - charge_at_s)) @ kick if charge_at_s < split else numpy.zeros(4)
        self.charge = numpy.concatenate((response[:INTEGRAL], [early[INTEGRAL],
                                                               response[INTEGRAL] - early[INTEGRAL]]))
        self.length_s = length_s

        # plain floats for the per-cycle update
        self.rows = tuple(tuple(float(x) for x in row) for row in self.phi)
        self.input_rows = tuple(tuple(float(x) for x in row) for row in self.inputs)
        self.charge_rows = tuple(float(x) for x in self.charge)
