# ============================================================================
# spectrum.py -- SNDR of a coherently sampled sine
# ============================================================================

import numpy

from measure.checks import as_vector


def sndr_db(samples, cycles):
    """SNDR in dB of a coherently sampled sine, without a window.

    Arguments:
        samples: the record, any unit; its length N is the record length.
        cycles: the whole number of input cycles in the record, 1 <= cycles
            < N/2, so that the sine falls in one FFT bin.

    The one-sided power spectrum is taken from an FFT. The signal is bin
    cycles; noise and distortion are every other bin except DC, with the
    Nyquist bin (even N) counted once. SNDR = 10 log10(signal / rest).
    A non-coherent record leaks outside the signal bin and reads low;
    cycles and N with no common factor spread the quantization error best.

    Raises ValueError on missing, NaN-bearing or short input (N < 8), cycles
    that are not a whole number in range, or a record with no noise or no
    signal power.
    """
    samples = as_vector("samples", samples, minimum_length=8)
    length = samples.size
    if isinstance(cycles, bool) or not float(cycles).is_integer():
        raise ValueError(f"cycles: expected a whole number, got {cycles!r}")
    cycles = int(cycles)
    if not 1 <= cycles < length / 2:
        raise ValueError(f"cycles: expected 1..{(length - 1) // 2}, got {cycles}")

    # One-sided power spectrum
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    power[1:] *= 2.0
    if length % 2 == 0:
        power[-1] /= 2.0

    # Signal and the rest
    signal = power[cycles]
    rest = numpy.sum(power[1:]) - signal
    if signal <= 0:
        raise ValueError("samples: no power in the signal bin")
    if rest <= 0:
        raise ValueError("samples: no noise or distortion power, SNDR unbounded")
    return float(10.0 * numpy.log10(signal / rest))
