import math
from pathlib import Path

import pytest

from agatrickle import noise
from agatrickle.measure import TraceError

CASES = Path(__file__).parent / "cases"
WHITE = 5e-9  # V/sqrt(Hz) in noise_white_spectrum.txt, 1 kHz to 1 THz
DURATION = 150e-12
VDD = 1.08
THRESHOLD = 0.465  # noise_drains_trace.txt: phi2 crosses vdd/2 at 12.95 ns, the drains' mean falls 3.1 V/ns


def drains():
    return noise.read_drains(CASES / "noise_drains_trace.txt")


# WEIGHTED INTEGRAL
def test_white_density_known_answer():
    frequencies, inputs, _ = noise.read_spectrum(CASES / "noise_white_spectrum.txt")
    expected = math.sqrt(WHITE ** 2 / (2 * DURATION))  # 289 uV
    assert noise.decision_sigma(frequencies, inputs, DURATION) == pytest.approx(expected, rel=2e-3)


def test_sigma_follows_the_integration_time():
    frequencies, inputs, _ = noise.read_spectrum(CASES / "noise_white_spectrum.txt")
    short = noise.decision_sigma(frequencies, inputs, DURATION)
    long = noise.decision_sigma(frequencies, inputs, 4 * DURATION)
    assert short / long == pytest.approx(2.0, rel=2e-3)


def test_sigma_integrates_a_flicker_slope():
    # White noise with a 1/f corner at 100 MHz. The 1/f part of the variance from f_min up is
    # K (ln(1 / (pi f_min T)) + 1.5 - gamma - ln 2), here 0.44 of the white part.
    frequencies = [10 ** (3 + k / 20) for k in range(181)]
    densities = [WHITE * math.sqrt(1 + 1e8 / frequency) for frequency in frequencies]
    white = WHITE ** 2 / (2 * DURATION)
    flicker = WHITE ** 2 * 1e8 * (math.log(1 / (math.pi * 1e3 * DURATION)) + 1.5 - 0.5772157 - math.log(2))
    sigma = noise.decision_sigma(frequencies, densities, DURATION)
    assert sigma == pytest.approx(math.sqrt(white + flicker), rel=2e-3)


def test_swapped_spectrum_arguments_fail():
    frequencies, inputs, _ = noise.read_spectrum(CASES / "noise_white_spectrum.txt")
    with pytest.raises(noise.NoiseError, match="rise strictly"):
        noise.decision_sigma(inputs, frequencies, DURATION)


@pytest.mark.parametrize("duration", [150.0, 150e-6, 1e-15])
def test_integration_time_outside_the_grid_fails(duration):
    frequencies, inputs, _ = noise.read_spectrum(CASES / "noise_white_spectrum.txt")
    with pytest.raises(noise.NoiseError, match="does not cover"):
        noise.decision_sigma(frequencies, inputs, duration)


@pytest.mark.parametrize("duration", [0.0, -DURATION, math.nan, None])
def test_bad_integration_time_fails(duration):
    frequencies, inputs, _ = noise.read_spectrum(CASES / "noise_white_spectrum.txt")
    with pytest.raises(noise.NoiseError):
        noise.decision_sigma(frequencies, inputs, duration)


def test_boxcar_weight():
    assert noise.boxcar_weight(0.0, DURATION) == 1.0
    assert noise.boxcar_weight(1 / (2 * DURATION), DURATION) == pytest.approx(4 / math.pi ** 2)
    assert noise.boxcar_weight(1 / DURATION, DURATION) == pytest.approx(0.0, abs=1e-30)


def test_mid_band():
    assert noise.mid_band(DURATION) == pytest.approx(1 / (4 * DURATION))


# SPECTRA
def test_density_between_points_follows_a_power_law():
    frequencies, densities = [1e3, 1e5], [1e-6, 1e-7]
    assert noise.density_at(frequencies, densities, 1e4) == pytest.approx(math.sqrt(1e-6 * 1e-7))
    assert noise.density_at(frequencies, densities, 1e5) == pytest.approx(1e-7)


def test_density_outside_the_grid_fails():
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.density_at([1e3, 1e5], [1e-6, 1e-7], 2e5)


def test_spectrum_file_columns():
    frequencies, inputs, outputs = noise.read_spectrum(CASES / "noise_white_spectrum.txt")
    assert frequencies[0] == pytest.approx(1e3) and frequencies[-1] == pytest.approx(1e12)
    assert inputs[0] == pytest.approx(5e-9) and outputs[0] == pytest.approx(5e-12)


def test_garbled_spectrum_fails():
    with pytest.raises(TraceError, match="not a number"):
        noise.read_spectrum(CASES / "noise_garbled_spectrum.txt")


def test_repeated_frequency_fails():
    with pytest.raises(noise.NoiseError, match="rise strictly"):
        noise.read_spectrum(CASES / "noise_repeated_spectrum.txt")


def test_missing_spectrum_fails():
    with pytest.raises(FileNotFoundError):
        noise.read_spectrum(CASES / "noise_no_such_spectrum.txt")


@pytest.mark.parametrize("density", [0.0, -1e-9, math.inf])
def test_bad_density_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.check_spectrum([1e3, 1e4, 1e5], [1e-9, density, 1e-9])


# INTEGRATION TIME
def test_integration_time_known_answer():
    times, phi2, drainp, drainn = drains()
    start, duration = noise.integration_time(times, phi2, drainp, drainn, VDD, THRESHOLD, 12e-9)
    assert start == pytest.approx(12.95e-9, abs=1e-15)
    assert duration == pytest.approx(150e-12, abs=1e-15)
    assert noise.drain_level(times, drainp, drainn, start + duration / 2) == pytest.approx(0.8475, abs=1e-6)


def test_integration_time_follows_the_threshold():
    times, phi2, drainp, drainn = drains()
    _, duration = noise.integration_time(times, phi2, drainp, drainn, VDD, 0.31, 12e-9)
    assert duration == pytest.approx(100e-12, abs=1e-15)


def test_unequal_drains_in_both_orders():
    times, phi2, drainp, drainn = drains()
    forward = noise.integration_time(times, phi2, drainp, drainn, VDD, THRESHOLD, 12e-9)
    backward = noise.integration_time(times, phi2, drainn, drainp, VDD, THRESHOLD, 12e-9)
    assert forward == pytest.approx(backward, abs=1e-15)


def test_swapped_phi2_and_drain_fail():
    times, phi2, drainp, drainn = drains()
    with pytest.raises(noise.NoiseError):
        noise.integration_time(times, drainp, phi2, drainn, VDD, THRESHOLD, 12e-9)


def test_drains_not_precharged_fail():
    times, phi2, drainp, drainn = drains()
    low = [value - 0.5 for value in drainp]
    with pytest.raises(noise.NoiseError, match="not precharged"):
        noise.integration_time(times, phi2, low, low, VDD, THRESHOLD, 12e-9)


def test_drains_that_never_fall_fail():
    times, phi2, _, _ = drains()
    held = [VDD] * len(times)
    with pytest.raises(noise.NoiseError, match="do not fall"):
        noise.integration_time(times, phi2, held, held, VDD, THRESHOLD, 12e-9)


def test_no_phi2_rise_after_the_start_fails():
    times, phi2, drainp, drainn = drains()
    with pytest.raises(noise.NoiseError, match="does not rise"):
        noise.integration_time(times, phi2, drainp, drainn, VDD, THRESHOLD, 13.5e-9)


@pytest.mark.parametrize("threshold", [0.0, VDD, -0.4, math.nan])
def test_bad_threshold_fails(threshold):
    times, phi2, drainp, drainn = drains()
    with pytest.raises(noise.NoiseError):
        noise.integration_time(times, phi2, drainp, drainn, VDD, threshold, 12e-9)


def test_truncated_trace_fails():
    with pytest.raises(TraceError, match="columns"):
        noise.read_drains(CASES / "noise_truncated_trace.txt")


# INPUT PAIR
def test_pair_share_known_answer():
    # 2e-23 A^2/Hz thermal and 1e-16/f flicker against 4.8 pA/sqrt(Hz) at 1 GHz.
    assert noise.pair_share(1e9, 4.8e-12, 2e-23, 1e-16) == pytest.approx(2.01e-23 / 4.8e-12 ** 2)


def test_pair_share_with_thermal_and_flicker_swapped_fails():
    with pytest.raises(noise.NoiseError, match="would make"):
        noise.pair_share(1e9, 4.8e-12, 1e-16, 2e-23)


@pytest.mark.parametrize("flicker", [-1e-16, math.nan, None])
def test_pair_share_bad_flicker_fails(flicker):
    with pytest.raises(noise.NoiseError):
        noise.pair_share(1e9, 4.8e-12, 2e-23, flicker)
