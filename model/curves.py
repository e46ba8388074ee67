"""Datasheet curves of the model records, as small PNGs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (8, 5)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ss_cold": "tab:purple", "ideal": "black"}


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def output_spectrum(path, frequency, dbfs, title):
    figure, axes = plt.subplots(figsize=SIZE)

    # Average the bins above 20 kHz in groups, since single bins of the shaped noise only blur the line.
    band = frequency <= 20e3
    high = np.flatnonzero(~band & (frequency > 0))
    group = 64
    stop = high[0] + (high.size // group) * group
    power = 10 ** (dbfs[high[0]:stop] / 10)
    averaged = 10 * np.log10(power.reshape(-1, group).mean(axis=1))
    centres = frequency[high[0]:stop].reshape(-1, group).mean(axis=1)

    axes.semilogx(frequency[1:][band[1:]], dbfs[1:][band[1:]], lw=0.5, color="tab:blue")
    axes.semilogx(centres, averaged, lw=0.8, color="tab:blue")
    axes.axvline(20e3, color="k", lw=0.8, ls="--")
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-180, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin (Blackman-Harris)")
    axes.text(0.99, 0.02, f"above 20 kHz, mean power of {group} bins", transform=axes.transAxes, ha="right", fontsize=8)
    axes.set_title(f"Output spectrum, model, {title}")
    axes.grid(alpha=0.3, which="both")
    _save(figure, path)


def sndr_level(path, levels, summaries, limit):
    figure, axes = plt.subplots(figsize=SIZE)
    for name, summary in summaries.items():
        axes.plot(levels, summary["mean"], ".-", ms=4, lw=1, color=COLOURS.get(name), label=name)
    axes.axhline(limit, color="k", lw=0.8, ls="--", label=f"{limit:g} dB")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 20 kHz (dB)")
    axes.set_title("SNDR against level, model, mean of two phases")
    axes.set_ylim(-10, 95)
    axes.legend(loc="upper left")
    axes.grid(alpha=0.3)
    _save(figure, path)


def dc_transfer(path, levels, summaries, held):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for (name, resonator), summary in summaries.items():
        style = "-" if resonator else "--"
        label = f"{name}, {'g' if resonator else 'g = 0'}"
        top.plot(levels, summary["error"] * 1e6, style, marker=".", ms=3, lw=1, color=COLOURS.get(name), label=label)
        inside = summary["held"]
        bottom.plot(np.asarray(levels)[inside], summary["residual"][inside] * 1e6, style, marker=".", ms=3, lw=1,
                    color=COLOURS.get(name))
    for axes in (top, bottom):
        axes.axvspan(-held, held, color="0.9", zorder=0)
        axes.grid(alpha=0.3)
    top.set_ylabel("read - input (uV)")
    top.set_title("DC transfer, model, sinc3 words")
    top.legend(fontsize=7, ncol=5, loc="lower center")
    bottom.set_ylabel(f"INL, fit over +/-{held:g} (uV)")
    bottom.set_xlabel("DC input (V)")
    _save(figure, path)


def noise_terms(path, rows, limit):
    figure, axes = plt.subplots(figsize=SIZE)
    names = list(rows)
    labels = ("kT/C", "OTA1", "integ2", "total (root sum square)")
    width = 0.2
    positions = np.arange(len(names))
    for index, label in enumerate(labels):
        axes.bar(positions + (index - 1.5) * width, [rows[name][index] for name in names], width, label=label)
    axes.axhline(limit, color="k", lw=0.8, ls="--", label=f"limit {limit:g} uVrms")
    axes.set_xticks(positions, names)
    axes.set_ylabel("input-referred noise, 10 Hz to 20 kHz (uVrms)")
    axes.set_title("Noise estimate at 105 C, model")
    axes.legend(loc="upper center", ncol=5, fontsize=8)
    axes.set_ylim(0, limit * 1.3)
    axes.grid(alpha=0.3, axis="y")
    _save(figure, path)
