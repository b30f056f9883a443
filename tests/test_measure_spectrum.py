# ============================================================================
# test_measure_spectrum.py -- SNDR of quantized and noisy coherent sines
# ============================================================================

import numpy
import pytest

from measure import ideal_transitions, quantize, sndr_db

LENGTH = 4096
CYCLES = 1021


def coherent_sine(amplitude=0.4, length=LENGTH, cycles=CYCLES):
    return amplitude * numpy.sin(2 * numpy.pi * cycles * numpy.arange(length) / length + 0.1)


def fitted_sndr_db(samples, cycles):
    """SNDR from a least-squares sine fit at the known frequency, for comparison."""
    angle = 2 * numpy.pi * cycles * numpy.arange(samples.size) / samples.size
    basis = numpy.column_stack((numpy.sin(angle), numpy.cos(angle), numpy.ones(samples.size)))
    weights, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ weights
    return 10 * numpy.log10(0.5 * (weights[0] ** 2 + weights[1] ** 2) / numpy.mean(residual ** 2))


def test_ideal_four_bit_full_scale():
    # 6.02 * 4 + 1.76 = 25.84 dB assumes uniform error; at four bits a
    # full-scale sine reads 25.59 dB, so the tolerance is 0.35 dB.
    codes = quantize(coherent_sine(), ideal_transitions())
    sndr = sndr_db(codes, CYCLES)
    assert sndr == pytest.approx(6.02 * 4 + 1.76, abs=0.35)
    assert sndr == pytest.approx(fitted_sndr_db(codes.astype(float), CYCLES), abs=1e-6)


def test_scale_and_dc_do_not_matter():
    codes = quantize(coherent_sine(), ideal_transitions())
    volts = (codes - 7.5) * 0.05
    assert sndr_db(volts, CYCLES) == pytest.approx(sndr_db(codes, CYCLES), abs=1e-9)
    assert sndr_db(volts + 3.0, CYCLES) == pytest.approx(sndr_db(codes, CYCLES), abs=1e-9)


@pytest.mark.parametrize("sigma, length", [(0.01, 8192), (0.04, 8192), (0.01, 1001)])
def test_sine_with_white_noise(sigma, length):
    # Expected SNDR is 10 log10((A^2 / 2) / sigma^2); spread is about 0.07 dB at 8192.
    samples = coherent_sine(0.4, length, 127)
    noise = numpy.random.default_rng(9).normal(0.0, sigma, length)
    expected = 10 * numpy.log10(0.4 ** 2 / 2 / sigma ** 2)
    assert sndr_db(samples + noise, 127) == pytest.approx(expected, abs=0.3 if length > 4096 else 0.5)


def test_harmonic_counts_as_distortion():
    # A third harmonic 30 dB below the fundamental gives 30 dB.
    angle = 2 * numpy.pi * 101 * numpy.arange(LENGTH) / LENGTH
    samples = numpy.sin(angle) + 10 ** (-30 / 20) * numpy.sin(3 * angle)
    assert sndr_db(samples, 101) == pytest.approx(30.0, abs=1e-6)


def test_nyquist_bin_counted_once():
    angle = 2 * numpy.pi * 101 * numpy.arange(LENGTH) / LENGTH
    alternating = 0.01 * (-1.0) ** numpy.arange(LENGTH)
    expected = 10 * numpy.log10(0.5 / 0.01 ** 2)
    assert sndr_db(numpy.sin(angle) + alternating, 101) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("samples, cycles, match", [
    (None, 3, "missing"),
    (numpy.zeros(4), 1, "at least 8"),
    (numpy.where(numpy.arange(64) == 5, numpy.nan, 0.0), 3, "NaN"),
    (numpy.ones((2, 32)), 3, "one dimension"),
    (coherent_sine(length=64, cycles=3), 2.5, "whole number"),
    (coherent_sine(length=64, cycles=3), 0, "expected 1.."),
    (coherent_sine(length=64, cycles=3), 32, "expected 1.."),
    (numpy.zeros(64), 3, "no power"),
    (coherent_sine(length=64, cycles=3), True, "whole number"),
])
def test_bad_input_fails(samples, cycles, match):
    with pytest.raises(ValueError, match=match):
        sndr_db(samples, cycles)
