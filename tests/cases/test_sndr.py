"""Short tests of the SNDR measurement (tools/sndr.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import sndr  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

N = 8192
CYCLES = 4093


def record(amplitude, sigma, cycles=CYCLES, seed=7):
    n = np.arange(N)
    noise = np.random.default_rng(seed).normal(0.0, sigma, N)
    return 512 + amplitude * np.sin(2 * np.pi * cycles * n / N + 0.3) + noise


def expected(amplitude, sigma):
    return 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)


@pytest.mark.parametrize("amplitude, sigma", [(500.0, 0.5), (500.0, 2.0), (100.0, 0.5)])
def test_known_sine_and_noise(amplitude, sigma):
    assert sndr.sndr_db(record(amplitude, sigma), CYCLES) == pytest.approx(expected(amplitude, sigma), abs=0.2)


def test_half_amplitude_loses_6_db():
    full = sndr.sndr_db(record(500.0, 1.0), CYCLES)
    half = sndr.sndr_db(record(250.0, 1.0), CYCLES)
    assert full - half == pytest.approx(6.02, abs=0.2)


def test_distortion_counts_as_error():
    n = np.arange(N)
    clean = record(500.0, 0.3)
    third = clean + 5.0 * np.sin(2 * np.pi * 3 * CYCLES * n / N)
    # a third harmonic 40 dB down sets the SNDR near 40 dB
    assert sndr.sndr_db(third, CYCLES) == pytest.approx(40.0, abs=0.3)


def test_missed_bin_shows():
    codes = record(500.0, 0.5)
    right = sndr.sndr_db(codes, CYCLES)
    assert sndr.sndr_db(codes, CYCLES - 1) < right - 60
    assert sndr.sndr_db(codes, CYCLES + 1) < right - 60


def test_quantised_sine_near_ideal():
    n = np.arange(N)
    codes = np.floor(512 + 511 * np.sin(2 * np.pi * CYCLES * n / N + 0.1) + 0.5)
    # a full-scale 10-bit quantiser: 6.02 * 10 + 1.76 dB, less 0.02 dB for the amplitude of 511
    assert sndr.sndr_db(codes, CYCLES) == pytest.approx(61.94, abs=0.2)


def test_coherent_bin():
    assert sndr.coherent_bin(2048, 1021) == 1021
    with pytest.raises(MeasureError):
        sndr.coherent_bin(2048, 1020)
    with pytest.raises(MeasureError):
        sndr.coherent_bin(2048, 1025)
    with pytest.raises(MeasureError):
        sndr.coherent_bin(8, 3)


@pytest.mark.parametrize("codes", [[], None, ["a"] * 64, [1.0] * 10, [[1.0, 2.0]] * 64,
                                   list(np.full(64, np.nan))])
def test_garbled_or_missing_record_fails(codes):
    with pytest.raises(MeasureError):
        sndr.sndr_db(codes, 5)


def test_bin_outside_record_fails():
    codes = record(500.0, 0.5)
    for bad in (0, N // 2, N, -3):
        with pytest.raises(MeasureError):
            sndr.sndr_db(codes, bad)


def test_record_without_signal_or_noise_fails():
    with pytest.raises(MeasureError):
        sndr.sndr_db(np.full(N, 512.0), CYCLES)
    n = np.arange(N)
    pure = np.cos(2 * np.pi * 5 * n / N)
    with pytest.raises(MeasureError):
        sndr.sndr_db(pure, 5)


def harmonic_record(hd2_db, hd3_db, cycles=1001, n=4096):
    k = np.arange(n)
    phase = 2 * np.pi * cycles * k / n
    a = 400.0
    return (512 + a * np.sin(phase) + a * 10 ** (hd2_db / 20) * np.sin(2 * phase + 0.4)
            + a * 10 ** (hd3_db / 20) * np.sin(3 * phase + 1.1))


@pytest.mark.parametrize("hd2, hd3", [(-60.0, -40.0), (-40.0, -60.0)])
def test_known_harmonics_in_either_order(hd2, hd3):
    (got2, got3, thd), bins = sndr.distortion_dbc(harmonic_record(hd2, hd3), 1001)
    assert got2 == pytest.approx(hd2, abs=0.05) and got3 == pytest.approx(hd3, abs=0.05)
    assert thd == pytest.approx(10 * math.log10(10 ** (hd2 / 10) + 10 ** (hd3 / 10)), abs=0.05)
    assert bins[2] == 2002 and bins[3] == 4096 - 3003


def test_doubled_harmonic_reads_6_db_higher():
    (_, one, _), _ = sndr.distortion_dbc(harmonic_record(-70.0, -50.0), 1001)
    (_, two, _), _ = sndr.distortion_dbc(harmonic_record(-70.0, -50.0 + 20 * math.log10(2)), 1001)
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_distortion_rejects_garbled_or_folding_records():
    with pytest.raises(MeasureError):
        sndr.distortion_dbc(["x"] * 64, 5)
    with pytest.raises(MeasureError):
        sndr.distortion_dbc([], 5)
    with pytest.raises(MeasureError):
        sndr.distortion_dbc(harmonic_record(-60.0, -40.0, cycles=1024), 1024)
