"""The sampled loop on inputs with a known answer."""

import numpy as np
import pytest

from model import loop, spectrum

SAMPLES = 2 ** 14


def test_dc_input_gives_its_density():
    """A DC input of u gives a ones-density of (1 + u) / 2 less the resonator's small error."""
    for u in (0.5, -0.3):
        bits = loop.run(np.full(8192, u))[0]
        assert spectrum.density_error_pct(bits[256:], u) == pytest.approx(0, abs=0.2)


def test_ideal_loop_sqnr_and_alternating_cost():
    """Ideal loop near -4 dBFS on a short record, and the large loss of an alternating error."""
    u = loop.sine(-4, samples=SAMPLES)
    ideal = loop.sndr_db(loop.run(u)[0], expected=10 ** (-4 / 20))
    alternating = loop.sndr_db(loop.run(u, alternating=3e-3)[0])
    assert 80 < ideal < 95
    assert ideal - alternating > 6


def test_stream_too_short_fails():
    with pytest.raises(spectrum.TruncatedBitstream, match="too short"):
        loop.sndr_db(np.ones(100))


def test_peak_is_the_best_level_in_either_order():
    """The peak is the mean over the starting phases of the better level, whichever comes first."""
    starts = (0.0, np.pi)
    inputs = [loop.sine(level, phase=start) for level in (-4, -40) for start in starts]
    figures = [loop.sndr_db(row) for row in loop.run(np.array(inputs))]
    better, worse = np.mean(figures[:2]), np.mean(figures[2:])
    assert better > worse + 20
    assert loop.peak_sndr_db(levels=(-4, -40), phases=2) == pytest.approx(better, abs=1e-9)
    assert loop.peak_sndr_db(levels=(-40, -4), phases=2) == pytest.approx(better, abs=1e-9)
