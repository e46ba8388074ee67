"""Bitstream figures on inputs with a known answer."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import spectrum

CASES = Path(__file__).parent / "cases"
LONG = 2 ** 20
SHORT = 2 ** 14


def white(sigma, length=LONG, seed=3):
    return np.random.default_rng(seed).normal(0, sigma, length)


# sine in white noise

@pytest.mark.parametrize("amplitude", [0.5, 0.005])
def test_sine_in_white_noise(amplitude):
    """The band's noise bins (4 to 4096, less the signal's 7) carry 4086 / (LONG / 2) of white noise.

    Over 30 seeds this reading scattered by 0.09 dB rms and at most 0.21 dB.
    """
    sigma = 1e-4
    signal_bin = spectrum.coherent_bin(1e3, LONG)
    record = spectrum.coherent_sine(amplitude, LONG, signal_bin) + white(sigma)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 4086 / (LONG / 2)))
    assert spectrum.sndr_db(record, signal_bin, expected=amplitude) == pytest.approx(expected, abs=0.5)


# quantized sine

def test_square_sine_file():
    """The sign of a sine has a fundamental of 4/pi, and its 3rd and 5th harmonics lie in the band.

    The 7th lies above it, so the SNDR is -10 log10(1/9 + 1/25) = 8.207 dB.
    """
    bits = spectrum.read_bitstream(CASES / "square_sine.bits", length=SHORT)
    phase = math.pi / SHORT
    known = -10 * math.log10(1 / 9 + 1 / 25)
    assert spectrum.sndr_db(bits, 11, expected=4 / math.pi, phase=phase) == pytest.approx(known, abs=0.01)
    assert spectrum.sndr_db(2 * bits - 1, 11, expected=4 / math.pi, phase=phase) == pytest.approx(known, abs=0.01)
    assert spectrum.density(bits) == 0.5


# fundamental against the input

def test_fundamental_sign_and_amplitude():
    record = spectrum.coherent_sine(0.5, SHORT, 11) + white(1e-3, SHORT)
    spectrum.sndr_db(record, 11, expected=0.5)
    spectrum.sndr_db(-record, 11, expected=-0.5)
    with pytest.raises(spectrum.FundamentalMismatch, match="sign is flipped"):
        spectrum.sndr_db(-record, 11, expected=0.5)
    with pytest.raises(spectrum.FundamentalMismatch, match="sign is flipped"):
        spectrum.sndr_db(record, 11, expected=-0.5)
    with pytest.raises(spectrum.FundamentalMismatch, match="factor 0.500"):
        spectrum.sndr_db(record / 2, 11, expected=0.5)
    with pytest.raises(spectrum.FundamentalMismatch, match="factor 2.000"):
        spectrum.sndr_db(record * 2, 11, expected=0.5)


def test_fundamental_with_a_phase():
    record = spectrum.coherent_sine(0.5, SHORT, 11, phase=2.5)
    spectrum.sndr_db(record, 11, expected=0.5, phase=2.5)
    with pytest.raises(spectrum.FundamentalMismatch, match="sign is flipped"):
        spectrum.sndr_db(record, 11, expected=0.5)


# records that can't give a figure

def test_bad_records_fail():
    with pytest.raises(spectrum.TruncatedBitstream, match="record too short: 4095 samples, at least 4096"):
        spectrum.sndr_db(np.ones(4095), 11)
    record = spectrum.coherent_sine(0.5, SHORT, 11)
    record[10] = np.nan
    with pytest.raises(spectrum.GarbledBitstream, match="non-finite"):
        spectrum.sndr_db(record, 11)
    with pytest.raises(spectrum.BandError, match="signal bin 6 is not inside bins 7 to 61"):
        spectrum.sndr_db(spectrum.coherent_sine(0.5, SHORT, 5), 6)
    with pytest.raises(spectrum.BandError, match="signal bin 62"):
        spectrum.sndr_db(spectrum.coherent_sine(0.5, SHORT, 61), 62)
    with pytest.raises(spectrum.FullScaleError, match="nonzero"):
        spectrum.sndr_db(spectrum.coherent_sine(0.5, SHORT, 11), 11, expected=0)


# bitstream files

def test_truncated_file_fails():
    with pytest.raises(spectrum.TruncatedBitstream, match="holds 200 bits, fewer than the minimum of 256"):
        spectrum.read_bitstream(CASES / "truncated.bits")
    with pytest.raises(spectrum.TruncatedBitstream, match="holds 200 bits where 16384 were asked for"):
        spectrum.read_bitstream(CASES / "truncated.bits", length=SHORT)


def test_garbled_file_fails():
    with pytest.raises(spectrum.GarbledBitstream, match="line 102 reads '1x'"):
        spectrum.read_bitstream(CASES / "garbled.bits")


def test_empty_open_or_missing_file_fails(tmp_path):
    empty = tmp_path / "empty.bits"
    empty.write_text("")
    with pytest.raises(spectrum.TruncatedBitstream, match="holds no bits"):
        spectrum.read_bitstream(empty)
    header = tmp_path / "header.bits"
    header.write_text("# header alone\n")
    with pytest.raises(spectrum.TruncatedBitstream, match="holds no bits"):
        spectrum.read_bitstream(header)
    cut = tmp_path / "cut.bits"
    cut.write_text("0\n1\n" * 200 + "1")
    with pytest.raises(spectrum.TruncatedBitstream, match="ends inside line 401"):
        spectrum.read_bitstream(cut)
    with pytest.raises(spectrum.MissingBitstream, match="can't read"):
        spectrum.read_bitstream(tmp_path / "absent.bits")
    assert issubclass(spectrum.BitstreamError, ValueError)


def test_written_file_reads_back(tmp_path):
    bits = np.random.default_rng(4).integers(0, 2, 300)
    path = tmp_path / "stream.bits"
    spectrum.write_bitstream(path, 2 * bits - 1, header=["random decisions"])
    assert np.array_equal(spectrum.read_bitstream(path, length=300), bits)


# in-band noise

def white_band_rms(sigma):
    """Bins 3 (14.6 Hz) to 4096 (20 kHz) carry 4094 / (LONG / 2) of white noise.

    Over 30 seeds the reading of Gaussian noise scattered by 1.1 % rms and at most 2.4 %, and
    that of random decisions by 1.2 % rms and at most 3.2 %.
    """
    return sigma * math.sqrt(4094 / (LONG / 2))


def test_inband_noise_of_white_noise():
    noise = white(1e-3)
    measured = spectrum.inband_noise_rms(noise + 0.5)
    assert measured == pytest.approx(white_band_rms(1e-3), rel=0.05)
    assert spectrum.inband_noise_rms(noise - 0.3) == pytest.approx(measured, rel=1e-9)


def test_inband_noise_of_random_decisions():
    """Decisions of density 0.75 are a DC input of 0.5 with a white variance of 4 p (1 - p) = 0.75."""
    bits = (np.random.default_rng(6).random(LONG) < 0.75).astype(int)
    measured = spectrum.inband_noise_rms(bits)
    assert measured == pytest.approx(white_band_rms(math.sqrt(0.75)), rel=0.05)
    assert spectrum.inband_noise_rms(2 * bits - 1) == pytest.approx(measured, rel=1e-12)


def test_inband_noise_band_edge():
    """A tone whose bins all lie inside the band counts in full, and one just above it not at all."""
    noise = white(1e-4)
    inside = noise + spectrum.coherent_sine(1e-3, LONG, 4093)
    outside = noise + spectrum.coherent_sine(1e-3, LONG, 4101)
    base = spectrum.inband_noise_rms(noise)
    assert spectrum.inband_noise_rms(inside) ** 2 == pytest.approx(base ** 2 + 0.5e-6, rel=0.01)
    assert spectrum.inband_noise_rms(outside) == pytest.approx(base, rel=1e-3)


# density

def test_density_of_known_streams():
    quarter = np.tile([1, 0, 0, 0], 64)
    assert spectrum.density(quarter) == 0.25
    assert spectrum.density(2 * quarter - 1) == 0.25
    assert spectrum.density(np.ones(256)) == 1.0
    assert spectrum.density(-np.ones(256)) == 0.0
    assert spectrum.density_error_pct(quarter, -0.5) == 0.0


def test_density_file_and_signed_error():
    bits = spectrum.read_bitstream(CASES / "three_eighths.bits", length=288)
    assert spectrum.density(bits) == 0.375
    assert spectrum.density_error_pct(bits, -0.25) == 0.0
    assert spectrum.density_error_pct(bits, -0.2) == pytest.approx(-2.5, abs=1e-12)
    assert spectrum.density_error_pct(bits, -0.3) == pytest.approx(2.5, abs=1e-12)


def test_density_refuses_what_is_not_a_bitstream():
    with pytest.raises(spectrum.FullScaleError, match="outside full scale"):
        spectrum.density_error_pct(np.ones(256), 1.5)
    with pytest.raises(spectrum.GarbledBitstream, match="mixes"):
        spectrum.density(np.array([1, 0, -1, 1]))
    with pytest.raises(spectrum.GarbledBitstream, match="holds 2"):
        spectrum.density(np.array([1, 0, 2, 1]))
    with pytest.raises(spectrum.TruncatedBitstream, match="no bits"):
        spectrum.density(np.array([]))


# coherent input

def test_coherent_bin_is_the_nearest_on_either_side():
    step = spectrum.FS / 2 ** 17
    assert spectrum.coherent_bin(25.6 * step, 2 ** 17) == 25
    assert spectrum.coherent_bin(26.4 * step, 2 ** 17) == 27
    assert spectrum.coherent_bin(1e3, LONG) == 205


def test_coherent_sine():
    sine = spectrum.coherent_sine(-0.5, 64, 3, phase=math.pi / 2)
    assert sine[0] == pytest.approx(-0.5)
    assert sine[32] == pytest.approx(0.5)
    with pytest.raises(spectrum.BandError, match="shares the factor 4"):
        spectrum.coherent_sine(0.5, SHORT, 12)
