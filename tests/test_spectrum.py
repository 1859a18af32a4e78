import csv
import math
from pathlib import Path

import numpy as np
import pytest

from agatrickle import spectrum

CASES = Path(__file__).parent / "cases"


def tones(path):
    """A 2^15-point record of the cosines listed in a case file."""
    index = np.arange(spectrum.POINTS)
    record = np.zeros(spectrum.POINTS)
    with open(path) as table:
        for row in csv.DictReader(table):
            frequency, amplitude, phase = (float(row[key]) for key in ("bin", "amplitude", "phase"))
            record += amplitude * np.cos(2 * np.pi * frequency * index / spectrum.POINTS + phase)
    return record


# TONE AND BAND
def test_tone_and_band_bins():
    assert spectrum.signal_bin() == 13  # 39.67 kHz
    assert spectrum.band_bins() == 98   # 299.1 kHz


# SNDR
def test_sndr_of_listed_tones_known_answer():
    # Signal 0.5 in bin 13, two in-band tones of 5e-4, so 0.125 / 2.5e-7. The DC, the tone in
    # bin 101 and the non-coherent one in bin 1000.5 must all stay out. Without the window the
    # last one leaks into the band and reads 51.9 dB, and the signal bin alone reads 55.2 dB.
    record = tones(CASES / "sndr_tones.csv")
    assert spectrum.sndr_db(record, 13) == pytest.approx(10 * math.log10(5e5), abs=1e-3)


def test_sndr_of_sine_in_white_noise():
    # The band holds 94 noise bins of the 16384 of the whole spectrum. Sixty-four records bring
    # the spread of the mean noise power to about 0.07 dB.
    amplitude, sigma = 0.5, 0.05
    index = np.arange(spectrum.POINTS)
    generator = np.random.default_rng(7)
    shares = []
    for _ in range(64):
        record = amplitude * np.sin(2 * np.pi * 13 * index / spectrum.POINTS)
        record += generator.normal(0, sigma, spectrum.POINTS)
        shares.append(10 ** (-spectrum.sndr_db(record, 13) / 10))
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 94 / (spectrum.POINTS / 2)))
    assert -10 * math.log10(np.mean(shares)) == pytest.approx(expected, abs=0.5)


def test_sndr_grows_with_the_signal():
    record = tones(CASES / "sndr_tones.csv")
    index = np.arange(spectrum.POINTS)
    louder = record + 0.5 * np.cos(2 * np.pi * 13 * index / spectrum.POINTS + 0.3)
    assert spectrum.sndr_db(louder, 13) - spectrum.sndr_db(record, 13) == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_sndr_refuses_a_bad_record():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(np.zeros(16), 13)
    record = tones(CASES / "sndr_tones.csv")
    record[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record, 13)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(tones(CASES / "sndr_tones.csv"), 98)


def test_bits_map_to_full_scale():
    assert list(spectrum.bits_to_volts([1, 0, 1])) == [0.8, -0.8, 0.8]
    with pytest.raises(spectrum.SpectrumError):
        spectrum.bits_to_volts([1, 2, 0])


def test_spectrum_reads_a_full_scale_tone_at_zero_dbfs():
    index = np.arange(spectrum.POINTS)
    levels = spectrum.spectrum_dbfs(0.4 * np.sin(2 * np.pi * 13 * index / spectrum.POINTS))
    assert levels[13] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


# AMPLITUDE SWEEP
def test_peak_either_order():
    sweep = [(-6.0, 55.0), (-3.0, 58.5), (-1.0, 57.0)]
    assert spectrum.peak(sweep) == (58.5, -3.0)
    assert spectrum.peak(reversed(sweep)) == (58.5, -3.0)


def test_peak_at_either_end():
    assert spectrum.peak([(-6.0, 59.0), (-1.0, 57.0)]) == (59.0, -6.0)
    assert spectrum.peak([(-6.0, 57.0), (-1.0, 59.0)]) == (59.0, -1.0)


def test_sweep_measures_every_amplitude():
    assert spectrum.sweep(lambda dbfs: -dbfs, (-3.0, -1.0)) == [(-3.0, 3.0), (-1.0, 1.0)]


def test_peak_refuses_an_empty_or_broken_sweep():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.peak([(-3.0, 50.0), (-1.0, math.nan)])


def test_dbfs_against_full_scale():
    assert spectrum.dbfs_to_volts(0.0) == pytest.approx(0.8)
    assert spectrum.dbfs_to_volts(-6.0206) == pytest.approx(0.4, rel=1e-5)


# DEAD ZONE
def test_dead_zone_takes_the_nearer_edge():
    zone, low, high = spectrum.dead_zone(lambda vin: -3e-3 < vin <= 5e-3)
    assert zone == pytest.approx(3e-3, abs=1e-6)
    assert low == pytest.approx(-3e-3, abs=1e-6) and high == pytest.approx(5e-3, abs=1e-6)
    zone, low, high = spectrum.dead_zone(lambda vin: -5e-3 < vin <= 3e-3)
    assert zone == pytest.approx(3e-3, abs=1e-6)
    assert low == pytest.approx(-5e-3, abs=1e-6) and high == pytest.approx(3e-3, abs=1e-6)


def test_dead_zone_none_about_zero():
    assert spectrum.dead_zone(lambda vin: 1e-3 < vin < 5e-3) == (0.0, None, None)


def test_dead_zone_wider_than_the_search_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dead_zone(lambda vin: abs(vin) < 0.2, span=0.1)


def test_idle_pattern():
    assert spectrum.is_idle([1, 1, 0, 1, 0, 1, 0], 6)
    assert not spectrum.is_idle([1, 0, 1, 1, 0, 1, 0], 6)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.is_idle([1, 0], 6)


# DC GAIN
def test_dc_gain():
    assert spectrum.dc_gain(0.00258, 0.9893) == pytest.approx(0.2411, abs=1e-4)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dc_gain(0.0036, 1.0)
