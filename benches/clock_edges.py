"""Edge times of clkgen_phases, from the waveforms its deck writes: python3 -m benches.clock_edges [FILE].

Each edge is timed against the CLK edge that launches it, at 10 % and 90 % of its high level:
AVDD, or the gate rail for PH1E, CA and CB. Whether a switch counts as on or off follows
the deck's non-overlap measures: an nMOS gate is off below 10 %, a pMOS gate above 90 %.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from model.measure import MeasureError, crossings, print_figures, read_wrdata

# CLK rises at these cycles' starts; the divider has settled by cycle 2
RISES = (3, 4, 5)
FALLS = (2, 3, 4)

# launching CLK edge of each net's rise and fall
LAUNCH = {
    "ph1": ("rise", "fall"), "ph1e": ("rise", "fall"),
    "ph1b": ("fall", "rise"), "ph1eb": ("fall", "rise"),
    "ph2": ("fall", "rise"), "ph2e": ("fall", "rise"), "dacp": ("fall", "rise"), "dacn": ("fall", "rise"),
    "ph2b": ("rise", "fall"), "ph2eb": ("rise", "fall"), "dacpb": ("rise", "fall"), "dacnb": ("rise", "fall"),
}
CHOPPER = ("ca", "cab", "cb", "cbb", "cao", "caob", "cbo", "cbob")
NETS = tuple(LAUNCH) + CHOPPER
VECTORS = ["clk", "vgate", "vchop"] + list(NETS)

# nets whose drivers run from a gate rail, and the rail
RAILS = {"ph1e": "vgate", "ca": "vchop", "cb": "vchop"}


def edge_name(net, rising, percent):
    return f"edge_{net}_{'rise' if rising else 'fall'}_{percent}_ns"


class Edges:
    """Crossings of the saved nets and the CLK edges that launch them."""

    def __init__(self, waves, avdd):
        self.waves = waves
        self.avdd = avdd
        rises = crossings(waves["time"], waves["clk"], avdd / 2, rising=True)
        falls = crossings(waves["time"], waves["clk"], avdd / 2, rising=False)
        if rises.size <= max(RISES) or falls.size <= max(FALLS):
            raise MeasureError(f"only {rises.size} CLK rises and {falls.size} falls")
        self.period = float(np.median(np.diff(rises)))
        self.rises = rises[list(RISES)]
        self.falls = falls[list(FALLS)]

    def high(self, net):
        """A net's high level: AVDD, or the mean of its rail over the measured cycles."""
        if net not in RAILS:
            return self.avdd
        time = self.waves["time"]
        inside = (time >= self.falls[0]) & (time <= self.rises[-1])
        return float(np.mean(self.waves[RAILS[net]][inside]))

    def times(self, net, rising, percent):
        return crossings(self.waves["time"], self.waves[net], self.high(net) * percent / 100, rising=rising)

    def after(self, launches, net, rising, percent):
        """Each launch paired with the net's first crossing in the half period after it, where there is one."""
        times = self.times(net, rising, percent)
        pairs = []
        for launch in launches:
            inside = times[(times >= launch - 0.5e-9) & (times < launch + self.period / 2 - 1e-9)]
            if inside.size > 1:
                raise MeasureError(f"{net} crosses {percent} % {inside.size} times in one half period")
            if inside.size:
                pairs.append((launch, float(inside[0])))
        return pairs

    def launches(self, kind):
        return self.rises if kind == "rise" else self.falls

    def relative(self, net, rising, percent):
        """Mean time of an edge after its CLK edge, over the measured cycles."""
        if net in CHOPPER:
            kind = "fall"
        else:
            kind = LAUNCH[net][0 if rising else 1]
        pairs = self.after(self.launches(kind), net, rising, percent)
        if not pairs:
            raise MeasureError(f"{net} has no {'rising' if rising else 'falling'} edge in the measured cycles")
        return float(np.mean([edge - launch for launch, edge in pairs]))


def _crossing(edges, launch, net, rising, percent):
    found = edges.after([launch], net, rising, percent)
    return found[0][1] if found else None


def dac_figures(edges):
    """The DAC select against PH2E at the start of ph2, against PH2 at its end, and against PH1."""
    lags, ends, gaps, gaps_b = [], [], [], []
    for launch in edges.falls:
        start = _crossing(edges, launch, "ph2e", True, 50)
        for net, rising in (("dacp", True), ("dacn", True), ("dacpb", False), ("dacnb", False)):
            edge = _crossing(edges, launch, net, rising, 50)
            if edge is not None:
                lags.append(edge - start)
    for launch in edges.rises:
        stop = _crossing(edges, launch, "ph2", False, 50)
        ph1_on = _crossing(edges, launch, "ph1", True, 10)
        ph1b_on = _crossing(edges, launch, "ph1b", False, 90)
        for net, rising in (("dacp", False), ("dacn", False), ("dacpb", True), ("dacnb", True)):
            edge = _crossing(edges, launch, net, rising, 50)
            if edge is not None:
                ends.append(edge - stop)
        for net in ("dacp", "dacn"):
            off = _crossing(edges, launch, net, False, 10)
            if off is not None:
                gaps.append(ph1_on - off)
        for net in ("dacpb", "dacnb"):
            off = _crossing(edges, launch, net, True, 90)
            if off is not None:
                gaps_b.append(ph1b_on - off)
    if not (lags and ends and gaps and gaps_b):
        raise MeasureError("the DAC select did not switch in the measured cycles")
    return {
        "dac_lag_ph2e_min_ns": min(lags), "dac_lag_ph2e_max_ns": max(lags),
        "dac_end_after_ph2_min_ns": min(ends), "dac_end_after_ph2_max_ns": max(ends),
        "nonoverlap_dac_ph1_ns": min(gaps), "nonoverlap_dacb_ph1b_ns": min(gaps_b),
    }


def output_chopper_figures(edges):
    """Break-before-make of the output chopper in each reversal, by direction.

    The leaving nMOS gate falls through 10 % before the entering one rises through it, and the
    leaving pMOS gate rises through 90 % before the entering one falls through it.
    """
    gaps = {"cao_cbo": [], "cbo_cao": [], "caob_cbob": [], "cbob_caob": []}
    cross = []
    for launch in edges.falls:
        a_off = _crossing(edges, launch, "cao", False, 10)
        b_off = _crossing(edges, launch, "cbo", False, 10)
        if (a_off is None) == (b_off is None):
            raise MeasureError("the output chopper did not reverse once after a CLK fall")
        leave, enter = ("cao", "cbo") if a_off is not None else ("cbo", "cao")
        n_off = _crossing(edges, launch, leave, False, 10)
        n_on = _crossing(edges, launch, enter, True, 10)
        p_off = _crossing(edges, launch, leave + "b", True, 90)
        p_on = _crossing(edges, launch, enter + "b", False, 90)
        if None in (n_on, p_off, p_on):
            raise MeasureError(f"the output chopper's reversal from {leave} to {enter} is incomplete")
        gaps[f"{leave}_{enter}"].append(n_on - n_off)
        gaps[f"{leave}b_{enter}b"].append(p_on - p_off)
        cross += [p_on - n_off, n_on - p_off]
    if any(not values for values in gaps.values()):
        raise MeasureError("the output chopper did not reverse both ways in the measured cycles")
    figures = {f"nonoverlap_{pair}_ns": min(values) for pair, values in gaps.items()}
    figures["output_chop_nonoverlap_ns"] = min(figures.values())
    figures["output_chop_cross_nonoverlap_ns"] = min(cross)
    return figures


def window_figures(edges, table):
    """Charge transfer in ph2: from the DAC select's 50 % rise to PH2E's 50 % fall, in the table's terms."""
    half = edges.period / 2 * 1e9
    windows = [half + table[edge_name("ph2e", False, 50)] - table[edge_name(net, True, 50)] for net in ("dacp", "dacn")]
    return {"ph2_window_ns": min(windows)}


def figures(waves, avdd):
    edges = Edges(waves, avdd)
    found = {}
    for net in NETS:
        for rising in (True, False):
            for percent in (10, 50, 90):
                found[edge_name(net, rising, percent)] = edges.relative(net, rising, percent) * 1e9
    found["clk_period_ns"] = edges.period * 1e9
    found |= {f"level_{net}_v": edges.high(net) for net in RAILS}
    found |= {name: value * 1e9 for name, value in dac_figures(edges).items()}
    found |= {name: value * 1e9 for name, value in output_chopper_figures(edges).items()}
    found |= window_figures(edges, found)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.clock_edges")
    parser.add_argument("file", nargs="?", default=None, help="default: clkgen_phases.dat in $SIGNOFF_DIR")
    parser.add_argument("--avdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        avdd = args.avdd if args.avdd is not None else float(os.environ["SIGNOFF_VDD"])
        path = Path(args.file) if args.file else Path(os.environ["SIGNOFF_DIR"]) / "clkgen_phases.dat"
    except (KeyError, ValueError) as error:
        print(f"clock_edges: no supply or file given ({error})", file=sys.stderr)
        return 2
    try:
        columns = read_wrdata(path, [f"v({name})" for name in VECTORS])
        waves = {"time": columns["time"]} | {name: columns[f"v({name})"] for name in VECTORS}
        found = figures(waves, avdd)
    except MeasureError as error:
        print(f"clock_edges: {error}", file=sys.stderr)
        return 1
    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
