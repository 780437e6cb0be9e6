import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.jitter import (BOLTZMANN, NoiseSource, integrate, jitter_by_source,  # noqa: E402
                          source_jitter)
from model.linear import LinearLoop  # noqa: E402
from model.parameters import nominal_parameters  # noqa: E402

LOW, HIGH = 10e3, 25e6
F_OSC = 1e9
F_REF = 50e6
GRID = numpy.geomspace(1e3, 1e8, 400)


def one_over_f2(level_at_1mhz):
    return GRID, level_at_1mhz - 20 * numpy.log10(GRID / 1e6)


def high_pass(corner):
    return lambda f: (1j * f / corner) / (1 + 1j * f / corner)


# integrator

def test_integral_of_lorentzian_closed_form():
    corner = 2e6
    frequency = numpy.geomspace(1e3, 1e8, 5000)
    density = 1 / (frequency**2 + corner**2)
    expected = (math.atan(HIGH / corner) - math.atan(LOW / corner)) / corner
    assert integrate(frequency, density, LOW, HIGH) == pytest.approx(expected, rel=1e-4, abs=0)


def test_integral_rejects_short_or_garbled_grids():
    frequency = numpy.geomspace(LOW, HIGH, 100)
    with pytest.raises(ValueError, match="cover"):
        integrate(frequency[1:], numpy.ones(99), LOW, HIGH)
    with pytest.raises(ValueError):
        integrate(frequency[::-1], numpy.ones(100), LOW, HIGH)
    with pytest.raises(ValueError):
        integrate(frequency, numpy.full(100, numpy.nan), LOW, HIGH)
    with pytest.raises(ValueError):
        integrate(frequency, numpy.ones(99), LOW, HIGH)


# 1/f^2 noise through a known high-pass

@pytest.mark.parametrize("corner", [0.5e6, 2e6])
def test_one_over_f2_through_high_pass(corner):
    level = -95.0
    frequency, psd = one_over_f2(level)
    source = NoiseSource("ring", "oscillator", frequency, psd, "dBc/Hz")
    scale = 2 * 10 ** (level / 10) * 1e12 / (2 * math.pi * F_OSC) ** 2
    expected = math.sqrt(scale / corner * (math.atan(HIGH / corner) - math.atan(LOW / corner)))
    result = source_jitter(source, high_pass(corner), F_OSC, F_REF)
    assert result == pytest.approx(expected, rel=1e-3, abs=0)


def test_flat_floor_in_every_unit():
    # -100 dBc/Hz flat on a 500 MHz carrier: 2e-10 rad^2/Hz over the band
    expected = math.sqrt(2e-10 * (HIGH - LOW)) / (2 * math.pi * 500e6)
    flat = numpy.full_like(GRID, -100.0)
    in_dbc = NoiseSource("obuf", "output", GRID, flat, "dBc/Hz")
    in_seconds = NoiseSource("obuf", "output", GRID,
                             numpy.full_like(GRID, 2e-10 / (2 * math.pi * 500e6) ** 2), "s^2/Hz")
    on_gigahertz = NoiseSource("obuf", "output", GRID, flat, "dBc/Hz", carrier_hz=1e9)
    unity = numpy.ones_like
    assert source_jitter(in_dbc, unity, F_OSC, F_REF) == pytest.approx(expected, rel=1e-4, abs=0)
    assert source_jitter(in_seconds, unity, F_OSC, F_REF) == pytest.approx(expected, rel=1e-4, abs=0)
    assert source_jitter(on_gigahertz, unity, F_OSC, F_REF) == pytest.approx(expected / 2, rel=1e-4, abs=0)


def test_source_rejects_garbled_spectra():
    good = NoiseSource("ring", "oscillator", *one_over_f2(-95), "dBc/Hz")
    unity = numpy.ones_like
    cases = [
        NoiseSource("ring", "oscillator", GRID[GRID > 20e3], one_over_f2(-95)[1][GRID > 20e3], "dBc/Hz"),
        NoiseSource("ring", "oscillator", GRID, one_over_f2(-95)[1][:-1], "dBc/Hz"),
        NoiseSource("ring", "oscillator", GRID, numpy.full_like(GRID, numpy.nan), "dBc/Hz"),
        NoiseSource("ring", "oscillator", GRID, one_over_f2(-95)[1], "A^2/Hz"),
        NoiseSource("ring", "nowhere", GRID, one_over_f2(-95)[1], "dBc/Hz"),
        NoiseSource("pump", "pump", GRID, numpy.full_like(GRID, -1e-24), "A^2/Hz"),
    ]
    assert source_jitter(good, unity, F_OSC, F_REF) > 0
    for case in cases:
        with pytest.raises(ValueError):
            source_jitter(case, unity, F_OSC, F_REF)


# through the loop

def test_loop_paths_and_total():
    p = nominal_parameters()
    frequency, psd = one_over_f2(-95)
    sources = [
        NoiseSource("ring", "oscillator", frequency, psd, "dBc/Hz"),
        NoiseSource("reference", "input", GRID, numpy.full_like(GRID, -150.0), "dBc/Hz"),
        NoiseSource("pump", "pump", GRID, numpy.full_like(GRID, 4e-24), "A^2/Hz"),
    ]
    result = jitter_by_source(p, 20, sources)
    assert set(result) == {"ring", "reference", "pump", "resistor", "total"}
    others = [value for name, value in result.items() if name != "total"]
    assert result["total"] == pytest.approx(math.sqrt(sum(v**2 for v in others)), rel=1e-9, abs=0)

    # the loop removes the ring's low offsets: less than the bare 1/f^2, more than above 2 fn
    bare = source_jitter(sources[0], numpy.ones_like, F_OSC, F_REF)
    above = source_jitter(sources[0], high_pass(4e6), F_OSC, F_REF)
    assert above < result["ring"] < 0.2 * bare

    # reference: N H in radians is H in seconds, so the floor on 50 MHz sets it
    closed = LinearLoop(p, 20).closed_loop
    floor = 2e-15 / (2 * math.pi * F_REF) ** 2
    band = numpy.geomspace(LOW, HIGH, 4000)
    expected = math.sqrt(floor * numpy.trapezoid(numpy.abs(closed(band)) ** 2, band))
    assert result["reference"] == pytest.approx(expected, rel=1e-3, abs=0)


def test_resistor_noise_is_4ktr_through_the_filter():
    p = nominal_parameters()
    result = jitter_by_source(p, 20, [])
    kelvin = p.temperature_c + 273.15
    given = NoiseSource("resistor", "resistor", GRID, numpy.full_like(GRID, 4 * BOLTZMANN * kelvin * p.r_ohm),
                        "V^2/Hz")
    assert jitter_by_source(p, 20, [given])["resistor"] == pytest.approx(result["resistor"], rel=1e-3, abs=0)
    hot = jitter_by_source(p, 20, [], temperature_c=125.0)
    assert hot["resistor"] / result["resistor"] == pytest.approx(math.sqrt(398.15 / kelvin), rel=1e-3, abs=0)
    assert 1e-14 < result["resistor"] < 1e-11
    assert "resistor" not in jitter_by_source(p, 20, [], resistor=False)


def test_duplicate_names_fail():
    frequency, psd = one_over_f2(-95)
    source = NoiseSource("ring", "oscillator", frequency, psd, "dBc/Hz")
    with pytest.raises(ValueError):
        jitter_by_source(nominal_parameters(), 20, [source, source])
