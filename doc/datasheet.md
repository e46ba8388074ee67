# gulchop datasheet

gulchop is the sensor ADC of a mixed-signal microcontroller on IHP SG13G2: a chopper-stabilized, fully differential, second-order switched-capacitor delta-sigma modulator with a sinc3 decimator. It takes a differential input of +/-1 V full scale around 1.65 V, samples it at 5.12 MHz and gives a one-bit stream and 22-bit words at 40 kS/s (OSR 128, 20 kHz band). Only the first integrator is chopped, at half the sampling rate, so its offset and 1/f noise leave the baseband where bridges and thermocouples put their signal.

## Features

- Peak SNDR of 86.7 dB at the worst corner and 87.1 dB at typical, near -4 dBFS in 20 kHz (model)
- Input-referred noise of 11.4 uVrms or less from 10 Hz to 20 kHz at 105 C (model, estimate)
- Chopped first integrator with a residual offset within -102 to +64 uV at 3 sigma at typical (extracted layout)
- 2.33 mW from AVDD and the reference at typical (transistors)
- Reference load that depends neither on the input nor on the bit, from a dummy capacitor pair
- AVDD 3.0 to 3.6 V on thick-oxide devices, DVDD 1.08 to 1.32 V for the bitstream and the decimator, -40 to 105 C
- sinc3 decimator by 128 with an unsigned 22-bit word and a valid strobe

## Block diagram

```
             REFP/REFN                x2 (resonator Cg)
                 |                   +----------------------------+
VINP/VINN -> [integ1: Cs1 -> chop -> OTA1 -> chop, Ci1] --x1--> [integ2: Cs2, Cd2, OTA2, Ci2] --x2--> [comparator] --bit--> [levelshift] --> BIT, DCLK --> [sinc3] --> data[21:0], valid
                 ^                              ^                             strobe |
                 +-------- DAC select (bit) ----+-----------------------------------+
CLK --> [clkgen: ph1, ph1e, ph2, ph2e, input and output chopper phases, DAC select, strobe, DCLK]      IBIAS --> [bias: mirrors, cascode biases, VCMI, VCMO]
```

The loop is x1 <- x1 + a1 (u - y) - g x2 and x2 <- x2 + a2 x1 - b2 y, with a1 = a2 = 0.25, b2 = 0.125 and g = 8e-4, in units of the 1.0 V reference. Cs1 takes the input in ph1 and the reference in ph2, so the ones-density does not depend on capacitor matching.

## Pins

| Pin | Direction | Domain | Description and limits |
|---|---|---|---|
| VINP, VINN | in | AVDD | Differential input, +/-1 V full scale around 1.65 V. The benches drive it through 100 ohm with 1 nF. Each pin draws 2 Cs1 (VIN - Vcm) a cycle, a differential input resistance of about 98 kohm, so a source of R a pin gives a gain error of about -2R/98 kohm (-0.2 % at 100 ohm, linear in the input) |
| REFP, REFN | in | AVDD | Reference, 2.15 V and 1.15 V (1.0 V differential). The source must be at most 10 ohm a pin with at least 100 nF of decoupling. Cs1 and its dummy pair Cd draw 2 Cs1 (VREF - Vcm) a cycle from each pin, about 10 uA, which depends neither on the input nor on the bit |
| IBIAS | in | AVDD | 10 uA sunk into the pin, +/-10 % (9 to 11 uA) |
| CLK | in | AVDD | 5.12 MHz, AVDD CMOS levels, 50 % duty |
| BIT | out | DVDD | Bitstream, 1 for a positive decision, valid at the rising edge of DCLK |
| DCLK | out | DVDD | 5.12 MHz, rises at the start of ph2 |
| clk, rst_n, bit_in | in | DVDD | Decimator clock (from DCLK), asynchronous active-low reset, bitstream (from BIT) |
| data[21:0], valid | out | DVDD | Decimator word and its one-cycle strobe |
| AVDD, DVDD, VSS | supply | | Analog supply 3.0 to 3.6 V, digital supply 1.08 to 1.32 V, common ground |

## Electrical characteristics

Over the corners tt (3.3 V, 1.2 V, 27 C), ss_hot (3.0 V, 1.08 V, 105 C), ff_cold (3.6 V, 1.32 V, -40 C) and ss_cold (3.0 V, 1.08 V, -40 C), with the reference source of the pin table. Min and max are the extremes over the corners that were run, with the corner named, and typ is tt. The source says how each figure was made:

- model: the loop model (`model/modulator.py`), whose parameters come from block simulations at the same corner, with integ1's extracted layout and the schematics of the other blocks
- transistors, extracted integ1: ngspice on the whole circuit or on integ1, with integ1 as its extracted layout and every other block as its schematic with junction areas and wire estimates
- schematic: ngspice on the block's schematic

The runs are the local `.ci/run` of commit 3b170ab on a clean clone (CI), the local `.ci/run` of commit 8a804c2 on a clean clone (CI 8a804c2), which holds OTA1's present currents, and `make records` of commit 3b170ab with only documents changed (records, `doc/records.md`), which took its parameters from the model and model_noise benches at the same netlists.

| Parameter | Conditions | Min | Typ | Max | Source | Run |
|---|---|---|---|---|---|---|
| Peak SNDR in 20 kHz | mean of sixteen phases, peak over -6 to -3 dBFS, standard error 0.08 to 0.12 dB | 86.73 dB (ss_hot) | 86.81 dB | 87.29 dB (ff_cold) | model | CI |
| Peak SNDR in 20 kHz | mean of eight phases in a call of their own, peak over -6 to -3 dBFS | 86.52 dB (ss_hot) | 87.30 dB | 87.30 dB (tt, ss_cold) | model | records |
| SNDR, SNR and THD | -4 dBFS, 2^19 samples, ss_hot, phases 0 and pi/3 | | 86.70 and 85.93 dB, 87.58 and 87.03 dB, -94.0 and -92.4 dBc | | model | records |
| Dynamic range | to SNDR = 0 dB, extrapolated | 93.1 dB (ss_hot) | 93.6 dB | 94.0 dB (ss_cold) | model | records |
| Input-referred noise, 10 Hz to 20 kHz | inputs shorted, 105 C, estimate from ph1 kT/C and the ph2 .noise across Cs1 | 10.41 uVrms (ss_hot, ss_cold) | 10.86 uVrms | 11.40 uVrms (ff_cold) | model | CI |
| DC gain error | best-fit line over +/-0.8 V | -357 ppm (ff_cold) | -333 ppm | -294 ppm (ss_cold) | model | records |
| INL | from that line, over +/-0.8 V, 1 ppm = 1 uV | 95.6 uV (tt) | 95.6 uV | 100.0 uV (ss_hot) | model | records |
| Ones-density error | +0.5 V DC, 256 cycles after 32 | 0 % (tt, ss_cold) | 0 % | 0.39 % (ss_hot, ff_cold) | transistors, extracted integ1 | CI |
| Ones-density error, and peak integrator output | -0.8 V DC, tt | | 0.16 %, 0.73 V | | transistors, extracted integ1 | CI |
| Model against transistors | ones-density difference at +0.5 V DC | 0 % (ss_cold) | 0.39 % | 0.78 % (ff_cold) | model and transistors | CI |
| Residual offset of integ1 | inputs shorted, 20 mismatch samples, tt | -92.6 uV | -5.4 uV mean | +81.8 uV | transistors, extracted integ1 | CI |
| Comparator offset | 20 mismatch samples, tt | -7.77 mV | | +7.65 mV | schematic | CI |
| Total input offset | integ1's residual plus 3.2e-3 of the comparator's, sigmas in quadrature | -96 uV | -5.6 uV mean | +85 uV | the two rows above | CI |
| Settling of integ1 | 0.5 V step with a chopper reversal, error at 80 ns | 0.12 uV (ff_cold) | 5.3 uV | 179.4 uV (ss_hot) | transistors, extracted integ1 | CI |
| Start-up | OTA output common mode at cycle 32 of a supply ramp | 8.0 mV (ss_cold) | 9.7 mV | 20.5 mV (ff_cold) | transistors, extracted integ1 | CI |
| Analog power | AVDD and reference, IBIAS 10 uA | 2.05 mW (ss_hot) | 2.33 mW | 2.63 mW (ff_cold) | transistors, extracted integ1 | CI 8a804c2 |
| OTA1 / OTA2 phase margin | worse of ph2 and the gap between the phases | 65.2 (ss_hot) / 67.6 (ff_cold) deg | 67.7 / 69.1 deg | 68.4 (ff_cold) / 70.1 (ss_hot) deg | schematic | CI |

The peak SNDR of the worst corner is 1.73 dB above the specification's 85 dB, against a standard error of 0.08 dB for its sixteen-phase mean. The records' own eight-phase call reads 86.52 +/- 0.15 dB there, 0.21 dB lower, about 1.2 times the two scatters together. The quantization noise of the loop dominates, because the ideal second-order loop reads 88.3 dB of peak SQNR (`doc/chopper_error.md`), and the thermal noise takes most of the rest. The dummy pair Cd makes each reference pin's charge independent of the signal, so the reference source no longer moves the SNDR within its scatter: at ss_hot and -4 dBFS the records read 86.51, 86.46 and 86.50 dB over eight phases with a stiff source, 10 ohm and 50 ohm a pin, with H3 at -92.9 to -93.1 dBc, where before Cd 50 ohm cost 4.3 dB. The 10 ohm limit of the pin table stays, because no transistor run has tried more. The input pins pay for it with a load of about 98 kohm differential.

The resonator g costs DC accuracy, because the loop has no pole at DC. With g = 0 the same model reads a gain error of +63 to +122 ppm and an INL of 0.7 to 7.0 uV over +/-0.8 V (records). Note that the model holds each OTA's gain at the end of its table beyond +/-0.5 V of integrator output, so it cannot show an integrator that clips. The overload level of -1.5 dBFS in the records is where the loop's own SNDR collapses, not a clipping figure.

## Decimator

The word is the unsigned count 2^21 times the ones-density over the sinc3 window, so the input is (word - 2^20) / 2^20 times the 1.0 V reference:

| Input | Word |
|---|---|
| -1 V (all zeros) | 0x000000 |
| 0 V | 0x100000 |
| +0.5 V | 0x180000 |
| +1 V (all ones) | 0x200000 |

The decimator samples bit_in at the rising edge of clk (DCLK). valid is a one-cycle strobe every 128 clock cycles, and data holds its word until the next one. After rst_n is released the first two words are partial and valid stays low for them, so the first valid word comes with the 384th rising edge. The filter is sinc3 over 382 bits, so the fourth word after an input step is fully settled (the third where the step falls within two bits after a word), the group delay is 190.5 bit periods (37.2 us), and the response falls by 2.7 dB at 10 kHz and 11.8 dB at 20 kHz, which a following filter must correct where the band edge matters.

The cocotb bench in Icarus checks every word against a Python reference of sinc3 on bitstreams of the sampled loop (all zeros, all ones, half, a sine and a reset in mid-stream) and reads 0 failures, and the reset test reads 0 unknown outputs (CI). The kit's OpenROAD flow routes it with 0 violations and 23,048 um2 of cells at 46 % utilisation, with a worst setup slack of 16.9 ns and a worst hold slack of 0.148 ns over the slow and fast libraries with a 5 % derate (CI).

## Curves

Output spectrum at -4 dBFS at the worst corner, ss_hot (model, records):

![Output spectrum](spectrum_worst.png)

SNDR against input level at the four corners (model, records):

![SNDR against level](sndr_level.png)

DC transfer error and INL with and without the resonator (model, records):

![DC transfer](dc_transfer.png)

Noise estimate at 105 C by term against the specification's 15 uVrms (model, CI and records):

![Noise terms](noise.png)

## Layout

integ1 is drawn with the kit's PCells and covers 222,160 um2, with 3.30 pF of extracted wiring and 119 extracted MOS devices. Ci1 stands in eight columns of four units, P N N P N P P N, with Cs1 in a common-centroid row above it and the dummy pair Cd one row above Cs1 in the same column order, and each pair of twin risers stands between two grounded shields. The other blocks and the top level are not drawn.

![integ1 layout](integ1_layout.png)

## Not characterised

- Noise on transistors. ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is an estimate from ph1 kT/C and the ph2 .noise across the sampling capacitors (`noise_estimate.md`).
- The offset at 3.6 V. The mismatch samples ran at tt (3.3 V, 27 C) only.
- The model under mismatch. The model runs with the nominal block parameters at each corner, and mismatch enters only the offset rows on transistors.
- PSRR, CMRR, input current, clock jitter and aliasing of out-of-band inputs.
- The model at the crossing corners. Only the blocks' shortest benches ran there (`doc/crossings.md`).
- OTA1's stability on the extracted layout. The loops bench simulates OTA1's schematic inside integ1's switch subcircuits.
- The decimator after the flow in gate-level simulation. It is timed by static timing analysis only.
- Offset drift over temperature.
- The 2-1 cascade, which is the next work.
