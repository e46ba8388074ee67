"""The integrator benches' phases, built from a clock table with a known answer."""

import re

import pytest

from benches import clock_table, phases

NETS = ["ph1", "ph1e", "ph2", "ph2e", "dacp", "dacn", "ca", "cb", "cao", "cbo"]


def _row(process="tt", vdd=3.3, temp=27, vddd=1.2, dac_rise=8.0):
    """Every edge 1 ns long. The switches turn on 4 ns (the DAC select dac_rise) and off 2 ns after
    their CLK edges, and the complements switch 0.5 ns ahead."""
    row = {"process": process, "vdd": vdd, "temp": temp, "vddd": vddd}
    for net in NETS:
        for suffix, ahead in (("", 0.0), ("b", 0.5)):
            on = (dac_rise if net.startswith("dac") else 4.0) - ahead
            off = 2.0 - ahead
            starts = {"rise": on, "fall": off} if not suffix else {"rise": off, "fall": on}
            for edge, start in starts.items():
                for percent in (10, 50, 90):
                    fraction = percent / 100 if edge == "rise" else 1 - percent / 100
                    row[f"edge_{net}{suffix}_{edge}_{percent}_ns"] = start + fraction
    row |= {"level_ph1e_v": 2.75, "level_ca_v": 3.0, "level_cb_v": 3.0}
    return row


def _table(tmp_path, rows):
    names = sorted(next(iter(rows.values())))
    lines = ["# test table", "name " + " ".join(rows)]
    lines += [f"{name} " + " ".join(str(row[name]) for row in rows.values()) for name in names]
    path = tmp_path / "clock_timing.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_corner_stops_the_bench(tmp_path):
    path = _table(tmp_path, {"tt": _row()})
    with pytest.raises(phases.TimingError, match="not in"):
        phases.timing("ss_hot", path, environment={})


def test_run_at_other_conditions_stops_the_bench(tmp_path):
    path = _table(tmp_path, {"tt": _row()})
    with pytest.raises(phases.TimingError, match="temp"):
        phases.timing("tt", path, environment={"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "105"})
    assert phases.timing("tt", path, environment={"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                                                  "SIGNOFF_VDDD": "1.2", "SIGNOFF_IBIAS": "9u"}).corner == "tt"


def test_window_and_step_follow_the_dac_select(tmp_path):
    path = _table(tmp_path, {"slow": _row(dac_rise=8.0), "fast": _row(dac_rise=5.0)})
    slow = phases.timing("slow", path, environment={})
    fast = phases.timing("fast", path, environment={})
    # the DAC's 50 % rise at 8.5 ns after CLK falls, PH2E's 50 % fall at 2.5 ns after CLK rises
    assert slow.ph2_window == pytest.approx(phases.HALF + 2.5e-9 - 8.5e-9)
    assert fast.ph2_window - slow.ph2_window == pytest.approx(3e-9)
    assert slow.settle_step_start == pytest.approx(phases.START + 16 * phases.PERIOD + phases.HALF + 8.5e-9)


def test_edges_pass_through_the_table(tmp_path):
    timing = phases.timing("tt", _table(tmp_path, {"tt": _row()}), environment={})
    waves, length = phases.waveforms(phases.settle_cycles(), timing)
    assert length == pytest.approx(26 * phases.PERIOD)
    # ph2 of the step cycle: PH2 on after CLK falls, off after CLK rises three periods later
    step = 16 * phases.PERIOD
    ph2 = waves["PH2"]
    assert (step + phases.HALF + 4.5e-9, 0.5) in [(pytest.approx(t), level) for t, level in ph2]
    assert (step + 3 * phases.PERIOD + 2.5e-9, 0.5) in [(pytest.approx(t), level) for t, level in ph2]
    # DACN only in the step cycle, its complement 0.5 ns ahead
    assert [t for t, level in waves["DACN"] if level == 0.5] == pytest.approx(
        [step + phases.HALF + 8.5e-9, step + 3 * phases.PERIOD + 2.5e-9])
    assert [t for t, level in waves["DACNB"] if level == 0.5] == pytest.approx(
        [step + phases.HALF + 8.0e-9, step + 3 * phases.PERIOD + 2.0e-9])
    for points in waves.values():
        times = [t for t, _ in points]
        assert times == sorted(times)


def test_repeated_pattern_wraps_its_last_edges(tmp_path):
    timing = phases.timing("tt", _table(tmp_path, {"tt": _row()}), environment={})
    waves, length = phases.waveforms(phases.offset_cycles(), timing, repeat=True)
    # PH2 of the second cycle ends after the pattern's end, so the pattern starts with PH2 high
    assert waves["PH2"][0] == (0.0, 1.0)
    assert waves["PH2"][-1][1] == 1.0
    assert all(0 <= t <= length for points in waves.values() for t, _ in points)
    assert waves["CA"][0][1] == 0.0 and waves["CB"][0][1] == 1.0


def test_written_files_name_their_corner(tmp_path):
    timing = phases.timing("tt", _table(tmp_path, {"tt": _row()}), environment={})
    phases.write_benches(tmp_path / "run", timing)
    settle = (tmp_path / "run" / "settle_phases.inc").read_text()
    assert "clkgen's edges at tt" in settle
    assert re.search(r"(?m)^\.param .*step_start=\S+n step_hold=\S+n", settle)
    offset = (tmp_path / "run" / "offset_phases.inc").read_text()
    assert offset.count(" r=1500.0000n") == 20


def test_rail_phases_swing_to_their_rail(tmp_path):
    timing = phases.timing("tt", _table(tmp_path, {"tt": _row()}), environment={})
    phases.write_benches(tmp_path / "run", timing)
    sources = {line.split()[0]: line for line in (tmp_path / "run" / "offset_phases.inc").read_text().splitlines()
               if line.startswith("V")}
    assert "*2.7500}" in sources["VPH1E"] and "*vdd}" not in sources["VPH1E"]
    assert "*3.0000}" in sources["VCA"]
    assert "*vdd}" in sources["VPH2E"] and "*vdd}" in sources["VCAO"]


def test_missing_rail_level_stops_the_bench(tmp_path):
    row = _row()
    del row["level_ca_v"]
    timing = phases.timing("tt", _table(tmp_path, {"tt": row}), environment={})
    with pytest.raises(phases.TimingError, match="level of CA"):
        phases.write_benches(tmp_path / "run", timing)


def test_committed_table_holds_every_corner():
    table = phases.read_table()
    for corner, conditions in clock_table.corners().items():
        assert corner in table, corner
        assert {name: table[corner][name] for name in conditions} == conditions
        phases.waveforms(phases.settle_cycles(), phases.timing(corner, environment={}))
