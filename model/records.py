"""Longer records of the model at every corner, written to records.md with their curves.

    python3 -m model.records build/records doc
"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

from . import bench, loop, modulator, sinc3, spectrum

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gulchop.limits.toml"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
NOISE_RUN = "temp_105"
NOISE_FIGURES = ("model_ktc_uv", "model_ota1_uv", "model_integ2_uv", "noise_uvrms")
WORKERS = 4
SEED = bench.SEED
PHASES = (0.0, np.pi / 3)

# SNDR against level
LEVELS_DBFS = tuple(range(-100, -10, 5)) + tuple(range(-10, -3)) + tuple(np.arange(-3, 0.1, 0.5))
SWEEP_SAMPLES = bench.SWEEP_SAMPLES
CHECKED_FROM_DBFS = -60
RANGE_FIT_DBFS = (-80, -20)
OVERLOAD_DROP_DB = 6.0
PEAK_PHASES = 8

# DC transfer
DC_STEP = 0.025
DC_LEVELS = tuple(np.round(np.arange(-0.95, 0.951, DC_STEP), 3))
DC_HELD = 0.8
DC_WIDE = 0.9
DC_SAMPLES = 2 ** 17
SETTLE_WORDS = 32
RESOLUTION_BLOCKS = 8

# long spectrum
LONG_SAMPLES = 2 ** 19
LONG_LEVEL_DBFS = -4.0
LONG_BIN = spectrum.coherent_bin(loop.SIGNAL_BIN * spectrum.FS / loop.SAMPLES, LONG_SAMPLES)
HARMONICS = (2, 3, 4, 5)

# reference source: stiff, the port table's limit, and the plan's first figure
REFERENCE_OHMS = (0.0, 10.0, 50.0)

# design review of the architecture, finding 9 (ideal loop)
REVIEW_GAIN_ERROR = -4.9e-4
REVIEW_INL = 3.6e-4
REVIEW_FLAT = 4e-5


class RecordError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    parameters: modulator.Parameters
    temperature: float
    noise_temperature: float
    bench_figures: dict = field(default_factory=dict)
    noise_bench_figures: dict = field(default_factory=dict)
    commit: str = None
    status: str = None
    log: Path = None


# run folders

def _temperature(folder):
    header = folder / "header.spice"
    if not header.exists():
        raise RecordError(f"{header} is missing, so the run's temperature is unknown")
    found = re.search(r"(?im)^\.temp\s+(\S+)", header.read_text())
    if not found:
        raise RecordError(f"{header} holds no .temp line")
    return float(found[1])


def _bench_figures(folder):
    log = folder / "command.log"
    if not log.exists():
        return {}
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text())}


def _stamp(path):
    return path.read_text().strip() if path.exists() else None


def _run_folder(build, name, folder):
    path = folder / "parameters.json"
    if not path.exists():
        raise RecordError(f"{path} is missing: the model bench at {name} did not run or failed "
                          f"(see {Path(build) / name}.log)")
    try:
        parameters = modulator.load(path)
    except (ValueError, TypeError, KeyError) as error:
        raise RecordError(f"{path} does not hold the model's parameters ({_message(error)})") from None
    return parameters, _temperature(folder), _bench_figures(folder)


def load_corner(build, name):
    model = Path(build) / name / "spec" / "model"
    parameters, temperature, figures = _run_folder(build, name, model / name)
    noise_folder = Path(build) / name / "spec" / "model_noise" / f"{name}_{NOISE_RUN}"
    noise_figures = _bench_figures(noise_folder)
    missing = [key for key in NOISE_FIGURES if key not in noise_figures]
    if missing:
        raise RecordError(f"{noise_folder}/command.log gives no {', '.join(missing)}: the model_noise bench at {name} "
                          f"did not run or failed (see {Path(build) / name}.log)")
    return Corner(name, parameters, temperature, _temperature(noise_folder), figures, noise_figures,
                  _stamp(Path(build) / f"{name}.commit"), _stamp(Path(build) / f"{name}.status"),
                  Path(build) / f"{name}.log")


def git_run():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        dirty = bool(git("status", "--porcelain"))
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git could not name the commit: {error}") from None
    return commit + (" with uncommitted changes" if dirty else ", clean tree")


def limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    try:
        return rows["sndr_peak"]["min"], rows["noise"]["max"]
    except KeyError as missing:
        raise RecordError(f"{LIMITS} has no {missing} entry for the SNDR or noise row") from None


# jobs, one a worker process

def sndr_sweep(p):
    started = time.process_time()
    cases = [(level, phase) for level in LEVELS_DBFS for phase in PHASES]
    inputs = np.array([loop.sine(level, samples=SWEEP_SAMPLES, phase=phase) for level, phase in cases])
    bits = modulator.run(p, inputs, seed=SEED)

    # Below CHECKED_FROM_DBFS the noise in the signal bins is a sizeable part of the 10 % tolerance,
    # so the fundamental is checked only from there up.
    figures = np.full(len(cases), np.nan)
    errors = {}
    for index, (row, (level, phase)) in enumerate(zip(bits, cases)):
        expected = 10 ** (level / 20) if level >= CHECKED_FROM_DBFS else None
        try:
            figures[index] = spectrum.sndr_db(row, loop.SIGNAL_BIN, expected=expected, phase=phase)
        except spectrum.BitstreamError as error:
            errors.setdefault(level, f"{type(error).__name__}: {error}")
    figures = figures.reshape(len(LEVELS_DBFS), len(PHASES))
    return {"figures": figures, "errors": errors, "cpu": time.process_time() - started}


def peak_sweep(p):
    """The bench's levels near the peak at eight starting phases, to show how far a two-phase mean scatters."""
    started = time.process_time()
    phases = 2 * np.pi * np.arange(PEAK_PHASES) / PEAK_PHASES
    cases = [(level, phase) for level in bench.SWEEP_DBFS for phase in phases]
    inputs = np.array([loop.sine(level, samples=SWEEP_SAMPLES, phase=phase) for level, phase in cases])
    bits = modulator.run(p, inputs, seed=SEED)
    figures = [spectrum.sndr_db(row, loop.SIGNAL_BIN, expected=10 ** (level / 20), phase=phase)
               for row, (level, phase) in zip(bits, cases)]
    return {"figures": np.array(figures).reshape(len(bench.SWEEP_DBFS), PEAK_PHASES),
            "cpu": time.process_time() - started}


def dc_values(bits):
    """Input read from the sinc3 words after settling, and its resolution from the scatter of block means."""
    values, resolutions = [], []
    for row in bits:
        words = sinc3.words((row > 0).astype(np.int64))[SETTLE_WORDS:]
        read = 2 * words / sinc3.FULL_SCALE - 1
        means = np.array([block.mean() for block in np.array_split(read, RESOLUTION_BLOCKS)])
        values.append(read.mean())
        resolutions.append(means.std(ddof=1) / math.sqrt(RESOLUTION_BLOCKS))
    return np.array(values), np.array(resolutions)


def dc_sweep(p, resonator):
    started = time.process_time()
    if not resonator:
        p = replace(p, g=0.0)
    inputs = np.repeat(np.array(DC_LEVELS)[:, None], DC_SAMPLES, axis=1)
    values, resolutions = dc_values(modulator.run(p, inputs, seed=SEED))
    return {"values": values, "resolutions": resolutions, "cpu": time.process_time() - started}


def ideal_dc_sweep(resonator):
    started = time.process_time()
    inputs = np.repeat(np.array(DC_LEVELS)[:, None], DC_SAMPLES, axis=1)
    values, resolutions = dc_values(loop.run(inputs, g=loop.G if resonator else 0.0))
    return {"values": values, "resolutions": resolutions, "cpu": time.process_time() - started}


def distortion(bits, signal_bin, osr=spectrum.OSR):
    """SNDR, SNR, THD and each harmonic (dB) of a record, with the window and bins of spectrum.sndr_db."""
    record = spectrum.as_record(bits, osr)
    window = blackmanharris(len(record), sym=False)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    band = len(record) // (2 * osr)
    half = spectrum.SIGNAL_HALF_WIDTH

    def around(centre):
        return power[centre - half:centre + half + 1].sum()

    signal = around(signal_bin)
    total = power[spectrum.DC_BINS:band + 1].sum() - signal
    harmonics = {order: around(order * signal_bin) for order in HARMONICS if order * signal_bin + half <= band}
    distorted = sum(harmonics.values())
    return {
        "sndr": 10 * math.log10(signal / total),
        "snr": 10 * math.log10(signal / (total - distorted)),
        "thd": 10 * math.log10(distorted / signal),
        "harmonics": {order: 10 * math.log10(value / signal) for order, value in harmonics.items()},
    }


def dbfs_spectrum(bits):
    record = spectrum.as_record(bits, spectrum.OSR)
    window = blackmanharris(len(record), sym=False)
    line = np.abs(np.fft.rfft(record * window)) / (window.sum() / 2)
    return np.arange(line.size) * spectrum.FS / len(record), 20 * np.log10(np.maximum(line, 1e-12))


def long_spectrum(p):
    started = time.process_time()
    amplitude = 10 ** (LONG_LEVEL_DBFS / 20)
    inputs = np.array([spectrum.coherent_sine(amplitude, LONG_SAMPLES, LONG_BIN, phase) for phase in PHASES])
    bits = modulator.run(p, inputs, seed=SEED)
    rows = []
    for row, phase in zip(bits, PHASES):
        checked = spectrum.sndr_db(row, LONG_BIN, expected=amplitude, phase=phase)
        figures = distortion(row, LONG_BIN)
        if abs(figures["sndr"] - checked) > 1e-6:
            raise RecordError(f"SNDR {figures['sndr']:.3f} dB against {checked:.3f} dB from spectrum.sndr_db")
        rows.append((phase, figures))
    frequency, level = dbfs_spectrum(bits[0])
    return {"rows": rows, "frequency": frequency, "dbfs": level, "cpu": time.process_time() - started}


def reference_sweep(p):
    """SNDR near -4 dBFS at eight phases for each reference source resistance, at the worst corner."""
    started = time.process_time()
    phases = 2 * np.pi * np.arange(PEAK_PHASES) / PEAK_PHASES
    amplitude = 10 ** (LONG_LEVEL_DBFS / 20)
    inputs = np.array([loop.sine(LONG_LEVEL_DBFS, samples=SWEEP_SAMPLES, phase=phase) for phase in phases])
    rows = []
    for ohms in REFERENCE_OHMS:
        bits = modulator.run(p, inputs, seed=SEED, reference_resistance=ohms)
        figures = [spectrum.sndr_db(row, loop.SIGNAL_BIN, expected=amplitude, phase=phase)
                   for row, phase in zip(bits, phases)]
        third = [distortion(row, loop.SIGNAL_BIN)["harmonics"].get(3, math.nan) for row in bits]
        rows.append((ohms, float(np.mean(figures)), float(np.std(figures)), float(np.mean(third))))
    return {"rows": rows, "cpu": time.process_time() - started}


# figures of the sweeps

def sndr_summary(levels, figures):
    """Peak, its level, the dynamic range and the overload level of a two-phase SNDR sweep."""
    levels = np.asarray(levels, dtype=float)
    mean = figures.mean(axis=1)
    valid = np.isfinite(mean)
    if not valid.any():
        raise RecordError("no level gave an SNDR")
    peak = int(np.nanargmax(mean))

    # dynamic range: a 1 dB/dB line through the low levels, extrapolated to 0 dB
    fitted = (levels >= RANGE_FIT_DBFS[0]) & (levels <= RANGE_FIT_DBFS[1]) & valid
    if fitted.sum() < 3:
        raise RecordError(f"fewer than 3 levels from {RANGE_FIT_DBFS[0]} to {RANGE_FIT_DBFS[1]} dBFS gave an SNDR")
    offsets = mean[fitted] - levels[fitted]

    overload = None
    for index in range(peak + 1, len(levels)):
        if not valid[index] or mean[index] < mean[peak] - OVERLOAD_DROP_DB:
            overload = float(levels[index])
            break
    return {
        "mean": mean, "peak": float(mean[peak]), "peak_level": float(levels[peak]),
        "range": float(offsets.mean()), "range_spread": float(offsets.max() - offsets.min()),
        "overload": overload,
    }


def peak_summary(figures):
    """Best level of the eight-phase means, and the scatter of one row and of a two-phase mean."""
    mean = figures.mean(axis=1)
    best = int(np.argmax(mean))
    row = float(figures.std(axis=1, ddof=1).mean())
    return {"peak": float(mean[best]), "level": float(bench.SWEEP_DBFS[best]), "row": row,
            "two_phase": row / math.sqrt(2), "error": row / math.sqrt(PEAK_PHASES)}


def dc_summary(values, resolutions, span=DC_HELD):
    """Gain error, offset and INL of the best-fit line over +/-span, in units of the reference."""
    levels = np.array(DC_LEVELS)
    held = np.abs(levels) <= span + 1e-9
    slope, offset = np.polyfit(levels[held], values[held], 1)
    residual = values - (slope * levels + offset)
    return {
        "gain_error": slope - 1, "offset": offset, "inl": float(np.abs(residual[held]).max()),
        "residual": residual, "error": values - levels, "held": held,
        "resolution": float(resolutions[held].max()),
    }


# records.md

class Document:
    def __init__(self, folder, run):
        self.folder = folder
        self.run = run
        self.lines = []
        self.failures = []

    def add(self, *lines):
        self.lines.extend(lines)

    def fail(self, record, message):
        self.failures.append((record, message))
        self.add(f"**{record} failed:** {message}", "")

    def source(self, what="the model with the parameters of each corner's block simulations (extracted integ1)"):
        self.add(f"Source: {what}, records run of commit {self.run}.", "")

    def png(self, name):
        path = self.folder / name
        path.unlink(missing_ok=True)
        return path

    def plot(self, name, caption, draw, *arguments):
        try:
            draw(self.png(name), *arguments)
            self.add(f"![{caption}]({name})", "")
        except Exception as error:
            traceback.print_exc()
            self.fail(f"Plot {name}", _message(error))

    def text(self):
        return "\n".join(self.lines).rstrip() + "\n"


def _message(error):
    return f"{type(error).__name__}: {error}".replace("\n", " ")


def _level(value):
    return f"{value:g}"


def write_corners(doc, corners, load_errors):
    doc.add("## Corners", "",
            "Each corner's parameters come from the model bench (`python3 -m model.bench model`), run by `signoff sim` "
            "into build/records/CORNER. The bench simulates the blocks at the corner and saves the parameters that "
            "the sweeps below load. The SNDR and DC records use the run at the corner's own temperature. The "
            "specification takes the noise row at 105 C, so the noise terms come from the model_noise bench, which "
            "`signoff sim` runs at 105 C in the same call. The last two columns are the benches' own figures.", "",
            "| Corner | Temperature | Noise run | Parameters made at | signoff sim | Bench peak SNDR | Bench noise |",
            "|---|---|---|---|---|---|---|")
    for name in CORNERS:
        if name in load_errors:
            doc.add(f"| {name} | | | | | failed | failed |")
            continue
        corner = corners[name]
        peak = corner.bench_figures.get("sndr_peak_db")
        noise = corner.noise_bench_figures.get("noise_uvrms")
        doc.add(f"| {name} | {corner.temperature:g} C | {corner.noise_temperature:g} C "
                f"| {corner.commit or 'not recorded'} | {corner.status or 'not recorded'} "
                f"| {'not printed' if peak is None else f'{peak:.2f} dB'} "
                f"| {'not printed' if noise is None else f'{noise:.2f} uVrms'} |")
    doc.add("")
    for name, error in load_errors.items():
        doc.fail(f"Parameters at {name}", error)
    for name, corner in corners.items():
        if corner.status and not corner.status.startswith("exit 0 "):
            doc.fail(f"Model bench at {name}", f"signoff sim ended with {corner.status}, see {corner.log}")


def write_sndr(doc, results, peaks, curves, sndr_limit):
    first, last = bench.SWEEP_DBFS[0], bench.SWEEP_DBFS[-1]
    doc.add("## SNDR against input level", "",
            f"The input is the model bench's sine, bin {loop.SIGNAL_BIN} of {SWEEP_SAMPLES} samples "
            f"({loop.SIGNAL_BIN * spectrum.FS / loop.SAMPLES:.0f} Hz), at phases 0 and pi/3. Every SNDR of the sweep is "
            f"the mean of the two phases, measured by spectrum.sndr_db in the 20 kHz band. All levels of a corner run "
            f"in one call of the model with seed {SEED}. The fundamental is checked against the input from "
            f"{CHECKED_FROM_DBFS} dBFS up, since below that the noise in the signal bins is a sizeable part of the "
            f"check's 10 % tolerance.", "",
            f"We take the dynamic range as the distance from full scale to the level where the SNDR reaches 0 dB, "
            f"extrapolated along a 1 dB/dB line fitted from {RANGE_FIT_DBFS[0]} to {RANGE_FIT_DBFS[1]} dBFS. The loop "
            f"counts as overloaded at the first level above the peak whose SNDR lies more than {OVERLOAD_DROP_DB:g} dB "
            f"below the peak, or which cannot be measured.", "",
            f"The SNDR of one row moves with its noise draw, and the draw changes with the number of rows in a "
            f"call, so the bench's levels ({first:g} to {last:g} dBFS) are run once more at {PEAK_PHASES} starting "
            f"phases, as the model bench does. Their mean gives the peak near -4 dBFS with a small error, and their "
            f"spread gives the scatter of a two-phase mean such as those of the sweep.", "")

    summaries = {}
    for name in CORNERS:
        result = results.get(name)
        if result is None:
            continue
        if "failure" in result:
            doc.fail(f"SNDR sweep at {name}", result["failure"])
            continue
        for level, message in result["errors"].items():
            doc.fail(f"SNDR at {_level(level)} dBFS, {name}", message)
        try:
            summaries[name] = sndr_summary(LEVELS_DBFS, result["figures"])
        except RecordError as error:
            doc.fail(f"SNDR summary at {name}", str(error))
    near = {}
    for name, result in peaks.items():
        if "failure" in result:
            doc.fail(f"SNDR at {PEAK_PHASES} phases, {name}", result["failure"])
        else:
            near[name] = peak_summary(result["figures"])
    if not summaries and not near:
        return

    doc.add(f"| Corner | Peak of the sweep | At | Peak near -4 dBFS, {PEAK_PHASES} phases | Two-phase scatter (1 sigma) "
            f"| Bench figure | Dynamic range | Overload |", "|---|---|---|---|---|---|---|---|")
    for name in CORNERS:
        if name not in summaries and name not in near:
            continue
        summary, best = summaries.get(name), near.get(name)
        bench_peak = results.get(name, {}).get("bench_peak")
        cells = ["", ""] if summary is None else [f"{summary['peak']:.2f} dB", f"{summary['peak_level']:g} dBFS"]
        cells += ["", ""] if best is None else [f"{best['peak']:.2f} +/- {best['error']:.2f} dB at {best['level']:g} dBFS",
                                                f"{best['two_phase']:.2f} dB"]
        cells.append("not printed" if bench_peak is None else f"{bench_peak:.2f} dB")
        if summary is None:
            cells += ["", ""]
        else:
            cells += [f"{summary['range']:.1f} dB",
                      "none up to 0 dBFS" if summary["overload"] is None else f"{summary['overload']:g} dBFS"]
        doc.add(f"| {name} | " + " | ".join(cells) + " |")
    doc.add("")

    sentences = []
    if near:
        worst = min(near, key=lambda name: near[name]["peak"])
        sentences.append(f"The lowest peak near -4 dBFS is {near[worst]['peak']:.2f} dB at {worst}, against the "
                         f"specification's {sndr_limit:g} dB.")
    compared = [name for name in near if name in summaries and results[name].get("bench_peak") is not None]
    if compared:
        apart = max(abs(results[name]["bench_peak"] - near[name]["peak"]) for name in compared)
        sentences.append(f"The bench figure (the model bench's own two-phase peak over {first:g} to {last:g} dBFS "
                         f"from the same parameters) lies within {apart:.2f} dB of the {PEAK_PHASES}-phase peak, "
                         f"where a two-phase mean scatters by "
                         f"{min(near[name]['two_phase'] for name in compared):.2f} to "
                         f"{max(near[name]['two_phase'] for name in compared):.2f} dB.")
    if near:
        sentences.append(f"One row scatters by {min(s['row'] for s in near.values()):.2f} to "
                         f"{max(s['row'] for s in near.values()):.2f} dB (1 sigma).")
    if summaries:
        sentences.append(f"Over the levels of the range fit, the SNDR less the level spreads by at most "
                         f"{max(s['range_spread'] for s in summaries.values()):.1f} dB.")
    doc.add(" ".join(sentences), "")
    doc.source()
    if not summaries:
        return

    doc.add("| Level (dBFS) | " + " | ".join(summaries) + " |", "|---" * (len(summaries) + 1) + "|")
    for index, level in enumerate(LEVELS_DBFS):
        cells = [f"{summaries[name]['mean'][index]:.2f}" if np.isfinite(summaries[name]["mean"][index]) else "failed"
                 for name in summaries]
        doc.add(f"| {_level(level)} | " + " | ".join(cells) + " |")
    doc.add("")
    doc.plot("sndr_level.png", "SNDR against level", curves.sndr_level, LEVELS_DBFS, summaries, sndr_limit)


def write_dc(doc, results, curves):
    doc.add("## DC transfer", "",
            f"Each corner runs {len(DC_LEVELS)} DC inputs from {DC_LEVELS[0]:g} to {DC_LEVELS[-1]:+g} V in steps of "
            f"{DC_STEP:g} V, once with the resonator (the corner's g) and once with g = 0. Each input runs "
            f"{DC_SAMPLES} samples with the model's thermal noise (seed {SEED}). We read the input as the mean of "
            f"the sinc3 words after the first {SETTLE_WORDS}, as 2 word / 2^21 - 1. The resolution of a reading is "
            f"the scatter of the means of {RESOLUTION_BLOCKS} blocks of those words over sqrt({RESOLUTION_BLOCKS}), "
            f"and the table gives the largest over the fitted inputs.", "",
            f"The gain error, the offset and the INL come from the best-fit line over +/-{DC_HELD:g} V. That is "
            f"the largest input the specification asks the loop to take without overload (-0.8 V at typical). INL "
            f"is the largest distance from the line, in ppm of the 1 V full-scale amplitude as in the design review "
            f"of the architecture, so 1 ppm is 1 uV (against the 2 V span the ppm figures halve). Note that the "
            f"model keeps each OTA's gain at the end of its table beyond +/-0.5 V of output, so it cannot show an "
            f"integrator that clips, and the inputs beyond +/-{DC_HELD:g} V are shown for the shape only. The ideal "
            f"loop of model/loop.py (no noise, no finite gain, g = {loop.G:g}) is run the same way for comparison.", "")

    summaries = {}
    for (name, resonator), result in results.items():
        if "failure" in result:
            doc.fail(f"DC sweep at {name}, {'g' if resonator else 'g = 0'}", result["failure"])
            continue
        summaries[(name, resonator)] = dc_summary(result["values"], result["resolutions"])
        summaries[(name, resonator)]["wide"] = dc_summary(result["values"], result["resolutions"], DC_WIDE)
    if not summaries:
        return summaries

    doc.add(f"| Loop | Resonator | Gain error (ppm) | Offset (uV) | INL (ppm of FS = uV) | Resolution (uV) "
            f"| Gain error over +/-{DC_WIDE:g} V (ppm) | INL over +/-{DC_WIDE:g} V (ppm) |",
            "|---|---|---|---|---|---|---|---|")
    for (name, resonator), summary in summaries.items():
        wide = summary["wide"]
        doc.add(f"| {name} | {'g' if resonator else 'g = 0'} | {summary['gain_error'] * 1e6:+.0f} "
                f"| {summary['offset'] * 1e6:+.1f} | {summary['inl'] * 1e6:.1f} | {summary['resolution'] * 1e6:.2f} "
                f"| {wide['gain_error'] * 1e6:+.0f} | {wide['inl'] * 1e6:.0f} |")
    doc.add("")
    doc.source("the model with the parameters of each corner's block simulations (extracted integ1), and the ideal loop")
    doc.add(dc_comparison(summaries), "")
    doc.plot("dc_transfer.png", "DC transfer", curves.dc_transfer, DC_LEVELS, summaries, DC_HELD)
    return summaries


def _span(summaries, key):
    values = [s[key] * 1e6 for s in summaries]
    return min(values), max(values)


def dc_comparison(summaries):
    corners_g = [s for (name, resonator), s in summaries.items() if resonator and name != "ideal"]
    corners_flat = [s for (name, resonator), s in summaries.items() if not resonator and name != "ideal"]
    ideal = summaries.get(("ideal", True))
    sentences = [f"The design review of the architecture (finding 9) gives a gain error of {REVIEW_GAIN_ERROR * 1e6:+.0f} ppm "
                 f"and an INL of {REVIEW_INL * 1e6:.0f} ppm for the ideal loop with g, and {REVIEW_FLAT * 1e6:.0f} ppm "
                 f"for g = 0, without stating the range of its sweep."]
    if ideal:
        sentences.append(f"The ideal loop here reads {ideal['gain_error'] * 1e6:+.0f} ppm and {ideal['inl'] * 1e6:.0f} ppm "
                         f"over +/-{DC_HELD:g} V, and {ideal['wide']['gain_error'] * 1e6:+.0f} ppm and "
                         f"{ideal['wide']['inl'] * 1e6:.0f} ppm over +/-{DC_WIDE:g} V, so the review's figures match "
                         f"the wider range best.")
    if corners_g:
        gain, inl = _span(corners_g, "gain_error"), _span(corners_g, "inl")
        sentences.append(f"With the resonator the corners read {gain[0]:+.0f} to {gain[1]:+.0f} ppm of gain error and "
                         f"{inl[0]:.0f} to {inl[1]:.0f} ppm of INL over +/-{DC_HELD:g} V.")
    if corners_flat:
        gain, inl = _span(corners_flat, "gain_error"), _span(corners_flat, "inl")
        sentences.append(f"With g = 0 they read {gain[0]:+.0f} to {gain[1]:+.0f} ppm and {inl[0]:.0f} to {inl[1]:.0f} ppm "
                         f"where the ideal loop is flat. The model adds finite OTA gain, the reference's droop, the "
                         f"chopper error and slewing to the ideal loop, and these sweeps do not separate them.")
    return " ".join(sentences)


def _worst_corner_failed(doc, record, result, worst):
    if result is None:
        doc.fail(record, "no corner gave a peak SNDR to pick the worst by")
        return True
    if "failure" in result:
        doc.fail(f"{record} at {worst}", result["failure"])
        return True
    return False


def write_long(doc, result, worst, curves):
    orders = [f"H{order}" for order in HARMONICS]
    doc.add("## Long spectrum", "",
            f"The worst corner by peak SNDR ({worst or 'unknown'}) runs {LONG_SAMPLES} samples at {LONG_LEVEL_DBFS:g} dBFS "
            f"in bin {LONG_BIN} ({LONG_BIN * spectrum.FS / LONG_SAMPLES:.1f} Hz), at phases 0 and pi/3 with seed {SEED}. "
            f"The window and the bins are those of spectrum.sndr_db (Blackman-Harris, 7 bins for the signal, the "
            f"first 4 left out), and its SNDR is checked against spectrum.sndr_db. THD sums the harmonics "
            f"{orders[0]} to {orders[-1]}, 7 bins each, and SNR leaves them out of the noise.", "")
    if _worst_corner_failed(doc, "Long spectrum", result, worst):
        return
    doc.add("| Phase | SNDR (dB) | SNR (dB) | THD (dBc) | " + " | ".join(f"{order} (dBc)" for order in orders) + " |",
            "|---" * (4 + len(orders)) + "|")
    for phase, figures in result["rows"]:
        harmonics = " | ".join(f"{figures['harmonics'][order]:.1f}" if order in figures["harmonics"] else "above band"
                               for order in HARMONICS)
        doc.add(f"| {'0' if phase == 0 else 'pi/3'} | {figures['sndr']:.2f} | {figures['snr']:.2f} "
                f"| {figures['thd']:.1f} | {harmonics} |")
    doc.add("")
    phase, figures = result["rows"][0]
    if figures["harmonics"]:
        order = max(figures["harmonics"], key=figures["harmonics"].get)
        doc.add(f"At phase 0 the largest harmonic is H{order} at {figures['harmonics'][order]:.1f} dBc, and the "
                f"harmonics together take {figures['snr'] - figures['sndr']:.2f} dB off the SNR.", "")
    doc.source(f"the model with the parameters of the block simulations at {worst} (extracted integ1)")
    doc.plot("spectrum_worst.png", "Output spectrum at the worst corner", curves.output_spectrum,
             result["frequency"], result["dbfs"], f"{worst}, {LONG_LEVEL_DBFS:g} dBFS, {LONG_SAMPLES} samples, phase 0")


def write_reference(doc, result, worst):
    doc.add("## Reference source", "",
            "Cs1 takes the input in ph1 and the reference in ph2, so each reference pin gives Cs1 (1 - u y) / 2 of "
            "charge a cycle, which depends on the signal. Through the source resistance that charge droops the "
            "reference and puts a third harmonic on the output. The port table allows at most 10 ohm a pin with "
            "100 nF of decoupling. The worst corner runs at the bench's sine and "
            f"{LONG_LEVEL_DBFS:g} dBFS, {PEAK_PHASES} starting phases and seed {SEED}, with the source resistance "
            "of each pin set to each value below and nothing else changed.", "")
    if _worst_corner_failed(doc, "Reference source", result, worst):
        return
    doc.add("| Source resistance a pin | SNDR (dB), mean of 8 phases | Scatter (1 sigma) | H3 (dBc) |",
            "|---|---|---|---|")
    for ohms, mean, sigma, third in result["rows"]:
        label = "0 (stiff)" if ohms == 0 else f"{ohms:g} ohm"
        doc.add(f"| {label} | {mean:.2f} | {sigma:.2f} | {third:.1f} |")
    doc.add("")
    doc.source(f"the model with the parameters of the block simulations at {worst} (extracted integ1)")


def write_noise(doc, corners, noise_limit, curves):
    doc.add("## Noise estimate", "",
            "The input-referred noise from 10 Hz to 20 kHz is the root sum square of three terms that the model_noise "
            "bench computes from the block simulations (doc/noise_estimate.md): ph1 kT/C of Cs1, the ph2 .noise across "
            "Cs1 of OTA1 and the switches with the chopper's 1/f part moved to fs/2, and integ2's share through the "
            f"first integrator. The specification's limit of {noise_limit:g} uVrms holds at 105 C. The rows at a "
            "corner's own temperature come from the model bench and are given for information.", "",
            "| Corner | Temperature | kT/C (uV) | OTA1 and ph2 switches (uV) | integ2 (uV) | Total (uVrms) | Margin (uV) |",
            "|---|---|---|---|---|---|---|")
    rows = {}
    for name in CORNERS:
        corner = corners.get(name)
        if corner is None:
            continue
        figures = corner.noise_bench_figures
        runs = [((figures["model_ktc_uv"], figures["model_ota1_uv"], figures["model_integ2_uv"]),
                 corner.noise_temperature, True)]
        if corner.temperature != corner.noise_temperature:
            p = corner.parameters
            runs.append(((p.ktc_uv, p.ota1_uv, p.integ2_uv), corner.temperature, False))
        for (ktc, ota1, integ2), temperature, counted in runs:
            total = math.sqrt(ktc ** 2 + ota1 ** 2 + integ2 ** 2)
            margin = f"{noise_limit - total:.2f}" if counted else ""
            if counted:
                rows[name] = (ktc, ota1, integ2, total)
            doc.add(f"| {name} | {temperature:g} C | {ktc:.2f} | {ota1:.2f} | {integ2:.2f} "
                    f"| {total:.2f} | {margin} |")
    doc.add("")
    if not rows:
        return
    worst = max(rows, key=lambda name: rows[name][3])
    doc.add(f"The highest total at 105 C is {rows[worst][3]:.2f} uVrms at {worst}.", "")
    doc.source("the noise estimate of the model_noise bench from each corner's block simulations (extracted integ1)")
    doc.plot("noise.png", "Noise terms at 105 C", curves.noise_terms, rows, noise_limit)


def write_cost(doc, costs, corners):
    doc.add("## Run time", "",
            f"The records ran in at most {WORKERS} worker processes at once, one thread each, and each of their rows "
            "gives the CPU time of its worker. The model benches at a corner are one call of `signoff sim` with one "
            "thread (model at the corner's own temperature, model_noise at 105 C). Its row gives the wall time of the `make records` that made its "
            "parameters, which is close to its CPU time on an idle machine, and is missing where the parameters "
            "were made some other way.", "",
            "| Record | Minutes |", "|---|---|")
    for name, corner in corners.items():
        found = re.search(r"after (\d+) s", corner.status or "")
        if found:
            doc.add(f"| Model bench, {name} (wall) | {int(found[1]) / 60:.1f} |")
    for record, seconds in costs:
        doc.add(f"| {record} | {seconds / 60:.1f} |")
    doc.add(f"| all records, CPU | {sum(seconds for _, seconds in costs) / 60:.1f} |", "")


# main

def _result(future):
    try:
        return future.result()
    except Exception as error:
        traceback.print_exc()
        return {"failure": _message(error)}


def run_records(corners, workers):
    costs = []
    with ProcessPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        sndr_jobs = {name: pool.submit(sndr_sweep, corner.parameters) for name, corner in corners.items()}
        peak_jobs = {name: pool.submit(peak_sweep, corner.parameters) for name, corner in corners.items()}
        dc_jobs = {(name, resonator): pool.submit(dc_sweep, corner.parameters, resonator)
                   for name, corner in corners.items() for resonator in (True, False)}
        dc_jobs.update({("ideal", resonator): pool.submit(ideal_dc_sweep, resonator) for resonator in (True, False)})

        sndr_results, peak_results = {}, {}
        for name in corners:
            sndr_results[name] = _result(sndr_jobs[name])
            sndr_results[name]["bench_peak"] = corners[name].bench_figures.get("sndr_peak_db")
            peak_results[name] = _result(peak_jobs[name])
            if "cpu" in sndr_results[name]:
                costs.append((f"SNDR against level, {name}", sndr_results[name]["cpu"]))
            if "cpu" in peak_results[name]:
                costs.append((f"SNDR near -4 dBFS at {PEAK_PHASES} phases, {name}", peak_results[name]["cpu"]))

        # The worst corner is known only once every peak is in. The two-phase sweep stands in for a
        # corner whose eight-phase run failed.
        peaks = {}
        for name in corners:
            if "figures" in peak_results[name]:
                peaks[name] = peak_results[name]["figures"].mean(axis=1).max()
            elif "figures" in sndr_results[name] and np.isfinite(sndr_results[name]["figures"].mean(axis=1)).any():
                peaks[name] = np.nanmax(sndr_results[name]["figures"].mean(axis=1))
        worst = min(peaks, key=peaks.get) if peaks else None
        long_job = pool.submit(long_spectrum, corners[worst].parameters) if worst else None
        reference_job = pool.submit(reference_sweep, corners[worst].parameters) if worst else None

        dc_results = {key: _result(job) for key, job in dc_jobs.items()}
        for (name, resonator), result in dc_results.items():
            if "cpu" in result:
                costs.append((f"DC transfer, {name}, {'g' if resonator else 'g = 0'}", result["cpu"]))
        long_result = _result(long_job) if long_job else None
        if long_result and "cpu" in long_result:
            costs.append((f"Long spectrum, {worst}", long_result["cpu"]))
        reference_result = _result(reference_job) if reference_job else None
        if reference_result and "cpu" in reference_result:
            costs.append((f"Reference source, {worst}", reference_result["cpu"]))
    return sndr_results, peak_results, dc_results, long_result, reference_result, worst, costs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("build", type=Path, help="folder of the corners' model bench runs")
    parser.add_argument("doc", type=Path, help="folder for records.md and its PNGs")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    from . import curves

    failures = []
    try:
        run = git_run()
    except RecordError as error:
        run = "unknown"
        failures.append(("Commit of this run", str(error)))
    doc = Document(args.doc, run)
    doc.failures.extend(failures)
    doc.add("<!-- generated by `make records` (python3 -m model.records build/records doc); rerun it rather than edit -->",
            "# Model records", "",
            "These are the records of the model that run too long for CI: SNDR against level, the DC transfer with "
            "and without the resonator, a long spectrum and the cost of the reference source at the worst corner, "
            "and the noise estimate. Each corner's "
            "model (model/modulator.py) takes its parameters from block simulations at that corner, with integ1 "
            "as its extracted layout and the other blocks as schematics. Every figure is measured with the code "
            "of the sign-off rows (model/spectrum.py and model/sinc3.py).", "",
            f"Records run of commit {run}. `make records` reuses a corner's bench runs while their parameters.json "
            "exist, so the commit that made the parameters is given per corner below.", "")
    try:
        sndr_limit, noise_limit = limits()
    except (OSError, RecordError, tomllib.TOMLDecodeError) as error:
        sndr_limit, noise_limit = math.nan, math.nan
        doc.fail("Limits", _message(error))

    corners, load_errors = {}, {}
    for name in CORNERS:
        try:
            corners[name] = load_corner(args.build, name)
        except (OSError, ValueError, RecordError) as error:
            load_errors[name] = _message(error)
    write_corners(doc, corners, load_errors)

    args.doc.mkdir(parents=True, exist_ok=True)
    sndr_results, peak_results, dc_results, long_result, reference_result, worst, costs = \
        run_records(corners, args.workers)
    sections = (
        lambda: write_sndr(doc, sndr_results, peak_results, curves, sndr_limit),
        lambda: write_dc(doc, dc_results, curves),
        lambda: write_long(doc, long_result, worst, curves),
        lambda: write_reference(doc, reference_result, worst),
        lambda: write_noise(doc, corners, noise_limit, curves),
        lambda: write_cost(doc, costs, corners),
    )
    for section in sections:
        try:
            section()
        except Exception as error:
            traceback.print_exc()
            doc.fail("Section", _message(error))

    doc.add("## Failures", "")
    if doc.failures:
        doc.add("| Record | Message |", "|---|---|")
        doc.add(*(f"| {record} | {message.replace('|', '/')} |" for record, message in doc.failures))
    else:
        doc.add("Every record ran.")
    (args.doc / "records.md").write_text(doc.text())
    print(f"wrote {args.doc / 'records.md'}, {len(doc.failures)} failed records")
    return 1 if doc.failures else 0


if __name__ == "__main__":
    sys.exit(main())
