# Noise estimate

ngspice has no periodic noise analysis, so the modulator's input-referred noise is an estimate from .noise runs of the integrators in their charge-transfer configuration. The model_noise bench (`python3 -m model.bench model_noise`) runs the capacitors and the loops bench at the corner and 105 C, and prints three terms whose root sum square is the noise row's figure. The model bench computes the same terms at its corner and injects their sum as the loop's input noise.

| Term | What it is |
|---|---|
| kT/C | ph1 sampling on Cs1, 2kT/Cs1 differential a sample |
| OTA1 and ph2 switches | .noise of the differential voltage across Cs1 (right plate minus left plate) in ph2, with the DAC gates, the summing-node switches, the input chopper and OTA1 as built |
| integ2 | ph1 kT/C of Cs2 and Cd2 and the .noise across them in ph2, shaped by the first integrator and divided by a1 |

Each sample's variance spreads over fs/2, and 1/OSR of it lies in the 20 kHz band. The chopper moves OTA1's 1/f noise to fs/2, so below fs/2 the density across Cs1 is taken at its fs/2 value. The spectra run from 1 Hz to 10 GHz and are integrated whole. At ss_hot and 105 C the density across Cs1 falls from 16.6 nV/rtHz at fs/2 to 3.6 nV/rtHz at 100 MHz and 0.05 nV/rtHz at 10 GHz, and the in-band term reads 8.14, 8.58, 8.70 and 8.76 uV when the integral stops at 0.1, 0.3, 1 and 10 GHz, so nothing above 10 GHz counts.

## Against the earlier estimate

The earlier estimate took kT/C of Cs1 for both phases (4kT/Cs1) and added OTA1's closed-loop .noise at the summing nodes, integrated to pi/2 times the loop's crossover. That spectrum already rolls off at the crossover, it leaves out the pole of the ph2 switches with Cs1, and the ph2 switches' noise was counted in kT/C without the OTA's bandwidth. The new ph2 term counts the switches and OTA1 together, once.

Both columns are for the same circuit (commit 39a426b, extracted integ1), at 105 C. The earlier figures come from the records run of commit c8963ae, the new ones from `signoff sim signoff/gulchop.toml model_noise` at each corner (local runs, 2026-12-23).

| Corner | Earlier: kT/C (both phases) | Earlier: OTA1 | Earlier: integ2 | Earlier total | New: kT/C (ph1) | New: OTA1 and ph2 switches | New: integ2 | New total |
|---|---|---|---|---|---|---|---|---|
| tt | 9.03 | 7.81 | 1.10 | 11.99 | 6.39 | 9.13 | 1.41 | 11.23 |
| ss_hot | 8.61 | 8.08 | 1.06 | 11.86 | 6.09 | 8.76 | 1.34 | 10.75 |
| ff_cold | 9.52 | 7.93 | 1.16 | 12.44 | 6.73 | 9.58 | 1.48 | 11.80 |
| ss_cold | 8.61 | 8.08 | 1.06 | 11.86 | 6.09 | 8.76 | 1.34 | 10.75 |

All figures are in uVrms. At ss_hot the earlier estimate's ph2 share, its OTA1 term with half of its kT/C, was 10.1 uV against 8.76 uV now, and the total falls by 1.1 uV. integ2's term grows because it now comes from a .noise run across Cs2 and Cd2 rather than from 16kT/(3 gm) of OTA2.
