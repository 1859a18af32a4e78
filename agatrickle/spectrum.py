import math

import numpy as np

CLOCK = 100e6
BAND = 300e3
POINTS = 2 ** 15
NEAR = 40e3       # test tone, Hz
FULL_SCALE = 0.8  # volts, peak differential
DC_BINS = 2       # a Hann window spreads DC over bins 0 and 1
SIGNAL_SIDE = 1   # and a coherent tone over its bin and one either side
AMPLITUDES_DBFS = (-40.0, -30.0, -20.0, -15.0, -12.0, -10.0, -9.0, -8.0, -7.0, -6.0, -5.0,
                   -4.0, -3.5, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5)


class SpectrumError(ValueError):
    """A record or a sweep that can't give the figure asked for."""


# TONE
def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def signal_bin(points=POINTS, clock=CLOCK, near=NEAR):
    """The prime bin nearest to the frequency near, the lower one on a tie."""
    centre = near * points / clock
    candidates = [k for k in range(2, int(2 * centre) + 3) if is_prime(k)]
    if not candidates:
        raise SpectrumError(f"no prime bin near {near:.4g} Hz")
    return min(candidates, key=lambda k: (abs(k - centre), k))


def band_bins(points=POINTS, clock=CLOCK, band=BAND):
    """Highest bin inside the band."""
    return int(math.floor(band * points / clock))


def dbfs_to_volts(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


# SNDR
def hann(points):
    """Periodic Hann window, so a coherent tone falls in exactly three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def power_spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise SpectrumError(f"a record of {record.size} points is too short")
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    return np.abs(np.fft.rfft(record * hann(record.size))) ** 2


def sndr_db(record, tone, clock=CLOCK, band=BAND):
    """SNDR of a record with a coherent tone in bin tone, over the band from DC.

    Signal is the power of the tone's bin and its window neighbours, noise and distortion
    that of every other bin up to the band edge, less the DC bins. The noise under the
    excluded bins is left out, not interpolated.
    """
    spectrum = power_spectrum(record)
    top = band_bins(len(record), clock, band)
    if not DC_BINS + SIGNAL_SIDE <= tone <= top - SIGNAL_SIDE - 1:
        raise SpectrumError(f"bin {tone} leaves no band on one side (bins {DC_BINS} to {top})")
    signal_bins = np.arange(tone - SIGNAL_SIDE, tone + SIGNAL_SIDE + 1)
    noise_bins = np.setdiff1d(np.arange(DC_BINS, top + 1), signal_bins)
    signal = spectrum[signal_bins].sum()
    noise = spectrum[noise_bins].sum()
    if signal <= 0:
        raise SpectrumError(f"no signal in bin {tone}")
    if noise <= 0:
        raise SpectrumError("no noise in the band, so the SNDR is not defined")
    return 10 * math.log10(signal / noise)


def bits_to_volts(bits, full_scale=FULL_SCALE):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise SpectrumError("a bitstream holds only 0 and 1")
    return full_scale * (2.0 * bits - 1.0)


def spectrum_dbfs(record, full_scale=FULL_SCALE):
    """Power in each bin in dB against a full-scale sine, for the plot."""
    spectrum = power_spectrum(record)
    window = hann(len(record))
    full = (full_scale * window.sum() / 2) ** 2
    return 10 * np.log10(np.maximum(spectrum, 1e-30) / full)


# AMPLITUDE SWEEP
def peak(sweep):
    """Peak of (amplitude, sndr) pairs: the highest SNDR, the lower amplitude on a tie."""
    pairs = list(sweep)
    if not pairs:
        raise SpectrumError("an empty sweep has no peak")
    for amplitude, value in pairs:
        if not (math.isfinite(amplitude) and math.isfinite(value)):
            raise SpectrumError(f"the sweep reads {value!r} dB at {amplitude!r} dBFS")
    best = max(pairs, key=lambda pair: (pair[1], -pair[0]))
    return best[1], best[0]


def sweep(measure, amplitudes=AMPLITUDES_DBFS):
    """(amplitude, measure(amplitude)) for every amplitude in dBFS."""
    return [(amplitude, measure(amplitude)) for amplitude in amplitudes]


# DEAD ZONE
def is_idle(bits, last):
    """True when each of the last bits differs from the one before."""
    bits = np.asarray(bits)
    if last < 2 or bits.size < last:
        raise SpectrumError(f"{bits.size} bits hold no window of {last}")
    tail = bits[-last:]
    return bool(np.all(tail[1:] != tail[:-1]))


def edge(idle, outside, resolution):
    """Bisect between 0 V, idle, and outside, not idle, down to resolution volts.

    Returns the input nearest the edge that is still idle.
    """
    if idle(outside):
        raise SpectrumError(f"the idle pattern still holds at {outside * 1e3:.4g} mV")
    inside = 0.0
    while abs(outside - inside) > resolution:
        middle = (inside + outside) / 2
        if idle(middle):
            inside = middle
        else:
            outside = middle
    return inside


def dead_zone(idle, span=0.1, resolution=1e-6):
    """Widest DC input about zero that keeps the idle pattern, and both edges, in volts.

    idle(vin) says whether the loop keeps the idle pattern at that input. The dead zone is
    the smaller distance from zero to an edge, so every input within it is idle. A loop that
    is not idle at zero has no dead zone about zero, and reads 0 with edges None.
    """
    if not idle(0.0):
        return 0.0, None, None
    low = edge(idle, -span, resolution)
    high = edge(idle, span, resolution)
    return min(-low, high), low, high


def dc_gain(a_in, beta):
    if not 0 < beta < 1:
        raise SpectrumError(f"beta {beta!r} gives no finite DC gain")
    return a_in / (1 - beta)
