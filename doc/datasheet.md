# gulchop datasheet

gulchop is a chopper-stabilized second-order switched-capacitor delta-sigma modulator on IHP SG13G2 with a sinc3 decimator. It takes a differential input of +/-1 V full scale around 1.65 V, samples at 5.12 MHz (OSR 128, 20 kHz band) and gives a one-bit stream and 22-bit words at 40 kS/s.

## Electrical characteristics

Corners tt (3.3 V, 27 C), ss_hot (3.0 V, 105 C), ff_cold (3.6 V, -40 C), ss_cold (3.0 V, -40 C). Model figures come from `signoff sim signoff/gulchop.toml model` at the four corners (block simulations on the extracted integ1 and the schematic of the other blocks, local run of commit 010fee6). The noise is an estimate from kT/C and OTA1's .noise spectrum, at 105 C.

| Parameter | Min | Typ (tt) | Max | Source |
|---|---|---|---|---|
| Peak SNDR near -4 dBFS, 20 kHz | 85.6 dB (ss_hot) | 86.1 dB | 86.4 dB | model |
| Input-referred noise, 10 Hz to 20 kHz, 105 C | 11.9 uVrms | 12.0 uVrms | 12.4 uVrms (ff_cold) | model, estimate |
| Ones-density error at +0.5 V DC, 256 cycles | | 0 % (tt, local run of 010fee6) | 0.39 % (CI run of dcb57f0) | transistors, extracted integ1 |
| Model against transistors, +0.5 V DC | | 0 % (tt) | | model and transistors; other corners not run yet |
| Residual offset of integ1, mean +/- 3 sigma | -88.7 uV | +23.4 uV mean | +135.5 uV | transistors, extracted integ1, 20 samples |
| Analog power | | 1.92 mW | | transistors, extracted integ1 |

The transistor figures other than the agreement come from the CI run of commit dcb57f0, recorded in the README.

## Decimator word

The word is the unsigned count 2^21 times the ones-density: 0x000000 for all zeros, 0x100000 at 0 V, 0x200000 for all ones. valid is a one-cycle strobe every 128 DCLK cycles and stays low for the first two words after reset.

## Not characterised

The output spectrum, SNDR against input level, the DC transfer with its INL (design review finding 9) and the decimator's OpenROAD flow are not made yet, and the agreement row has been run at tt only.
