"""Measurement code of the modulator benches, on waveforms with a known answer."""

from pathlib import Path

import numpy as np
import pytest

from model import post
from model.measure import MeasureError, bits, crossings, density_error_pct, read_wrdata, window_mean

PERIOD = 195.3e-9
AVDD = 3.3
DVDD = 1.2
CASES = Path(__file__).parent / "cases"


def square(time, start, rise, fall, level):
    """A periodic pulse that is high from rise to fall within each period after start."""
    phase = np.mod(time - start, PERIOD)
    return np.where((time >= start) & (phase >= rise) & (phase < fall), level, 0.0)


def waveforms(stream, swing1=None, swing2=None, common1=0.0, common2=0.0, spike=0.0, supply=(1.5e-3, 0.1e-3, -0.05e-3)):
    """Bench waveforms of len(stream) cycles: the bit of cycle k is set just after ph1 of k rises."""
    cycles = len(stream)
    start = 1e-6
    time = np.arange(0, start + (cycles + 1.2) * PERIOD, 1e-9)
    index = np.clip(((time - start) // PERIOD).astype(int), 0, cycles - 1)
    phase = np.mod(time - start, PERIOD)
    level = np.array(stream)[index]
    level = np.where(phase < 2e-9, np.roll(level, 2), level)
    level = np.where(time < start, 0, level) * DVDD
    waves = {
        "time": time,
        "clk": square(time, start, 0, PERIOD / 2, AVDD),
        # DCLK falls 3 ns into the next cycle, just after the next bit is out.
        "dclk": DVDD * ((time >= start) & ((phase >= PERIOD / 2 + 2e-9) | ((phase < 3e-9) & (time >= start + PERIOD)))),
        "bit": level,
        "ph1e": square(time, start, 1e-9, PERIOD / 2 - 4e-9, AVDD),
        "ph2e": square(time, start, PERIOD / 2 + 2e-9, PERIOD - 4e-9, AVDD),
        "vcmo": np.full_like(time, AVDD / 2),
        "pavdd": np.full_like(time, supply[0]),
        "prefp": np.full_like(time, supply[1]),
        "prefn": np.full_like(time, supply[2]),
    }
    for name, swing, common in (("x1", swing1, common1), ("x2", swing2, common2)):
        difference = np.zeros_like(time) if swing is None else np.array(swing)[index] * (time >= start)
        # A feedthrough spike early in ph2, away from every sampling instant.
        difference = difference + spike * ((phase > PERIOD / 2 + 3e-9) & (phase < PERIOD / 2 + 20e-9))
        waves[name + "p"] = AVDD / 2 + common + difference / 2
        waves[name + "n"] = AVDD / 2 + common - difference / 2
    return waves


def write(path, waves, names=post.VECTORS):
    with open(path, "w") as stream:
        stream.write(" time " + " ".join(f"{name:>15}" for name in names) + "\n")
        for row in zip(waves["time"], *(waves[name] for name in names)):
            stream.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def pattern(density_ones, length):
    """A bitstream whose running density is as even as a first-order loop makes it."""
    accumulated, found = 0.0, []
    for _ in range(length):
        accumulated += density_ones
        found.append(int(accumulated >= 1))
        accumulated -= found[-1]
    return found


def run(tmp_path, waves, u):
    return post.figures(write(tmp_path / "modulator.dat", waves), u, AVDD, DVDD)


def test_density_of_known_stream(tmp_path):
    stream = [0] * 32 + pattern(0.75, 256) + [1] * 4
    found = run(tmp_path, waveforms(stream), 0.5)
    assert found["density"] == pytest.approx(0.75, abs=1 / 256)
    assert found["density_error_pct"] < 0.4


def test_density_negative_input(tmp_path):
    stream = [1] * 32 + pattern(0.1, 256) + [0] * 4
    found = run(tmp_path, waveforms(stream), -0.8)
    assert found["density"] == pytest.approx(0.1, abs=1 / 256)
    assert found["density_error_pct"] < 0.4


def test_flipped_sign_and_halved_reference_are_caught():
    stream = pattern(0.75, 256)
    assert density_error_pct(stream, 0.5) < 0.4
    assert density_error_pct(stream, -0.5) == pytest.approx(50, abs=0.4)
    # A halved reference doubles u for the same density.
    assert density_error_pct(pattern(0.625, 256), 0.5) == pytest.approx(12.5, abs=0.4)


def test_settling_cycles_are_skipped(tmp_path):
    stream = [1] * 32 + [0] * 256 + [0] * 4
    assert run(tmp_path, waveforms(stream), -1.0)["density"] == 0


def test_bits_read_at_rising_edges_only():
    stream = [0] * 32 + [1, 0] * 128 + [0] * 4
    waves = waveforms(stream)
    assert bits(waves, DVDD, 32, 256).tolist() == [1, 0] * 128
    # Read at the falling edges, each bit would come one cycle late.
    falling = dict(waves, dclk=DVDD - waves["dclk"])
    assert bits(falling, DVDD, 32, 256).tolist() != [1, 0] * 128


def test_peak_swing_picks_worst_in_both_orders(tmp_path):
    stream = [0, 1] * 150
    low, high = np.full(300, 0.2), np.full(300, 0.2)
    high[40] = 0.8
    low[90] = -0.5
    first = run(tmp_path, waveforms(stream, swing1=high, swing2=low), 0.0)["peak_swing_v"]
    second = run(tmp_path, waveforms(stream, swing1=low, swing2=high), 0.0)["peak_swing_v"]
    assert first == pytest.approx(0.8, abs=1e-6)
    assert second == pytest.approx(0.8, abs=1e-6)


def test_peak_swing_ignores_feedthrough_spike(tmp_path):
    found = run(tmp_path, waveforms([0, 1] * 150, swing1=np.full(300, 0.3), spike=1.5), 0.0)
    assert found["peak_swing_v"] == pytest.approx(0.3, abs=1e-6)


def test_cm_error_picks_worst_in_both_orders(tmp_path):
    stream = [0, 1] * 150
    first = run(tmp_path, waveforms(stream, common1=0.010, common2=-0.030), 0.0)["cm_error_mv"]
    second = run(tmp_path, waveforms(stream, common1=-0.030, common2=0.010), 0.0)["cm_error_mv"]
    assert first == pytest.approx(30, abs=1e-3)
    assert second == pytest.approx(30, abs=1e-3)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25).tolist() == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, rising=False).tolist() == pytest.approx([1.75])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.dat", post.VECTORS)


def test_truncated_run_fails(tmp_path):
    short = waveforms([0, 1] * 100)
    with pytest.raises(MeasureError, match="clock edges"):
        run(tmp_path, short, 0.0)


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path / "modulator.dat", waveforms([0, 1] * 150), post.VECTORS[:-1])
    with pytest.raises(MeasureError, match="lacks"):
        read_wrdata(path, post.VECTORS)


@pytest.mark.parametrize("case", ["garbled_field.dat", "short_row.dat", "no_header.dat", "backwards_time.dat"])
def test_garbled_files_fail(case):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case, ["v(a)"])


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert post.main(["--input", "0.5", "--avdd", "3.3", "--dvdd", "1.2", str(tmp_path / "absent.dat")]) != 0
    assert "post:" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "modulator.dat", waveforms([0] * 32 + pattern(0.75, 256) + [1] * 4))
    assert post.main(["--input", "0.5", "--avdd", "3.3", "--dvdd", "1.2", str(path)]) == 0
    printed = capsys.readouterr().out
    for name in ("density_error_pct", "peak_swing_v", "cm_error_mv", "power_mw"):
        assert f"{name} = " in printed


def test_power_of_known_sources(tmp_path):
    stream = [0] * 32 + pattern(0.75, 256) + [1] * 4
    found = run(tmp_path, waveforms(stream), 0.5)
    # AVDD and both reference pins, a sinking pin counted by its magnitude
    assert found["power_mw"] == pytest.approx(1.65, rel=1e-6)


def test_power_ignores_the_settling_cycles(tmp_path):
    stream = [0] * 32 + pattern(0.75, 256) + [1] * 4
    waves = waveforms(stream)
    waves["pavdd"] = np.where(waves["time"] < 1e-6 + 32 * PERIOD - 5e-9, 9e-3, waves["pavdd"])
    assert run(tmp_path, waves, 0.5)["power_mw"] == pytest.approx(1.65, rel=1e-6)


def test_window_mean_weights_by_time():
    # Dense samples on a short high part would pull a plain sample mean up to about 0.9.
    time = np.concatenate([np.linspace(0, 0.1, 1001), np.linspace(0.2, 1.0, 5)])
    value = np.where(time <= 0.1, 1.0, 0.0)
    assert window_mean(time, value, 0.0, 1.0) == pytest.approx(0.15, abs=1e-9)
    with pytest.raises(MeasureError):
        window_mean(time, value, 0.5, 1.5)


def test_power_with_flipped_supply_sign_fails(tmp_path):
    stream = [0] * 32 + pattern(0.75, 256) + [1] * 4
    with pytest.raises(MeasureError, match="sign"):
        run(tmp_path, waveforms(stream, supply=(-1.5e-3, 0.1e-3, -0.05e-3)), 0.5)
