# Chopper reversal error

The chopper around OTA1 reverses once a period, in the gap between the fall of PH1E and the rise of PH2E. Any charge that the reversal leaves on the summing nodes is integrated, and if that charge scales with x1 the integrator gains a pole error. We split it into a leak, which has the same sign for both directions of the reversal, and an alternating part, which changes sign with the chopper state. In the sampled loop x1 leaves each reversal as x1 (1 + leak ± alternating).

## Cause and fix

In the first circuit both choppers ran on one phase pair. The output transmission gates, which sit at the x1 voltages, opened before the nMOS of the input gates, which sit near VCMI. Their signal-dependent channel charge reached the summing nodes through Ci1 while these were still joined to OTA1's inputs, and the reversal then carried the two inputs' charge across. The settle bench read 1.3e-3 to 3.2e-3 per reversal, of the same sign in both directions.

The output chopper now runs on its own phases (CAO, CAOB, CBO, CBOB). clkgen takes them from the input chopper's phases through two more inverter stages, the first one long, so the output gates break after the input gates and remake after them, still ahead of PH2E. The clkgen_phases bench reads the lag and the margin to PH2E (schematic, local runs of 2026-12-22):

| Corner | Output break after input break | Input chopper made before PH2E | Output chopper made before PH2E |
|---|---|---|---|
| tt | 0.65 to 0.70 ns | 2.25 ns | 1.38 ns |
| ss_hot | 0.97 to 1.01 ns | 3.39 ns | 2.08 ns |
| ff_cold | 0.44 to 0.51 ns | 1.39 ns | 0.81 ns |
| ss_cold | 0.67 to 0.72 ns | 2.16 ns | 1.22 ns |

## Measured error

The settle bench drives integ1 with phases that follow clkgen's timing at tt (output lag 0.75 ns). It runs two measuring blocks of four cycles, one near x1 = 0 and one after the 0.5 V step, each after the same steady chopping. Within a block a cycle with a reversal is compared with a cycle without one in the same state, so the drift of each state subtracts. The difference between the two blocks, over the change of x1, is the error in each direction. Figures on the schematic, settle at every corner, local runs of 2026-12-22:

| Corner | A to B | B to A | Leak | Alternating |
|---|---|---|---|---|
| tt | -6.16e-5 | -6.76e-5 | -6.46e-5 | 3.0e-6 |
| ss_hot | -5.00e-5 | -5.11e-5 | -5.06e-5 | 0.5e-6 |
| ff_cold | -7.11e-5 | -7.22e-5 | -7.16e-5 | 0.6e-6 |
| ss_cold | -4.56e-5 | -4.71e-5 | -4.64e-5 | 0.8e-6 |

Both parts are within their aims (a leak within ±1e-4 and an alternating part under 1e-5) at every corner. The negative leak makes x1 shrink slightly at each reversal, like the finite gain of OTA1 does, so the pole sits just inside the unit circle. The same deck at reltol=1e-5 reads a leak of -6.22e-5 and an alternating part of 2.7e-6 at tt, so the solver's tolerance moves these figures by under 3e-6.

On the extracted integ1 the same bench reads (settle in the analog configuration of the drawn block, with the grounded riser shields, the input chopper's gates at 1.5 um and the ph1e switches at 1.2 um; local run of 2026-12-22):

| Corner | A to B | B to A | Leak | Alternating |
|---|---|---|---|---|
| tt | -2.66e-5 | -5.33e-5 | -3.99e-5 | 1.33e-5 |
| ss_hot | -2.73e-5 | -4.92e-5 | -3.83e-5 | 1.10e-5 |
| ff_cold | -3.22e-5 | -5.53e-5 | -4.38e-5 | 1.15e-5 |
| ss_cold | -1.86e-5 | -4.20e-5 | -3.03e-5 | 1.17e-5 |

The leak stays within its aim, and the alternating part is just over 1e-5 at every corner. It comes from the layout, where nets that float during the reversal (the Cs1 right plates and the summing nodes) couple unequally to nets that the reversal swaps. With the risers in order of name it read 8.7e-4. Keeping the floating nets away from the swapped ones and pairing their twins brought it to 0.86e-5 to 1.21e-5; the grounded shields between the riser pairs, which took most of a systematic offset away (`doc/failures.md`), left it at 1.07e-5 to 1.19e-5, and the smaller switches for the random offset at 1.10e-5 to 1.33e-5. The sampled loop cannot tell 1.3e-5 from zero (below). It stays in the pending list.

A first version of the bench took its cycles without a reversal right after the step and read an alternating part of 5e-5. The second block now follows the same steady chopping as the first, and the alternating part fell below 1e-5, so the 5e-5 was the step's settling tail and not the circuit.

## Cost in the loop

`python3 -m model.loop` runs the sampled loop of the architecture (a1 = a2 = 0.25, b2 = 0.125, g = 8e-4) with the error applied at every reversal. It reads the SQNR in 20 kHz from a 2^17-sample record with a Blackman-Harris window, with the same measurement code as the model bench (`model/spectrum.py`), averaged over sixteen starting phases of the sine, and takes the peak over -6 to -3 dBFS. One record scatters by about 0.5 dB, and the mean of sixteen by about 0.2 dB, so costs smaller than that cannot be told from zero. The table is one run of `python3 -m model.loop --phases=16` with every error below (commit 2877755, 27 s):

| Error per reversal | Peak SQNR | Cost against the ideal loop |
|---|---|---|
| none | 88.31 dB | |
| leak -7.2e-5 (ff_cold, schematic) | 88.45 dB | within the scatter |
| leak -4.8e-5 | 88.56 dB | within the scatter |
| leak -4.2e-5 (extracted) | 88.48 dB | within the scatter |
| alternating 7.4e-6 | 88.36 dB | within the scatter |
| alternating 1e-5 | 88.27 dB | within the scatter |
| alternating 1.3e-5 (extracted) | 88.37 dB | within the scatter |
| leak 2.2e-3 (first circuit, tt) | 88.26 dB | within the scatter |
| leak 3.2e-3 (first circuit, ff_cold) | 88.10 dB | 0.2 dB |
| alternating 1e-3 | 80.03 dB | 8.3 dB |

The measured errors therefore cost nothing that the loop can show, while an alternating error of 1e-3 would have taken 8 dB, which is why the model carries both parts. These are figures of the ideal loop with one error added. The modulator model (`model/modulator.py`) takes both parts from settle on the extracted integ1 at each corner, together with every other block's parameters.
