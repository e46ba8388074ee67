"""Command benches of the model: python3 -m model.bench model | modulator --input U."""

import argparse
import os
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

from . import blocks, loop, modulator, post, spectrum
from .measure import MeasureError

SWEEP_DBFS = (-6.0, -5.0, -4.0, -3.0)
SWEEP_PHASES = tuple(2 * np.pi * np.arange(16) / 16)
SWEEP_SAMPLES = 2 ** 17
SEED = 1


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _corner_blocks(folder):
    found = blocks.simulate(Path(folder) / "blocks")
    return found, modulator.parameters(found)


def _print_parameters(p):
    for name in ("a1", "a2", "b2", "g", "reference_balance", "slew_rate", "tau", "chop_leak", "chop_alternating",
                 "comparator_offset", "comparator_hysteresis"):
        _print(f"model_{name}", getattr(p, name))


def _print_noise(p):
    for name in ("ktc_uv", "ota1_uv", "integ2_uv"):
        _print(f"model_{name}", getattr(p, name))
    _print("noise_uvrms", p.noise_rms * 1e6)


def noise_bench(folder):
    """The noise estimate alone, from the capacitors and the ph2 .noise runs."""
    ktc, ota1, integ2 = modulator.noise_terms(blocks.simulate_noise(Path(folder) / "blocks"))
    _print_noise(modulator.NoiseTerms(ktc, ota1, integ2))
    return 0


def model_bench(folder):
    """Peak SNDR near -4 dBFS at this corner: at each level the mean over sixteen phases of the sine."""
    _, p = _corner_blocks(folder)
    modulator.save(p, Path(folder) / "parameters.json")
    _print_parameters(p)

    # one run holds the sweep and, for information, the shorted input
    cases = [(level, phase) for level in SWEEP_DBFS for phase in SWEEP_PHASES]
    inputs = [loop.sine(level, samples=SWEEP_SAMPLES, phase=phase) for level, phase in cases]
    bits = modulator.run(p, np.array(inputs + [np.zeros(SWEEP_SAMPLES)]), seed=SEED)
    figures = np.array([spectrum.sndr_db(row, loop.SIGNAL_BIN, expected=10 ** (level / 20), phase=phase)
                        for row, (level, phase) in zip(bits, cases)]).reshape(len(SWEEP_DBFS), len(SWEEP_PHASES))
    for level, row in zip(SWEEP_DBFS, figures):
        _, mean, scatter = spectrum.peak_of_means(row[np.newaxis])
        _print(f"sndr_{-level:g}dbfs_db", mean)
        _print(f"sndr_{-level:g}dbfs_scatter_db", scatter)
    _, peak, scatter = spectrum.peak_of_means(figures)
    _print("sndr_peak_db", peak)
    _print("sndr_peak_scatter_db", scatter)

    _print_noise(p)
    _print("bitstream_noise_uvrms", spectrum.inband_noise_rms(bits[-1]) * modulator.REFERENCE * 1e6)
    return 0


def _transistor_run(folder, u):
    deck = blocks.BENCHES / ("modulator.sp" if u > 0 else "modulator_minus.sp")
    text = blocks.deck_text(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    (Path(folder) / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / "run.log").write_text(log)
    if done.returncode != 0 or blocks._FAILED.search(log) or "Doing analysis at TEMP" not in log:
        print(f"modulator: the transistor run failed; see {folder}/run.log", file=sys.stderr)
        return None
    if "Transient op finished" in log:
        print("note: the operating point converged only by ngspice's transient fallback")
    return log


def modulator_bench(folder, u):
    """The whole modulator on transistors, then the model from the same start and input."""
    if _transistor_run(folder, u) is None:
        return 1
    avdd, dvdd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    try:
        found = post.figures(Path(folder) / "modulator.dat", u, avdd, dvdd)
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        _print(name, value)
    sys.stdout.flush()

    # The agreement part runs after the transistor figures are out, so they never depend on it.
    try:
        _, p = _corner_blocks(folder)
        cycles = post.SETTLE_CYCLES + post.COUNTED_CYCLES
        bits = modulator.run(p, np.full((1, cycles), u), noise=False)[0]
        density = np.mean(bits[post.SETTLE_CYCLES:] > 0)
        _print("model_density", density)
        _print("density_diff_pct", abs(density - found["density"]) * 100)
    except Exception:
        print("model part did not run, so density_diff_pct is not given:", file=sys.stderr)
        traceback.print_exc()
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench")
    parser.add_argument("bench", choices=["model", "model_noise", "modulator"])
    parser.add_argument("--input", type=float, default=0.5)
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        if args.bench == "model":
            return model_bench(folder)
        if args.bench == "model_noise":
            return noise_bench(folder)
        return modulator_bench(folder, args.input)
    except blocks.BlockError as failure:
        print(f"block simulation failed: {failure}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
