"""Figures of the modulator's bitstreams: ones-density, SNDR and in-band noise."""

import math

import numpy as np
from scipy.signal.windows import blackmanharris

FS = 5.12e6
OSR = 128
BAND_LOW = 10.0
MINIMUM_BITS = 256
MINIMUM_BAND_BINS = 16
DC_BINS = 4
SIGNAL_HALF_WIDTH = 3
FUNDAMENTAL_TOLERANCE = 0.1


class BitstreamError(ValueError):
    """The bitstream can't give the figure."""


class MissingBitstream(BitstreamError):
    """The bitstream file can't be read."""


class TruncatedBitstream(BitstreamError):
    """Empty, or shorter than the figure or the caller needs."""


class GarbledBitstream(BitstreamError):
    """Holds something other than decisions or finite samples."""


class BandError(BitstreamError):
    """The signal bin or the band doesn't fit the record."""


class FullScaleError(BitstreamError):
    """An input outside full scale, or an expected amplitude of zero."""


class FundamentalMismatch(BitstreamError):
    """The fundamental disagrees with the input in sign or amplitude."""


def read_bitstream(path, length=None, minimum=MINIMUM_BITS):
    """Decisions (0 or 1) of a bitstream file, one bit a line.

    Lines starting with # at the top of the file are its header. With length, the file must
    hold exactly that many bits; without it, at least minimum.
    """
    try:
        with open(path, newline="") as stream:
            text = stream.read()
    except OSError as error:
        raise MissingBitstream(f"can't read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise GarbledBitstream(f"{path} is not a text file") from None

    lines = text.split("\n")
    ended = lines[-1] == ""
    if ended:
        lines.pop()
    header = 0
    while header < len(lines) and lines[header].startswith("#"):
        header += 1
    body = lines[header:]

    if not body:
        raise TruncatedBitstream(f"{path} holds no bits")
    for number, line in enumerate(body, start=header + 1):
        if line not in ("0", "1"):
            raise GarbledBitstream(f"{path} line {number} reads {line!r}, not a single 0 or 1")
    # Refuse an open last line too, because a writer stopped part way leaves one.
    if not ended:
        raise TruncatedBitstream(f"{path} ends inside line {header + len(body)}, without its newline")
    if length is not None and len(body) != length:
        shortfall = "truncated" if len(body) < length else "too long"
        raise TruncatedBitstream(f"{path} holds {len(body)} bits where {length} were asked for ({shortfall})")
    if length is None and len(body) < minimum:
        raise TruncatedBitstream(f"{path} holds {len(body)} bits, fewer than the minimum of {minimum} (truncated)")
    return np.array([line == "1" for line in body], dtype=np.int8)


def write_bitstream(path, bits, header=()):
    """Writes decisions in the form that read_bitstream reads, each header line behind a #."""
    ones = decisions(bits) > 0
    with open(path, "w") as stream:
        for line in header:
            stream.write(f"# {line}\n")
        stream.write("".join("1\n" if one else "0\n" for one in ones))


def decisions(bits):
    """The bitstream as +1/-1 decisions, from 0/1 or +1/-1."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise GarbledBitstream(f"a bitstream is one record, not an array of shape {bits.shape}")
    if bits.size == 0:
        raise TruncatedBitstream("the bitstream holds no bits")
    if not np.all(np.isfinite(bits)):
        raise GarbledBitstream("the bitstream holds non-finite values")
    values = set(np.unique(bits).tolist())
    if values <= {0, 1}:
        return 2.0 * bits - 1.0
    if values <= {-1, 1}:
        return bits.astype(float)
    if values <= {-1, 0, 1}:
        raise GarbledBitstream("the bitstream mixes decisions of 0/1 with decisions of +1/-1")
    strange = max(values - {-1, 0, 1}, key=abs)
    raise GarbledBitstream(f"the bitstream holds {strange}, which is not a decision")


def density(bits):
    """Ones-density: the fraction of decisions that are 1 (or +1)."""
    return float(np.mean(decisions(bits) > 0))


def density_error_pct(bits, u):
    """Ones-density against the ideal (1 + u) / 2, signed, in % of full scale.

    Full scale is the span from -1 to +1 of the reference, so an error of 1 % in density
    is 0.02 of the reference at the input.
    """
    if not -1.0 <= u <= 1.0:
        raise FullScaleError(f"input {u} lies outside full scale (-1 to +1 of the reference)")
    return 100.0 * (density(bits) - (1.0 + u) / 2.0)


def as_record(values, osr):
    """A record in units of the reference: decisions in 0/1 are taken to +1/-1, any other values as they are."""
    values = np.asarray(values)
    if values.ndim != 1:
        raise GarbledBitstream(f"a record is one sequence, not an array of shape {values.shape}")
    shortest = 2 * osr * MINIMUM_BAND_BINS
    if values.size < shortest:
        raise TruncatedBitstream(f"record too short: {values.size} samples, at least {shortest} at OSR {osr}")
    if not np.all(np.isfinite(values)):
        raise GarbledBitstream("the record holds non-finite samples")
    if np.all((values == 0) | (values == 1)):
        return 2.0 * values - 1.0
    return values.astype(float)


def sndr_db(bits, signal_bin, osr=OSR, expected=None, phase=0.0):
    """SNDR in dB of a coherent sine at signal_bin, in the band up to fs / (2 osr).

    The signal is the 7 bins around signal_bin, and noise and distortion are every other bin of
    the band above the DC bins. With expected (the input's signed peak amplitude, in units of the
    reference, for an input sine with the given phase) the fundamental must agree with it in sign
    and within 10 % in amplitude.
    """
    record = as_record(bits, osr)
    band = len(record) // (2 * osr)
    low, high = signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH
    if low < DC_BINS or high > band:
        raise BandError(f"signal bin {signal_bin} is not inside bins {DC_BINS + SIGNAL_HALF_WIDTH} "
                        f"to {band - SIGNAL_HALF_WIDTH} of a {band}-bin band")
    window = blackmanharris(len(record), sym=False)
    spectrum = np.fft.rfft(record * window)
    power = np.abs(spectrum) ** 2

    if expected is not None:
        check_fundamental(spectrum[signal_bin], window.sum(), expected, phase)

    signal = power[low:high + 1].sum()
    noise = power[DC_BINS:low].sum() + power[high + 1:band + 1].sum()
    return 10 * math.log10(signal / noise)


def check_fundamental(line, gain, expected, phase):
    """Signed amplitude of the fundamental, after checking it against expected."""
    if not np.isfinite(expected) or expected == 0:
        raise FullScaleError(f"expected amplitude {expected} must be finite and nonzero")
    # A sine A sin(w n + phase) puts -j A e^(j phase) gain / 2 into its bin.
    phasor = 2j * line * np.exp(-1j * phase) / gain
    amplitude = abs(phasor)
    fundamental = math.copysign(amplitude, phasor.real)
    if fundamental * expected < 0:
        raise FundamentalMismatch(f"fundamental {fundamental:+.4f} against an input of {expected:+.4f}: the sign is flipped")
    if abs(amplitude - abs(expected)) > FUNDAMENTAL_TOLERANCE * abs(expected):
        raise FundamentalMismatch(f"fundamental {fundamental:+.4f} against an input of {expected:+.4f}: "
                                  f"the amplitude is off by a factor {amplitude / abs(expected):.3f}")
    return fundamental


def inband_noise_rms(bits, osr=OSR, fs=FS, low=BAND_LOW):
    """In-band rms from low to fs / (2 osr) of a record with a DC input, in units of the reference (V).

    The mean is taken off first, so the DC input leaks into no bin through the window. The band
    starts at the first bin at or above low, and at bin 1 for a record too short to resolve it.
    """
    record = as_record(bits, osr)
    record = record - record.mean()
    window = blackmanharris(len(record), sym=False)
    spectrum = np.fft.rfft(record * window)

    first = max(1, math.ceil(low * len(record) / fs))
    band = len(record) // (2 * osr)
    if first > band:
        raise BandError(f"the band starts at bin {first}, above its edge at bin {band}")
    power = np.sum(np.abs(spectrum[first:band + 1]) ** 2)
    return math.sqrt(2 * power / (len(record) * np.sum(window ** 2)))


def coherent_bin(frequency, length, fs=FS):
    """The bin nearest to frequency that shares no factor with length."""
    if not 0 < frequency < fs / 2:
        raise BandError(f"{frequency} Hz is not between DC and fs / 2")
    target = frequency * length / fs
    below, above = math.floor(target), math.floor(target) + 1
    while below >= 1 or above < length // 2:
        found = [k for k in (below, above) if 1 <= k < length // 2 and math.gcd(k, length) == 1]
        if found:
            return min(found, key=lambda k: abs(k - target))
        below, above = below - 1, above + 1
    raise BandError(f"a {length}-sample record has no bin near {frequency} Hz that shares no factor with it")


def coherent_sine(amplitude, length, signal_bin, phase=0.0):
    """amplitude sin(2 pi signal_bin n / length + phase), in units of the reference.

    A bin that shares a factor with the length repeats a few sample phases, and a quantizer's
    error then collects in harmonics instead of spreading, so such a bin is refused.
    """
    if not (isinstance(signal_bin, (int, np.integer)) and 1 <= signal_bin < length // 2):
        raise BandError(f"signal bin {signal_bin} is not a whole bin between 1 and {length // 2 - 1}")
    if math.gcd(int(signal_bin), length) != 1:
        raise BandError(f"signal bin {signal_bin} shares the factor {math.gcd(int(signal_bin), length)} with the length {length}")
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / length + phase)


def peak_of_means(figures):
    """Index, mean and scatter of the best row of figures (one row a level, one column a phase).

    The scatter is the standard error of that row's mean.
    """
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 2 or figures.shape[1] < 2 or not np.all(np.isfinite(figures)):
        raise ValueError("figures must be finite, one row a level with at least two phases each")
    means = figures.mean(axis=1)
    scatters = figures.std(axis=1, ddof=1) / np.sqrt(figures.shape[1])
    best = int(np.argmax(means))
    return best, float(means[best]), float(scatters[best])

