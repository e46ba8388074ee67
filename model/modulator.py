"""The gulchop loop as built, with its parameters from the block simulations of one corner.

Both integrators delay by one sample, in units of the 1.0 V differential reference:

    y[n]    = sign(x2[n] - trip(y[n-1]))
    x1[n+1] = (1 + e[n]) (x1[n] - leak1(x1) x1[n]) + k1 a1 (u[n] + v[n] - y[n] r[n]) - k1 g x2[n] - s[n]
    x2[n+1] = x2[n] - leak2(x2) x2[n] + k2 (a2 x1[n] - b2 y[n] r[n])

leak and k are the finite-gain pole and gain error of each integrator at its own output, e the
chopper reversal error (leak part plus the part that alternates with the state), s the part of
integ1's step that has not settled at the end of ph2 (slew-limited, then exponential), r the
reference after the charge that Cs1 draws from its 10 ohm pins, v the seeded input-referred
thermal noise and trip the comparator's threshold after each decision. integ2's settling error
is shaped by the first integrator and left out.
"""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

K_BOLTZMANN = 1.380649e-23
FS = 5.12e6
OSR = 128
BAND = FS / (2 * OSR)
REFERENCE = 1.0
REFERENCE_RESISTANCE = 10.0
REFERENCE_DECOUPLING = 100e-9


@dataclass
class NoiseTerms:
    """The three terms of the noise estimate (V rms, in band, input-referred)."""

    ktc: float
    ota1: float
    integ2: float

    @property
    def ktc_uv(self):
        return self.ktc * 1e6

    @property
    def ota1_uv(self):
        return self.ota1 * 1e6

    @property
    def integ2_uv(self):
        return self.integ2 * 1e6

    @property
    def noise_rms(self):
        return float(np.sqrt(self.ktc ** 2 + self.ota1 ** 2 + self.integ2 ** 2))


@dataclass
class Parameters:
    a1: float
    a2: float
    b2: float
    g: float
    gain1: tuple
    gain2: tuple
    beta1: float
    beta2: float
    cs1: float
    reference_balance: float
    slew_rate: float
    tau: float
    settle_time: float
    chop_leak: float
    chop_alternating: float
    comparator_offset: float
    comparator_hysteresis: float
    noise_rms: float
    ktc_uv: float
    ota1_uv: float
    integ2_uv: float


def _gain_table(curve):
    """Open-loop gain against the differential output, sorted for interpolation."""
    order = np.argsort(curve[:, 0])
    return curve[order, 0], 10 ** (curve[order, 1] / 20)


def sampled_variance(spectrum, chopped):
    """Variance that a phase's end freezes on a capacitor, from the .noise density across it.

    The spectrum runs to 10 GHz, where it has fallen by more than five decades, so it is
    integrated whole. With the chopper the 1/f part lands at fs/2, so below fs/2 the density is
    taken at its fs/2 value.
    """
    frequency, density = spectrum[:, 0], spectrum[:, 1] ** 2
    if not chopped:
        return np.trapezoid(density, frequency)
    above = frequency > FS / 2
    return np.interp(FS / 2, frequency, density) * FS / 2 + np.trapezoid(density[above], frequency[above])


def noise_terms(blocks):
    """Input-referred in-band noise (V rms): ph1 kT/C of Cs1, the ph2 noise across Cs1, and integ2's share.

    In ph1 each side of Cs1 samples kT/Cs1. In ph2 the switches and OTA1 put their noise across
    Cs1, and the .noise of the differential voltage across it holds both, so the ph2 switches are
    counted there alone. Each sample's variance spreads over fs/2, of which 1/OSR lies in band.
    integ2's kT/C and ph2 noise reach the input through the first integrator, so they are shaped
    by (1 - z^-1) and divided by a1.
    """
    kt = K_BOLTZMANN * (blocks.temperature + 273.15)
    ktc = np.sqrt(2 * kt / blocks.cs1 / OSR)
    ota1 = np.sqrt(sampled_variance(blocks.cs1_noise, chopped=True) / OSR)

    integ2_sampled = 2 * kt * (blocks.cs2 + blocks.cd2) / blocks.cs2 ** 2 + sampled_variance(blocks.cs2_noise, chopped=False)
    shaping = (2 * np.pi * BAND / FS) / np.sqrt(3)
    a1 = blocks.cs1 / blocks.ci1
    integ2 = np.sqrt(integ2_sampled / OSR) * shaping / a1
    return ktc, ota1, integ2


def parameters(blocks):
    """The model's parameters from one corner's block simulations."""
    ktc, ota1, integ2 = noise_terms(blocks)
    return Parameters(
        a1=blocks.cs1 / blocks.ci1,
        a2=blocks.cs2 / blocks.ci2,
        b2=blocks.cd2 / blocks.ci2,
        g=blocks.cg / blocks.ci1,
        gain1=_gain_table(blocks.ota1_gain_curve),
        gain2=_gain_table(blocks.ota2_gain_curve),
        beta1=blocks.ci1 / (blocks.ci1 + blocks.cs1 + blocks.cg),
        beta2=blocks.ci2 / (blocks.ci2 + blocks.cs2 + blocks.cd2),
        cs1=blocks.cs1,
        reference_balance=blocks.cd1 / blocks.cs1,
        slew_rate=blocks.slew_rate,
        tau=blocks.settle_tau,
        settle_time=blocks.settle_time,
        chop_leak=blocks.chop_leak,
        chop_alternating=blocks.chop_alternating,
        comparator_offset=blocks.comparator_offset,
        comparator_hysteresis=blocks.comparator_hysteresis,
        noise_rms=float(np.sqrt(ktc ** 2 + ota1 ** 2 + integ2 ** 2)),
        ktc_uv=ktc * 1e6, ota1_uv=ota1 * 1e6, integ2_uv=integ2 * 1e6,
    )


def save(p, path):
    """The parameters as JSON, for the longer records that run the model outside CI."""
    fields = {name: (np.asarray(value).tolist() if isinstance(value, (tuple, np.ndarray)) else value)
              for name, value in vars(p).items()}
    Path(path).write_text(json.dumps(fields, indent=1) + "\n")


def load(path):
    fields = json.loads(Path(path).read_text())
    fields["gain1"] = tuple(np.array(part) for part in fields["gain1"])
    fields["gain2"] = tuple(np.array(part) for part in fields["gain2"])
    return Parameters(**fields)


def unsettled(step, slew_rate, tau, time):
    """The part of an output step left at the end of the phase: slewing while the error exceeds
    the linear range slew_rate * tau, then an exponential tail."""
    size = np.abs(step)
    linear = slew_rate * tau
    slewing = np.clip((size - linear) / slew_rate, 0.0, time)
    start = np.minimum(size, linear)
    return np.sign(step) * start * np.exp(-(time - slewing) / tau)


def run(p, u, seed=1, noise=True, first=None, reference_resistance=REFERENCE_RESISTANCE):
    """Bitstreams (+1/-1) for input rows u, in units of the reference.

    first, if given, sets the first decision where x2 is exactly at the comparator's trip.
    reference_resistance is the source resistance of each reference pin, 0 for a stiff source.
    """
    u = np.atleast_2d(np.asarray(u, dtype=float))
    rows, samples = u.shape
    rng = np.random.default_rng(seed)
    x1 = np.zeros(rows)
    x2 = np.zeros(rows)
    previous = np.full(rows, -1.0 if first is None else float(first))
    droop = np.zeros(rows)
    recharge = 1.0 if reference_resistance == 0 else 1 - np.exp(-1 / (FS * reference_resistance * REFERENCE_DECOUPLING))
    bits = np.empty(u.shape)
    for n in range(samples):
        trip = p.comparator_offset + np.where(previous > 0, -0.5, 0.5) * p.comparator_hysteresis
        y = np.where(x2 > trip, 1.0, -1.0)
        if n == 0 and first is not None:
            y = np.where(x2 == trip, float(first), y)
        bits[:, n] = y
        previous = y

        # reference after the charge of this cycle: each pin gives Cs1 (1 - u y) / 2 of the reference,
        # and the dummy pair, which samples the crossed input, Cd1 (1 + u y) / 2
        reference = REFERENCE - 2 * droop
        charge = p.cs1 * REFERENCE * ((1 - u[:, n] * y) + p.reference_balance * (1 + u[:, n] * y)) / 2
        droop = droop * (1 - recharge) + charge / REFERENCE_DECOUPLING

        gain1 = np.interp(x1, *p.gain1)
        gain2 = np.interp(x2, *p.gain2)
        k1 = 1 / (1 + 1 / (p.beta1 * gain1))
        k2 = 1 / (1 + 1 / (p.beta2 * gain2))
        leak1 = p.a1 / gain1
        leak2 = (p.a2 + p.b2) / gain2

        thermal = p.noise_rms * np.sqrt(OSR) * rng.standard_normal(rows) if noise else 0.0
        chop = p.chop_leak + (p.chop_alternating if n % 2 else -p.chop_alternating)
        step1 = k1 * (p.a1 * (u[:, n] + thermal - y * reference) - p.g * x2)
        step2 = k2 * (p.a2 * x1 - p.b2 * y * reference)
        x1_next = (1 + chop) * x1 * (1 - leak1) + step1
        x2_next = x2 * (1 - leak2) + step2
        x1_next -= unsettled(x1_next - x1, p.slew_rate, p.tau, p.settle_time)
        x1, x2 = x1_next, x2_next
    return bits
