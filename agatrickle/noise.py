import math
from bisect import bisect_left

from agatrickle.measure import crossings, read_traces, value_at

PIECES_PER_LOBE = 16  # trapezoids per 1/T of frequency, where the weight has one lobe
LOWEST_PRODUCT = 0.01  # the grid must start well inside the weight's flat top
HIGHEST_PRODUCT = 20.0  # and end where its envelope is below 3e-4


class NoiseError(ValueError):
    """Simulator results that can't give the noise estimate."""


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{what} must be a positive finite number, not {value!r}")
    return float(value)


# SPECTRA
def read_spectrum(path):
    """Frequencies, input-referred and output densities from a wrdata file of inoise_spectrum and onoise_spectrum."""
    frequencies, traces = read_traces(path, ["input", "output"])
    check_spectrum(frequencies, traces["input"])
    check_spectrum(frequencies, traces["output"])
    return frequencies, traces["input"], traces["output"]


def check_spectrum(frequencies, densities):
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise NoiseError(f"{len(frequencies)} frequencies for {len(densities)} densities")
    for frequency in frequencies:
        _positive(frequency, "a frequency")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise NoiseError("the frequencies do not rise strictly")
    for density in densities:
        _positive(density, "a noise density")


def density_at(frequencies, densities, frequency):
    """Density at one frequency inside the grid, interpolated as a power law between grid points."""
    check_spectrum(frequencies, densities)
    _positive(frequency, "the frequency")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise NoiseError(f"{frequency:.4g} Hz lies outside the grid ({frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz)")
    index = max(1, bisect_left(frequencies, frequency))
    f0, f1, s0, s1 = frequencies[index - 1], frequencies[index], densities[index - 1], densities[index]
    return s0 * (s1 / s0) ** (math.log(frequency / f0) / math.log(f1 / f0))


# INTEGRATION TIME
def read_drains(path):
    """Time, phi2 and the two drain nodes from a wrdata file of those three vectors."""
    times, traces = read_traces(path, ["phi2", "drainp", "drainn"])
    return times, traces["phi2"], traces["drainp"], traces["drainn"]


def integration_time(times, phi2, drainp, drainn, vdd, threshold, after):
    """Start and length of the drain integration in the first evaluation after the time after.

    It starts when phi2 rises through vdd/2 and ends when the common mode of the two drain
    nodes first falls through vdd - threshold, where the latch begins to regenerate.
    """
    vdd = _positive(vdd, "vdd")
    threshold = _positive(threshold, "the threshold")
    if threshold >= vdd:
        raise NoiseError(f"a threshold of {threshold:.4g} V leaves nothing of vdd = {vdd:.4g} V")
    level = vdd - threshold
    common = [(plus + minus) / 2 for plus, minus in zip(drainp, drainn)]
    rises = [time for time in crossings(times, phi2, vdd / 2, True) if time > after]
    if not rises:
        raise NoiseError(f"phi2 does not rise after {after:.4g} s")
    start = rises[0]
    if value_at(times, common, start) <= level:
        raise NoiseError(f"the drains are not precharged when phi2 rises at {start:.4g} s")
    falls = [time for time in crossings(times, common, level, False) if time > start]
    ends = [time for time in crossings(times, phi2, vdd / 2, False) if time > start]
    if not falls or (ends and falls[0] > ends[0]):
        raise NoiseError(f"the drains do not fall through {level:.4g} V in the evaluation from {start:.4g} s")
    return start, falls[0] - start


def drain_level(times, drainp, drainn, time):
    """Common mode of the drain nodes at one time."""
    return (value_at(times, drainp, time) + value_at(times, drainn, time)) / 2


# WEIGHTED INTEGRAL
def boxcar_weight(frequency, duration):
    """|sin(pi f T) / (pi f T)|^2, the power response of an average over a time T."""
    x = math.pi * frequency * duration
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def decision_sigma(frequencies, densities, duration):
    """Standard deviation of one-sided noise of these densities (V/sqrt(Hz)) averaged over duration.

    The density is taken as a power law between grid points. The weight has a null every 1/T,
    far closer than the points of a logarithmic grid at high frequency, so each interval is
    cut into trapezoids on which the weight is computed exactly.
    """
    check_spectrum(frequencies, densities)
    duration = _positive(duration, "the integration time")
    if frequencies[0] * duration > LOWEST_PRODUCT or frequencies[-1] * duration < HIGHEST_PRODUCT:
        raise NoiseError(f"the grid {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz does not cover the band "
                         f"of an average over {duration:.4g} s")
    variance = 0.0
    for (f0, s0), (f1, s1) in zip(zip(frequencies, densities), zip(frequencies[1:], densities[1:])):
        exponent = 2 * math.log(s1 / s0) / math.log(f1 / f0)
        pieces = max(4, math.ceil((f1 - f0) * duration * PIECES_PER_LOBE))
        width = (f1 - f0) / pieces
        previous = s0 ** 2 * boxcar_weight(f0, duration)
        for piece in range(1, pieces + 1):
            frequency = f0 + piece * width
            value = s0 ** 2 * (frequency / f0) ** exponent * boxcar_weight(frequency, duration)
            variance += (previous + value) / 2 * width
            previous = value
    return math.sqrt(variance)


def mid_band(duration):
    """Middle of the noise bandwidth 1/(2T) of an average over duration."""
    return 1 / (4 * _positive(duration, "the integration time"))


# INPUT PAIR
def pair_share(frequency, output_density, thermal, flicker):
    """Share of the output noise power that the input pair makes at one frequency.

    thermal is the pair's drain current noise (A^2/Hz, both devices), flicker its flicker
    noise at 1 Hz, and output_density the differential drain current noise (A/sqrt(Hz)).
    """
    frequency = _positive(frequency, "the frequency")
    output_density = _positive(output_density, "the output density")
    thermal = _positive(thermal, "the thermal noise of the pair")
    if isinstance(flicker, bool) or not isinstance(flicker, (int, float)) or not math.isfinite(flicker) or flicker < 0:
        raise NoiseError(f"the flicker noise of the pair must be a finite number of at least 0, not {flicker!r}")
    share = (thermal + flicker / frequency) / output_density ** 2
    # A matched pair's noise reaches the differential output whole, so more than the total
    # means that the arguments are mixed up, not that the pair is noisy.
    if share > 1.05:
        raise NoiseError(f"the pair would make {share:.0%} of the output noise")
    return share

