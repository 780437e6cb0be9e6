"""Integrated jitter at I by noise source, through the linear loop's transfers."""

import math
from dataclasses import dataclass

import numpy

from model.linear import LinearLoop

BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 25e6

PATHS = {
    "oscillator": ("dBc/Hz", "s^2/Hz"),
    "input": ("dBc/Hz", "s^2/Hz"),
    "pump": ("A^2/Hz",),
    "resistor": ("V^2/Hz",),
    "output": ("dBc/Hz", "s^2/Hz"),
}


@dataclass
class NoiseSource:
    """One-sided noise spectrum of one source on an increasing grid of offset frequencies.

    path says where the source enters the loop, and unit how psd is given (see PATHS). dBc/Hz
    is single-sideband L(f) on a carrier of carrier_hz; when carrier_hz is None it is the
    oscillator for the oscillator path, f_ref for the input path and I for the output path.
    """

    name: str
    path: str
    frequency_hz: object
    psd: object
    unit: str
    carrier_hz: float = None


def integrate(frequency, density, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Trapezoidal integral of a one-sided density between low_hz and high_hz."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("integrate: need matching 1-D arrays")
    if numpy.any(numpy.diff(frequency) <= 0) or not numpy.all(numpy.isfinite(density)):
        raise ValueError("integrate: frequencies must increase and densities be finite")
    if frequency[0] > low_hz * (1 + 1e-9) or frequency[-1] < high_hz * (1 - 1e-9):
        raise ValueError(f"integrate: the grid does not cover {low_hz:g} to {high_hz:g} Hz")
    inside = (frequency >= low_hz) & (frequency <= high_hz)
    grid = numpy.concatenate(([low_hz], frequency[inside], [high_hz]))
    values = numpy.interp(grid, frequency, density)
    return float(numpy.trapezoid(values, grid))


def timing_psd(source, grid, f_osc_hz, f_ref_hz):
    """The source's density on grid, in s^2/Hz for timing sources and as given otherwise."""
    if source.path not in PATHS:
        raise ValueError(f"{source.name}: unknown path {source.path!r}")
    if source.unit not in PATHS[source.path]:
        raise ValueError(f"{source.name}: unit {source.unit!r} does not suit path {source.path}")
    frequency = numpy.asarray(source.frequency_hz, dtype=float)
    psd = numpy.asarray(source.psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise ValueError(f"{source.name}: frequency and psd must be matching 1-D arrays")
    if not numpy.all(numpy.isfinite(frequency)) or not numpy.all(numpy.isfinite(psd)):
        raise ValueError(f"{source.name}: non-finite values")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError(f"{source.name}: frequencies must be positive and increasing")
    if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError(f"{source.name}: spectrum does not cover {grid[0]:g} to {grid[-1]:g} Hz")

    # log-log interpolation; dB is already a log
    log_grid = numpy.log(grid)
    if source.unit == "dBc/Hz":
        level = numpy.interp(log_grid, numpy.log(frequency), psd)
        carrier = source.carrier_hz or {"oscillator": f_osc_hz, "input": f_ref_hz,
                                        "output": f_osc_hz / 2}[source.path]
        return 2 * 10 ** (level / 10) / (2 * math.pi * carrier) ** 2
    if numpy.any(psd <= 0):
        raise ValueError(f"{source.name}: a density in {source.unit} must be positive")
    return numpy.exp(numpy.interp(log_grid, numpy.log(frequency), numpy.log(psd)))


def source_jitter(source, transfer, f_osc_hz, f_ref_hz, points=2000, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """RMS timing jitter of one source through transfer (a function of frequency, to seconds)."""
    grid = numpy.geomspace(low_hz, high_hz, points)
    density = timing_psd(source, grid, f_osc_hz, f_ref_hz) * numpy.abs(transfer(grid)) ** 2
    return math.sqrt(integrate(grid, density, low_hz, high_hz))


def jitter_by_source(params, n, sources, vctrl_v=None, temperature_c=None, points=2000,
                     low_hz=LOW_HZ, high_hz=HIGH_HZ, resistor=True):
    """RMS timing jitter at I (seconds) for each source and in total.

    Timing jitter is the same at the oscillator and at I, because the divide-by-2 halves both
    phase and frequency. The filter resistor's 4kTR at the model temperature is added as
    "resistor" unless a source on that path is given or resistor is False.
    """
    names = [source.name for source in sources]
    if len(set(names)) != len(names) or "total" in names:
        raise ValueError("source names must be unique and not 'total'")
    linear = LinearLoop(params, n, vctrl_v=vctrl_v, temperature_c=temperature_c)
    transfers = {
        "oscillator": linear.error_transfer,
        "input": linear.closed_loop,
        "pump": linear.current_to_output,
        "resistor": linear.resistor_to_output,
        "output": numpy.ones_like,
    }
    sources = list(sources)
    if resistor and not any(source.path == "resistor" for source in sources):
        kelvin = linear.temperature_c + 273.15
        grid = numpy.array([low_hz, high_hz])
        sources.append(NoiseSource("resistor", "resistor", grid,
                                   numpy.full(2, 4 * BOLTZMANN * kelvin * params.r_ohm), "V^2/Hz"))

    result = {}
    for source in sources:
        if source.path not in transfers:
            raise ValueError(f"{source.name}: unknown path {source.path!r}")
        result[source.name] = source_jitter(source, transfers[source.path], linear.f_osc_hz,
                                            params.f_ref_hz, points, low_hz, high_hz)
    result["total"] = math.sqrt(sum(value**2 for value in result.values()))
    return result
