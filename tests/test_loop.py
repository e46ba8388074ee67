"""SNDR measurement and the sampled loop, on inputs with a known answer."""

import numpy as np
import pytest

from model import loop

SAMPLES = 2 ** 14
BAND = SAMPLES // (2 * loop.OSR)


def noisy_sine(amplitude, sigma, seed=5):
    n = np.arange(SAMPLES)
    noise = np.random.default_rng(seed).normal(0, sigma, SAMPLES)
    return amplitude * np.sin(2 * np.pi * loop.SIGNAL_BIN * n / SAMPLES) + noise


def expected_db(amplitude, sigma):
    """Sine power over the white noise that falls in the band's noise bins."""
    noise_bins = BAND - 1 - 7
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * noise_bins / (SAMPLES / 2)))


@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (0.5, 1e-2), (0.05, 1e-3)])
def test_known_sndr(amplitude, sigma):
    measured = loop.sndr_db(noisy_sine(amplitude, sigma))
    assert measured == pytest.approx(expected_db(amplitude, sigma), abs=0.5)


def test_factor_two_in_noise_is_seen():
    clean = loop.sndr_db(noisy_sine(0.5, 1e-3))
    doubled = loop.sndr_db(noisy_sine(0.5, 2e-3))
    assert clean - doubled == pytest.approx(6.02, abs=0.5)


def test_fundamental_checked_against_input():
    signal = noisy_sine(0.5, 1e-3)
    loop.sndr_db(signal, expected=0.5)
    with pytest.raises(ValueError, match="fundamental"):
        loop.sndr_db(-signal, expected=0.5)
    with pytest.raises(ValueError, match="fundamental"):
        loop.sndr_db(signal / 2, expected=0.5)


def test_truncated_or_garbled_stream_fails():
    with pytest.raises(ValueError, match="too short"):
        loop.sndr_db(np.ones(100))
    garbled = noisy_sine(0.5, 1e-3)
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        loop.sndr_db(garbled)


def test_dc_input_gives_its_density():
    """A DC input of u gives a ones-density of (1 + u) / 2 less the resonator's small error."""
    for u in (0.5, -0.3):
        bits = loop.run(np.full(8192, u))[0]
        density = np.mean(bits[256:] > 0)
        assert density == pytest.approx((1 + u) / 2, abs=2e-3)


def test_ideal_loop_sqnr_and_alternating_cost():
    """Ideal loop near -4 dBFS on a short record, and the large loss of an alternating error."""
    u = loop.sine(-4, samples=SAMPLES)
    ideal = loop.sndr_db(loop.run(u)[0], expected=10 ** (-4 / 20))
    alternating = loop.sndr_db(loop.run(u, alternating=3e-3)[0])
    assert 80 < ideal < 95
    assert ideal - alternating > 6
