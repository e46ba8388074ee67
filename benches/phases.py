"""Clock phases of the integrator benches, as clkgen makes them at one corner.

The block benches drive integ1 and integ2 with the phases that clkgen makes, but with the
cycle pattern under the deck's control: a stretched ph2 for a hold reference, a cycle without
a chopper reversal, a chosen DAC decision. Every edge comes from clkgen at the corner, as
clkgen_phases measured it and benches/clock_timing.txt holds it (make phases).

    python3 -m benches.phases CORNER FOLDER      # writes the benches' phase files for CORNER
"""

import argparse
import math
import os
import sys
from pathlib import Path

TABLE = Path(__file__).resolve().with_name("clock_timing.txt")

PERIOD = 195.3125e-9
HALF = PERIOD / 2
DRIVER_OHMS = 200

# The supplies ramp from zero over RAMP, and the first cycle starts at START, so every node
# starts from a defined state.
RAMP = 1e-6
START = 1.5e-6

SIGNALS = ["PH1", "PH1E", "PH2", "PH2E", "DACP", "DACN", "CA", "CB", "CAO", "CBO"]
PHASE_ONE = ("PH1", "PH1E")

# true phases that clkgen drives from a gate rail, not from AVDD
RAIL_NETS = ("PH1E", "CA", "CB")

# the corner's conditions, which a run must share with the table's row
CONDITIONS = {"process": "SIGNOFF_PROCESS", "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP", "vddd": "SIGNOFF_VDDD"}

# The settle bench's step cycle, with y = -1 and ph2 stretched by two periods. Its hold
# reference is read late in that ph2, 6.8 ns before CLK would rise.
STEP_CYCLE = 16
SETTLE_HOLD = START + STEP_CYCLE * PERIOD + HALF + 481.5e-9


class TimingError(RuntimeError):
    pass


def read_table(path=TABLE):
    """{corner: {name: value}} from the generated table; numbers as floats, the process as text."""
    if not Path(path).is_file():
        raise TimingError(f"there is no clock table {path}; make phases writes it")
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0][0] != "name":
        raise TimingError(f"{path} has no header row starting with 'name'")
    corners = rows[0][1:]
    table = {corner: {} for corner in corners}
    for row in rows[1:]:
        if len(row) != len(corners) + 1:
            raise TimingError(f"{path}: row {row[0]} has {len(row) - 1} values for {len(corners)} corners")
        for corner, value in zip(corners, row[1:]):
            table[corner][row[0]] = value if row[0] == "process" else float(value)
    return table


class Timing:
    """One corner's edges, each in seconds after the CLK edge that launches it."""

    def __init__(self, corner, row):
        self.corner = corner
        self.row = row

    def points(self, net, rising):
        """(time, level) points of one edge, through its 10, 50 and 90 % crossings and extended
        at the same slopes to the rails."""
        try:
            t10, t50, t90 = (self.row[f"edge_{net.lower()}_{'rise' if rising else 'fall'}_{p}_ns"] * 1e-9
                             for p in (10, 50, 90))
        except KeyError as missing:
            raise TimingError(f"the clock table has no {missing} at {self.corner}") from None
        if rising:
            if not t10 < t50 < t90:
                raise TimingError(f"{net} rises out of order at {self.corner}")
            return [(t10 - (t50 - t10) / 4, 0.0), (t10, 0.1), (t50, 0.5), (t90, 0.9), (t90 + (t90 - t50) / 4, 1.0)]
        if not t90 < t50 < t10:
            raise TimingError(f"{net} falls out of order at {self.corner}")
        return [(t90 - (t50 - t90) / 4, 1.0), (t90, 0.9), (t50, 0.5), (t10, 0.1), (t10 + (t10 - t50) / 4, 0.0)]

    def high(self, net):
        """The net's high level in the PWL: its gate rail's, as measured, or the supply."""
        if net not in RAIL_NETS:
            return "vdd"
        try:
            return f"{self.row[f'level_{net.lower()}_v']:.4f}"
        except KeyError:
            raise TimingError(f"the clock table has no level of {net} at {self.corner}") from None

    def half(self, net, rising):
        return self.row[f"edge_{net.lower()}_{'rise' if rising else 'fall'}_50_ns"] * 1e-9

    @property
    def ph2_window(self):
        """Charge transfer in ph2, from the later DAC select's 50 % rise to PH2E's 50 % fall."""
        return HALF + self.half("PH2E", False) - max(self.half("DACP", True), self.half("DACN", True))

    @property
    def settle_step_start(self):
        """Where DACN closes in the settle bench's step cycle."""
        return START + STEP_CYCLE * PERIOD + HALF + self.half("DACN", True)


def timing(corner, path=TABLE, environment=os.environ):
    """The corner's timing. A corner missing from the table, or a run whose process, supplies or
    temperature differ from the row's, stops the bench."""
    table = read_table(path)
    if corner not in table:
        raise TimingError(f"corner {corner} is not in {path}; make phases measures every corner of the configurations")
    row = table[corner]
    for name, variable in CONDITIONS.items():
        given = environment.get(variable)
        if given is None or given == "":
            continue
        measured = row[name]
        same = given == measured if name == "process" else math.isclose(float(given), measured, abs_tol=1e-9)
        if not same:
            raise TimingError(f"{corner} runs at {name} {given}, but its clock timing in {path} was measured at {measured}")
    return Timing(corner, row)


class Cycle:
    """One clock cycle: chopper state in its ph2, DAC decision, and ph2 length in periods."""

    def __init__(self, chop, dac, periods=1):
        self.chop = chop
        self.dac = dac
        self.periods = periods


def launches(cycles, repeat):
    """(time, signal, on) of every CLK edge that switches a phase, and the chopper state before the first cycle."""
    events = []
    chop = cycles[-1].chop if repeat else cycles[0].chop
    initial = chop
    start = 0.0
    for cycle in cycles:
        end = start + cycle.periods * PERIOD
        middle = start + HALF
        for name in PHASE_ONE:
            events += [(start, name, True), (middle, name, False)]
        for name in ("PH2", "PH2E"):
            events += [(middle, name, True), (end, name, False)]
        if cycle.dac:
            name = "DACP" if cycle.dac > 0 else "DACN"
            events += [(middle, name, True), (end, name, False)]

        # the chopper reverses between ph1 and ph2, the output chopper on its own edges
        if cycle.chop != chop:
            for suffix in ("", "O"):
                events += [(middle, "C" + chop + suffix, False), (middle, "C" + cycle.chop + suffix, True)]
            chop = cycle.chop
        start = end
    return events, initial, start


def waveforms(cycles, corner_timing, repeat=False):
    """(time, level) points of every net, true phases and complements, and the pattern's length.

    A repeated pattern is periodic, so an edge launched at its end lands at its start.
    """
    events, chop, length = launches(cycles, repeat)
    edges = {}
    for time, signal, on in events:
        for net, rising in ((signal, on), (signal + "B", not on)):
            points = [(time + offset, level) for offset, level in corner_timing.points(net, rising)]
            if repeat and points[0][0] >= length:
                points = [(t - length, level) for t, level in points]
            if repeat and (points[0][0] < 0 or points[-1][0] > length):
                raise TimingError(f"{net} switches across the end of the repeated pattern at {corner_timing.corner}")
            edges.setdefault(net, []).append(points)

    waves = {}
    for signal in SIGNALS:
        high = signal in (f"C{chop}", f"C{chop}O")
        for net, level in ((signal, high), (signal + "B", not high)):
            ramps = sorted(edges.get(net, []))
            if repeat and ramps:
                level = ramps[-1][-1][1] > 0.5
            points = [(0.0, float(level))]
            for ramp in ramps:
                if ramp[0][0] < points[-1][0] or (ramp[0][1] > 0.5) != (points[-1][1] > 0.5):
                    raise TimingError(f"{net} has overlapping or repeated edges at {corner_timing.corner}")
                points += ramp
            waves[net] = points
    return waves, length


def source_lines(net, points, length, repeat, high="vdd"):
    """A PWL behind the driver resistance, ramped with the supply, between 0 and high."""
    if points[-1][0] < length:
        points = points + [(length, points[-1][1])]
    values = ["0 0", f"{RAMP * 1e9:.4f}n {{{points[0][1]:g}*{high}}}"]
    values += [f"{(START + time) * 1e9:.4f}n {{{level:g}*{high}}}" for time, level in points]
    tail = f" r={START * 1e9:.4f}n" if repeat else ""
    return [f"V{net} {net}_SRC VSS PWL({' '.join(values)}){tail}", f"R{net} {net}_SRC {net} {DRIVER_OHMS}"]


def write(path, title, cycles, corner_timing, repeat=False, parameters=""):
    waves, length = waveforms(cycles, corner_timing, repeat)
    lines = [f"* {title}, clkgen's edges at {corner_timing.corner}",
             f"* Generated by benches/phases.py from {TABLE.name}, do not edit.", "",
             f".param ramp={RAMP * 1e9:g}n start={START * 1e9:g}n{parameters}", ""]
    for signal in SIGNALS:
        for net in (signal, signal + "B"):
            lines += source_lines(net, waves[net], length, repeat, corner_timing.high(net))
    Path(path).write_text("\n".join(lines) + "\n")


def settle_cycles():
    """Steady chopping, a measuring block near x1 = 0, the step, steady chopping again and a
    second measuring block near x1 = 0.5 V.

    A measuring block follows a cycle in state A and runs A, B, B, A: without a reversal, with
    one from A to B, without, and with one from B to A. Both blocks come after the same steady
    chopping, so the drift of each chopper state subtracts alike. Hold cycles take y = +1,
    which with u = +1 moves no charge.
    """
    steady = [Cycle("B" if n % 2 == 0 else "A", +1) for n in range(12)]
    block = [Cycle("A", +1), Cycle("B", +1), Cycle("B", +1), Cycle("A", +1)]
    step = [Cycle("B", -1, periods=3)]
    again = [Cycle("A", +1), Cycle("B", +1), Cycle("A", +1)]
    cycles = steady + block + step + again + block
    assert cycles[STEP_CYCLE].dac < 0 and cycles[STEP_CYCLE].periods == 3
    return cycles


def offset_cycles():
    """Two periods of steady chopping with the DAC alternating, as at mid-scale."""
    return [Cycle("A", +1), Cycle("B", -1)]


def write_benches(folder, corner_timing):
    """The phase files of settle, offset and offset_frozen for one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write(folder / "settle_phases.inc", "settle phases: 26 periods, step in the cycle from period 16",
          settle_cycles(), corner_timing,
          parameters=f" step_start={corner_timing.settle_step_start * 1e9:.4f}n step_hold={SETTLE_HOLD * 1e9:.4f}n")
    write(folder / "offset_phases.inc", "offset phases: steady chopping, repeated every two periods",
          offset_cycles(), corner_timing, repeat=True)
    write(folder / "offset_frozen_phases.inc", "offset phases: chopper held in state A, repeated every two periods",
          [Cycle("A", +1), Cycle("A", -1)], corner_timing, repeat=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.phases")
    parser.add_argument("corner")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        write_benches(args.folder, timing(args.corner, environment={}))
    except TimingError as error:
        print(f"phases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
