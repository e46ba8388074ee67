"""Reference sinc3 decimator on bitstreams with a known answer."""

from math import comb

import numpy as np
import pytest

from model import sinc3

WORDS = 6
BITS = WORDS * sinc3.DECIMATION


def test_kernel():
    assert len(sinc3.KERNEL) == 382
    assert sinc3.KERNEL.sum() == sinc3.FULL_SCALE
    assert sinc3.KERNEL[0] == sinc3.KERNEL[-1] == 1


@pytest.mark.parametrize("pattern, density", [
    ([0], 0), ([1], 1), ([0, 1], 0.5), ([1, 0], 0.5), ([1, 0, 0, 0], 0.25), ([1, 1, 1, 0], 0.75),
])
def test_constant_density(pattern, density):
    bits = np.tile(pattern, BITS // len(pattern))
    full = sinc3.words(bits)[sinc3.PARTIAL_WORDS:]
    assert list(full) == [round(density * sinc3.FULL_SCALE)] * (WORDS - sinc3.PARTIAL_WORDS)


def test_end_values():
    assert sinc3.words(np.zeros(BITS, int))[-1] == 0x000000
    assert sinc3.words(np.tile([0, 1], BITS // 2))[-1] == 0x100000
    assert sinc3.words(np.ones(BITS, int))[-1] == 0x200000


def test_partial_words_after_reset():
    # the two partial windows hold the newest 126 and 254 bits of the kernel
    first, second, third = sinc3.words(np.ones(BITS, int))[:3]
    assert first == comb(128, 3)
    assert second == sinc3.FULL_SCALE - comb(130, 3)
    assert third == sinc3.FULL_SCALE


def test_first_bit_after_reset():
    # the first bit reaches the first full word with the kernel's end weight of 1
    bits = np.zeros(BITS, int)
    bits[0] = 1
    assert list(sinc3.words(bits)) == [comb(127, 2), sinc3.KERNEL[253], 1, 0, 0, 0]


def test_latency():
    # bit 128 m + 125 is the newest of word m, and bit 128 m + 126 waits for the next word
    newest = 3 * sinc3.DECIMATION + 125
    kernel = sinc3.KERNEL
    for bit, expected in [(newest, [1, kernel[128], kernel[256]]), (newest + 1, [0, kernel[127], kernel[255]])]:
        bits = np.zeros(BITS, int)
        bits[bit] = 1
        assert list(sinc3.words(bits)) == [0, 0, 0] + expected


def test_bool_stream():
    bits = np.tile([True, False], BITS // 2)
    assert sinc3.words(bits)[-1] == 0x100000


def test_truncated_stream_refused():
    with pytest.raises(ValueError, match="truncated"):
        sinc3.words(np.ones(BITS - 1, int))


@pytest.mark.parametrize("bad", [-1, 2, 0.5, np.nan])
def test_non_bit_refused(bad):
    bits = np.zeros(BITS)
    bits[200] = bad
    with pytest.raises(ValueError, match="only 0 and 1 are bits"):
        sinc3.words(bits)


def test_signed_stream_refused():
    with pytest.raises(ValueError, match="only 0 and 1 are bits"):
        sinc3.words(np.tile([1, -1], BITS // 2))


@pytest.mark.parametrize("bits", [[], np.ones((2, BITS), int)])
def test_shape_refused(bits):
    with pytest.raises(ValueError, match="non-empty sequence"):
        sinc3.words(bits)
