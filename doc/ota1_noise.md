# OTA1 noise

OTA1's fixed current sources are degenerated with rppd resistors, so that the noise current they put into the folding nodes is set mostly by the resistor rather than by the transistor's gm. Each side's fixed sink (XMSINKP, XMSINKN, 32u/2u at 80 uA) stands on 4.2 kohm, about 0.33 V. The pMOS sources have 3.8 kohm each and the tail 1.9 kohm, about 0.3 V. The sinks ran at a gm/Id near 5 and the sources (40u/1u) near 4.4 at ss_hot. With the resistors their noise current drops to about 0.4 of the plain devices'. The bias lines follow: the VBN diode carries eight times the fixed sinks' resistance, every device on VBP has 30 kohm times 5u over its width in its source (except the VCMI pull-up and the error amplifier's tail, which are long instead), and OTA2's fixed sinks, sources and tail carry the same scaling, so every mirror keeps its ratio. VBNC and VBPC come from diodes with the same 0.3 V degeneration, which keeps the sinks and sources in saturation at every corner and leaves the output its swing at 3.0 V (see Headroom).

The CMFB halves of the sinks (XMTRIMP, XMTRIMN) go straight to VSS. Degeneration would divide their transconductance, and with it the common-mode loop gain, by about 1 + gm R. A first version with all four sinks over a shared 2.1 kohm a side cut the common-mode crossover at ss_hot from 14.9 to 4.9 MHz, and the output common mode spread far more over mismatch. Because VBN now sits 0.33 V above what a plain sink needs, the CMFB's refresh capacitors no longer charge to VBN but to CMREF, a plain nMOS diode inside each OTA at the CMFB halves' density. In OTA1 it carries 20 uA from a cascoded pMOS source on VBP and VBPC, whose 15 kohm is drawn as four units of the pMOS sources' 3.8 kohm. OTA2 has the same reference at 10 uA.

## Measurement

`benches/ota1_noise.sp` is the loops testbench's ph2 configuration of OTA1 in integ1's switches and capacitors, with the same `.noise` at the summing nodes. It runs from 2.56 MHz (fs/2) to 70 MHz (pi/2 times the ph2 crossover at ss_hot) with `set sqrnoise` and one summary point a step, so ngspice keeps each device's spectrum in the noise1 plot. We tried the noise2 plot first, but its per-device totals for the OSDI devices do not add up to the total, so the deck integrates the noise1 spectra itself. Each group is taken as the model takes OTA1's spectrum: the fs/2 density up to fs/2, then the integral up to 70 MHz, divided by the OSR of 128. Both the PSP devices and the rppd resistors (r3_cmc) appear in the plot with their own spectra, and the group sums add up to the total to within rounding.

The deck prints each group in uV^2 (noise_pair_uv2 and so on), OTA1's own sum and the total. Like loops, it closes OTA1's common-mode loop at DC on OTA1's own CMREF. It runs with a bench entry such as `name = "ota1_noise"`, `deck = "benches/ota1_noise.sp"` in a configuration that includes signoff/gulchop.toml.

## Results

Schematic of OTA1 in integ1's switch subcircuits (as in loops), ss_hot at 105 C and tt at 27 C. "Plain" is the design of commit 39a426b, "shared" is the first degenerated design of commit e71e5ac (all four sinks over 2.1 kohm a side), and "final" is the design described above, each run with the same deck and grouped by the same device lists from its noise1 plot. Figures are in-band uV^2 at the summing nodes.

| Group | ss_hot plain | ss_hot shared | ss_hot final | tt plain | tt shared | tt final |
|---|---|---|---|---|---|---|
| Input pair | 15.44 | 15.33 | 15.34 | 11.13 | 11.11 | 11.10 |
| Sinks, fixed halves | 6.75 | 0.58 | 0.59 | 4.79 | 0.38 | 0.39 |
| Sinks, CMFB halves | 6.65 | 0.58 | 6.82 | 4.74 | 0.38 | 4.86 |
| Sink degeneration | | 4.07 | 2.04 | | 2.89 | 1.45 |
| pMOS sources | 7.09 | 0.72 | 0.72 | 5.07 | 0.49 | 0.49 |
| Source degeneration | | 2.15 | 2.15 | | 1.52 | 1.52 |
| nMOS and pMOS cascodes | 0.04 | 0.05 | 0.04 | 0.02 | 0.02 | 0.02 |
| Tail and its resistor | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| CMFB switches, capacitors, resistor and reference | 0.10 | 0.12 | 0.10 | 0.03 | 0.03 | 0.03 |
| Lead network | 0.35 | 0.35 | 0.35 | 0.17 | 0.17 | 0.17 |
| **OTA1's own devices** | **36.41** | **23.95** | **28.15** | **25.95** | **16.99** | **20.01** |
| Input chopper gates | 29.03 | 28.93 | 28.95 | 15.84 | 15.83 | 15.82 |
| Summing-node switches | 2.44 | 2.48 | 2.48 | 1.14 | 1.16 | 1.16 |
| Plate switches | 1.84 | 1.87 | 1.87 | 0.87 | 0.89 | 0.88 |
| Output chopper and the rest | 0.39 | 0.40 | 0.40 | 0.13 | 0.13 | 0.13 |
| **Total at the summing nodes** | **70.11 (8.37 uV)** | **57.62 (7.59 uV)** | **61.85 (7.86 uV)** | **43.92 (6.63 uV)** | **35.00 (5.92 uV)** | **38.01 (6.17 uV)** |

OTA1's own noise power falls by 23 % against the plain design at both corners, where the shared degeneration gave 34 %. The difference is the CMFB halves, which are plain devices again and give about what they gave before. The CMFB reference is common mode and adds nothing measurable, and neither does the tail.

The largest single share is the input chopper: the two conducting 1.5 um nMOS gates stand in series with OTA1's inputs, and their channel resistance gives 47 % of the total at ss_hot. The total at the summing nodes, which is what the model reads as OTA1's term, therefore falls by only 12 % at ss_hot (8.37 to 7.86 uV). The chopper's width is set by the offset and by OTA1's margin between the phases (see the design failure notes), so a further cut needs a wider input chopper with its offset paid for, or more gm in the input pair. The model bench was not rerun for the final design.

## Headroom

At 3.0 V the outputs must reach VCMO +/- 0.425 V. From the operating points of the deck's circuit (schematic, OTA1's P side), the sinks and the pMOS sources keep these margins above their saturation voltage:

| Corner | Sink VDS - VDSAT | Source VDS - VDSAT | Lowest output with the nMOS cascode saturated | Highest output with the pMOS cascode saturated |
|---|---|---|---|---|
| ss_hot (3.0 V, 105 C) | 0.13 V | 0.13 V | 1.06 V | 1.98 V |
| ss_cold (3.0 V) | 0.07 V | 0.10 V | 0.88 V | 2.14 V |
| ff_cold (3.6 V) | 0.07 V | 0.12 V | 0.81 V | 2.78 V |

The bottom of the swing at ss_hot, 1.075 V, is the tightest point: the nMOS cascode reaches its saturation voltage 12 mV below it.

## Other figures

Plain is commit 39a426b, shared is commit e71e5ac and final is this design, each run locally with `signoff sim` on the same machine (settle with `signoff run` for the final design). Loops uses OTA1's schematic, and the others use the extracted integ1. Rows that were not rerun for the final design are marked "not rerun".

| Figure | Corner | Plain | Shared | Final |
|---|---|---|---|---|
| OTA1 differential margin, worse state | tt / ss_hot / ff_cold / ss_cold | 69.4 / 66.5 / 70.7 / 70.3 deg | 67.4 / 65.1 / 68.0 / 67.9 deg | 67.8 / 65.3 / 68.5 / 68.4 deg |
| OTA1 common-mode margin, worse state | tt / ss_hot / ff_cold / ss_cold | 94.7 / 95.2 / 94.1 / 96.6 deg | 92.0 / 92.2 / 92.0 / 92.5 deg | 92.2 / 93.0 / 91.2 / 94.0 deg |
| OTA1 common-mode crossover, ph2 | tt / ss_hot / ff_cold / ss_cold | 17.7 / 14.9 MHz at tt / ss_hot | 5.8 / 4.9 MHz at tt / ss_hot | 18.6 / 15.6 / 21.6 / 19.7 MHz |
| OTA1 lowest DC gain over the output range | tt / ss_hot / ff_cold / ss_cold | 75.7 / 73.5 / 76.5 / 75.3 dB | 78.3 / 73.6 / 79.6 / 77.8 dB | 78.2 / 73.6 / 79.4 / 77.7 dB |
| OTA2 common-mode margin, worse state | tt / ss_hot / ff_cold / ss_cold | | 81.9 deg at ss_hot | 76.8 / 76.9 / 76.8 / 76.0 deg |
| Settle error | tt / ss_hot / ff_cold / ss_cold | 2.03 / 153.8 / 0.23 / 5.31 uV | 1.15 / 163.9 / 3.36 / 6.27 uV | 4.61 / 169.6 / 0.04 / 8.73 uV |
| Slew rate and time constant in the model | ss_hot | 956 V/us, 7.17 ns | 946 V/us, 7.20 ns | not rerun |
| Peak SNDR (model, two-phase mean) | ss_hot | 85.30 dB | 85.92 dB | not rerun |
| Offset, nominal (no mismatch) | tt | +10.3 uV | +3.8 uV | not rerun |
| Offset over mismatch, four samples (seed 1) | tt | | | -8.0 / +11.5 / -3.7 / -1.3 uV, sigma 8.4 uV |
| x1's level at cycle 16 over the same samples, sigma | tt | | | 15.4 mV (x1p), 14.5 mV (x1n) |
| OTA1's output common mode less VCMO at the operating point, four samples, sigma | tt | | 6.1 mV | 2.7 mV |
| Supply current of bias and OTA1 (operating point) | tt | 395.5 uA | 390.2 uA | not rerun (the CMFB reference adds 20 uA) |
| MOS devices in the extraction | | 162 | 126 | 129 |
| Area of integ1 | | | 1.843e5 um^2 | 1.957e5 um^2 |

With the CMFB halves undegenerated the common-mode loop is as fast as in the plain design, and a little faster, because the fixed halves no longer share a resistor with them. The margins stay above 91 degrees. The degeneration resistors cost no current, and the sinks, sources and tail keep their currents. OTA1's rows are drawn with fingers of 16 to 20 um (two a device, four for the tail), and the input pair keeps its ABBA ABBA order with two fingers a part. Most of the spread of x1's level is VCMO itself (12.3 mV sigma over the same samples), which follows the mismatch of the bias block's resistor string, so the operating-point row gives OTA1's own share. It comes from the loops testbench's DC closure with OTA1's schematic. The headroom table above comes from the shared design. The fixed halves keep the same drop and the folding nodes the same level, and the CMFB halves gain 0.33 V of headroom, but it was not rerun.
