"""Reference sinc3 decimator: the bitstream convolved with the sinc3 kernel and kept every 128th bit."""

import numpy as np

DECIMATION = 128
FULL_SCALE = 2 ** 21
PARTIAL_WORDS = 2
KERNEL = np.convolve(np.convolve(np.ones(DECIMATION, np.int64), np.ones(DECIMATION, np.int64)),
                     np.ones(DECIMATION, np.int64))

# Word m ends with bit 128 m + 125 (bits counted from 0 after reset) and is presented on the
# clock edge that takes bit 128 m + 127, because the integrators are registered. Bits before
# reset count as zeros, which is why the first PARTIAL_WORDS words are short of full scale.
LATENCY = 2


def words(bits):
    """Words of a 0/1 bitstream that starts at reset, one for every 128 bits."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"bitstream must be a non-empty sequence of bits, got shape {bits.shape}")
    if bits.size % DECIMATION:
        raise ValueError(f"bitstream of {bits.size} bits is truncated: "
                         f"not a whole number of {DECIMATION}-bit words")
    if not np.isin(bits, (0, 1)).all():
        strange = bits[~np.isin(bits, (0, 1))][0]
        raise ValueError(f"bitstream holds {strange!r}, where only 0 and 1 are bits")
    convolved = np.convolve(bits.astype(np.int64), KERNEL)
    newest = np.arange(bits.size // DECIMATION) * DECIMATION + DECIMATION - 1 - LATENCY
    return convolved[newest]
