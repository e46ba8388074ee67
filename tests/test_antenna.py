"""The antenna check on a one-gate layout whose metal ratio is known."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from layout import antenna

# One 0.45 x 0.6 um gate (0.27 um2) contacted on its field poly to a Metal1 plate of the given area.
# The kit's Ant.b allows 200 times the gate area without a diode.
DRAW = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")
def box(layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
box(1, 0.0, 0.0, 2.0, 0.6)
box(5, 0.775, -0.2, 1.225, 1.4)
box(6, 0.92, 1.0, 1.08, 1.16)
box(8, 0.85, 0.93, 0.85 + float(sys.argv[2]) / 6.0, 0.93 + 6.0)
layout.write(sys.argv[1])
"""
GATE = 0.45 * 0.6


def draw(folder, ratio):
    gds = folder / "probe.gds"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    subprocess.run([python, "-c", DRAW, str(gds), str(ratio * GATE)], check=True)
    return gds


def test_plate_over_the_limit_fails(tmp_path, capsys):
    assert antenna.main(draw(tmp_path, 260), tmp_path / "run", "probe") == 1
    assert "antenna: Ant.b_Metal1" in capsys.readouterr().out


def test_plate_at_half_that_passes(tmp_path, capsys):
    assert antenna.main(draw(tmp_path, 130), tmp_path / "run", "probe") == 0
    assert "PASS, 0 violations" in capsys.readouterr().out


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    gds = draw(tmp_path, 130)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert antenna.main(gds, tmp_path / "run", "probe") == 1
    assert "deck is missing" in capsys.readouterr().out


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    gds = draw(tmp_path, 130)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert antenna.main(gds, tmp_path / "run", "probe") == 1
    assert "klayout is not on the path" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path, capsys):
    assert antenna.main(tmp_path / "none.gds", tmp_path / "run", "probe") == 1
    assert "no layout" in capsys.readouterr().out


@pytest.fixture(scope="module")
def clean_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    return antenna.run(draw(folder, 130), folder / "run", "probe").read_text()


def test_truncated_report_fails(tmp_path, clean_report):
    report = tmp_path / "cut.lyrdb"
    report.write_text(clean_report[: len(clean_report) // 2])
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.violations(report, "probe")


def test_report_without_a_rule_fails(tmp_path, clean_report):
    report = tmp_path / "short.lyrdb"
    report.write_text(clean_report.replace("<name>Ant.b_Metal3</name>", "<name>other</name>"))
    with pytest.raises(antenna.AntennaError, match="Ant.b_Metal3"):
        antenna.violations(report, "probe")


def test_report_of_another_cell_fails(tmp_path, clean_report):
    report = tmp_path / "other.lyrdb"
    report.write_text(clean_report.replace("<top-cell>probe</top-cell>", "<top-cell>other</top-cell>"))
    with pytest.raises(antenna.AntennaError, match="not 'probe'"):
        antenna.violations(report, "probe")


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="cannot read"):
        antenna.violations(Path(tmp_path / "none.lyrdb"), "probe")
