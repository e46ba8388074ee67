"""The kit's antenna rules on a drawn block, one thread; exits 1 on any violation or on a run it cannot read.

    python layout/antenna.py build/gds/integ1.gds build/antenna
"""

import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"

# every rule the kit's deck writes, so that a deck or run that checks less is refused
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
RULES = (["Ant.a", "Ant.c"] + [f"Ant.{rule}_{metal}" for metal in METALS for rule in "be"]
         + [f"Ant.{rule}_{via}" for via in VIAS for rule in "df"] + ["Ant.g", "Ant.h", "Ant.i"])


class AntennaError(Exception):
    pass


def deck():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise AntennaError("PDK_ROOT is not set")
    path = Path(kit) / DECK
    if not path.is_file():
        raise AntennaError(f"the kit's antenna deck is missing: {path}")
    return path


def run(gds, folder, cell):
    """The kit's deck in KLayout's batch mode; returns the report's path."""
    gds, folder = Path(gds).resolve(), Path(folder).resolve()
    if not gds.is_file():
        raise AntennaError(f"no layout at {gds}")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise AntennaError("klayout is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    report, log = folder / f"{cell}_antenna.lyrdb", folder / f"{cell}_antenna.log"
    report.unlink(missing_ok=True)

    # The deck writes a relative report path next to the layout, so every path goes in whole.
    command = [klayout, "-b", "-r", str(deck()), "-rd", f"input={gds}", "-rd", f"topcell={cell}",
               "-rd", f"report={report}", "-rd", f"log={log}", "-rd", "threads=1", "-rd", "run_mode=deep"]
    done = subprocess.run(command, capture_output=True, text=True)
    (folder / "klayout.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise AntennaError(f"klayout stopped with exit status {done.returncode}; see {folder / 'klayout.out'}")
    return report


def violations(report, cell):
    """(rule, place) for each marker in a KLayout report that holds every rule of the deck."""
    try:
        root = ElementTree.parse(report).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"cannot read the report {report}: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"{report} is not a KLayout report")
    if root.findtext("top-cell") != cell:
        raise AntennaError(f"{report} is on cell {root.findtext('top-cell')!r}, not {cell!r}")

    written = {(one.findtext("name") or "").strip("'") for one in root.find("categories").iter("category")}
    missing = [rule for rule in RULES if rule not in written]
    if missing:
        raise AntennaError(f"{report} lacks the rules {', '.join(missing)}")

    found = []
    for item in root.find("items").findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise AntennaError(f"{report} has a marker without a rule")
        place = " ".join(value.text or "" for value in item.iter("value"))
        found.append((rule, place))
    return found


def main(gds, folder, cell="integ1"):
    try:
        found = violations(run(gds, folder, cell), cell)
    except AntennaError as error:
        print(f"antenna: FAIL, {error}")
        return 1
    for rule, place in found:
        print(f"antenna: {rule} {place}")
    verdict = "FAIL" if found else "PASS"
    print(f"antenna: {verdict}, {len(found)} violations of the kit's {len(RULES)} antenna rules on {cell} ({gds})")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
