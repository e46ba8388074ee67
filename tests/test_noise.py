"""The noise estimate and the SNDR peak on inputs with a known answer."""

import numpy as np
import pytest

from model import modulator, spectrum
from model.blocks import Blocks

FREQUENCY = np.logspace(0, 10, 201)
KT_378 = modulator.K_BOLTZMANN * 378.15


def _spectrum(density):
    return np.column_stack([FREQUENCY, np.sqrt(density)])


def _blocks(cs1=2e-12, cs1_noise=None, cs2_noise=None):
    silent = _spectrum(np.zeros_like(FREQUENCY))
    return Blocks(temperature=105.0, cs1=cs1, cd1=0.0, ci1=4 * cs1, cg=6.4e-15, cs2=0.5e-12, cd2=0.25e-12,
                  ci2=2e-12, ota1_gain_curve=np.zeros((2, 2)), ota2_gain_curve=np.zeros((2, 2)),
                  ota1_ugf=40e6, ota2_ugf=40e6, cs1_noise=silent if cs1_noise is None else cs1_noise,
                  cs2_noise=silent if cs2_noise is None else cs2_noise)


def test_white_spectrum_is_integrated_whole():
    density = np.full_like(FREQUENCY, 1e-16)
    assert modulator.sampled_variance(_spectrum(density), chopped=True) == pytest.approx(1e-16 * 1e10, rel=1e-3)
    assert modulator.sampled_variance(_spectrum(density), chopped=False) == pytest.approx(1e-16 * 1e10, rel=1e-3)


def test_chopper_takes_the_half_rate_density_below_it():
    """A 1/f corner at 1 MHz: with the chopper the part below fs/2 counts at its fs/2 density."""
    white, corner, top = 1e-16, 1e6, 1e10
    density = white * (1 + corner / FREQUENCY)
    half = modulator.FS / 2
    expected = white * (1 + corner / half) * half + white * ((top - half) + corner * np.log(top / half))
    chopped = modulator.sampled_variance(_spectrum(density), chopped=True)
    assert chopped == pytest.approx(expected, rel=5e-3)
    assert modulator.sampled_variance(_spectrum(density), chopped=False) > chopped * 1.001


def test_ktc_term_is_ph1_alone():
    """Silent ph2 spectra leave the ph1 kT/C of Cs1, which halves in power with twice Cs1."""
    one = modulator.noise_terms(_blocks(cs1=2e-12))
    two = modulator.noise_terms(_blocks(cs1=4e-12))
    assert one[0] == pytest.approx(np.sqrt(2 * KT_378 / 2e-12 / 128), rel=1e-9)
    assert one[1] == 0
    assert one[0] / two[0] == pytest.approx(np.sqrt(2), rel=1e-9)


def test_ph2_spectrum_adds_in_band_share():
    density = np.full_like(FREQUENCY, 1e-16)
    terms = modulator.noise_terms(_blocks(cs1_noise=_spectrum(density)))
    assert terms[1] == pytest.approx(np.sqrt(1e-16 * 1e10 / 128), rel=1e-3)


def test_integ2_share_is_shaped_and_scaled_by_a1():
    density = np.full_like(FREQUENCY, 1e-14)
    terms = modulator.noise_terms(_blocks(cs2_noise=_spectrum(density)))
    sampled = 2 * KT_378 * 0.75e-12 / 0.5e-12 ** 2 + 1e-14 * 1e10
    shaping = 2 * np.pi * 20e3 / 5.12e6 / np.sqrt(3)
    assert terms[2] == pytest.approx(np.sqrt(sampled / 128) * shaping / 0.25, rel=1e-3)


def test_peak_of_means_in_either_order():
    high = [86.0, 86.4, 85.8, 86.2]
    low = [84.0, 84.5, 83.5, 84.0]
    for rows, best in (([high, low], 0), ([low, high], 1)):
        index, mean, scatter = spectrum.peak_of_means(rows)
        assert index == best
        assert mean == pytest.approx(86.1)
        assert scatter == pytest.approx(np.std(high, ddof=1) / 2)


def test_peak_of_means_refuses_one_phase_or_nan():
    with pytest.raises(ValueError):
        spectrum.peak_of_means([[86.0], [85.0]])
    with pytest.raises(ValueError):
        spectrum.peak_of_means([[86.0, np.nan]])
