# gulchop

gulchop is the sensor ADC of a mixed-signal microcontroller on IHP SG13G2: a chopper-stabilized, fully differential, second-order switched-capacitor delta-sigma modulator clocked at 5.12 MHz, followed by a sinc3 decimator that gives 22-bit words at 40 kS/s (OSR 128, 20 kHz band). Only the first integrator is chopped, at half the sampling rate, so its offset and 1/f noise leave the baseband where bridges and thermocouples put their signal. The analog core runs from AVDD (3.0 to 3.6 V) on the kit's sg13_hv devices, and the bitstream leaves through level shifters into the 1.2 V DVDD domain. The first integrator is drawn, and every bench that holds it simulates its extracted netlist.

```
             REFP/REFN                x2 (resonator Cg)
                 |                   +----------------------------+
VINP/VINN -> [integ1: Cs1 -> chop -> OTA1 -> chop, Ci1] --x1--> [integ2: Cs2, Cd2, OTA2, Ci2] --x2--> [comparator] --bit--> [levelshift] --> BIT, DCLK --> [sinc3] --> data[21:0], valid
                 ^                              ^                             strobe |
                 +-------- DAC select (bit) ----+-----------------------------------+
CLK --> [clkgen: ph1, ph1e, ph2, ph2e, input and output chopper phases, DAC select, strobe, DCLK]      IBIAS --> [bias: mirrors, cascode biases, VCMI, VCMO] --> [gaterail: VGATE for ph1e, VCHOP for the input chopper]
```

## Results

Since the run below, the design changed: the ph1e reset switches and the input chopper take their gates from two rails one replica Vgs above VCMI (`spice/gaterail.spice`), OTA1 carries 1.2 times its currents so that settle holds from 9 to 11 uA of IBIAS, and the integrator benches and the model run on clkgen's timing at their own corner (`benches/clock_timing.txt`, `make phases`). Settle then reads 105.0 uV at ss_hot with 9 uA and 52.3 uV with 10 uA (signoff sim of c3e3057, extracted integ1), OTA1's margin between the phases 61.0 degrees at the ss_bcs_hot crossing (loops, schematic), and the output chopper's non-overlap at least 0.74 ns (a new project row). The offset at ff_hot_high is not yet within its 20 % margin (pending: offset_worst_supply), and the table below has not been rerun on commit 69d4954, except its Analog power row, which comes from the local `.ci/run` of commit 8a804c2 on a clean clone (see Run time).

The figures below, all but the Analog power row, come from one local run of `.ci/run` on a clean clone of commit 3b170ab (2026-12-23, empty HOME, 8-core AMD EPYC at 2.45 GHz, nothing else running), in which both configurations read `SIGNOFF PASS`. The commits from 3b170ab to 5069cba change only documents, the pending list, the pictures, the records and comments; a second clean-clone run of commit 5069cba gave the same figures (see Run time). Each row holds at every corner (tt, ss_hot, ff_cold, ss_cold) unless it names one, and the margin is taken at the worst corner. The source says how the figure was made: the model (`model/modulator.py`, with its parameters from block simulations at the same corner on integ1's extracted layout and the other blocks' schematics), the transistors with integ1 as its extracted layout (each run's cells.spice holds Magic's extraction of integ1, although signoff's own table for this configuration, whose kind is models, labels every row "schematic"), the schematic alone, or the logic. Where a figure scatters, the last column but one gives its 1 sigma.

| Row | Limit | Worst figure | Where | Margin | Scatter | Source |
|---|---|---|---|---|---|---|
| Peak SNDR in 20 kHz near -4 dBFS, peak of the 16-phase means at -6 to -3 dBFS | at least 85 dB | 86.73 dB | ss_hot (86.81 to 87.29 dB elsewhere) | 1.73 dB | 0.08 dB (standard error of the mean) | model |
| Input-referred noise, 10 Hz to 20 kHz, inputs shorted, 105 C (estimate) | at most 15 uVrms | 11.40 uVrms | ff_cold (10.41 to 10.86 elsewhere) | 3.60 uVrms | | model (model_noise) |
| Ones-density error at +0.5 V DC, 256 cycles after 32 | at most 1 % | 0.39 % | ss_hot and ff_cold (0 % at tt and ss_cold) | 0.61 % | one bit of 256 is 0.39 % | transistors, extracted integ1 |
| Model against transistors, ones-density at +0.5 V DC | at most 1 % | 0.78 % | ff_cold (0.39 % at tt and ss_hot, 0 % at ss_cold) | 0.22 % | one bit of 256 is 0.39 % | model and transistors, extracted integ1 |
| Ones-density error at -0.8 V DC, tt | at most 1.5 % | 0.16 % | tt | 1.34 % | | transistors, extracted integ1 |
| Peak integrator output at -0.8 V DC, at the sampling instants, tt | at most 1.2 V | 0.73 V | tt | 0.47 V | | transistors, extracted integ1 |
| Start-up, OTA output common mode against VCMO at cycle 32 | at most 50 mV | 20.5 mV | ff_cold (8.0 to 11.1 mV elsewhere) | 29.5 mV | | transistors, extracted integ1 |
| Analog power, AVDD and reference, tt | at most 2.4 mW | 2.33 mW | tt (2.05 to 2.63 mW at the other corners), local `.ci/run` of commit 8a804c2 | 0.07 mW | | transistors, extracted integ1 |
| Settling of integ1 with integ2 as load, 80 ns after a 0.5 V step with a chopper reversal | at most 200 uV | 179.4 uV | ss_hot (0.12 to 9.9 uV elsewhere) | 20.6 uV | numerical: about 1.3 uV low at trapezoidal 1 ns steps | transistors, extracted integ1, in both configurations |
| Residual offset of integ1, mean +/- 3 sigma of 20 mismatch samples | within +/-150 uV | -92.6 to +81.8 uV (mean -5.4 uV) | tt | 57.4 uV | sigma 29.1 uV over the samples | transistors, extracted integ1 |
| OTA1 differential / common-mode phase margin, worse of ph2 and between the phases | at least 60 / 45 deg | 65.2 / 91.2 deg | ss_hot / ff_cold | 5.2 / 46.2 deg | | OTA1's schematic in integ1's switch subcircuits |
| OTA2 differential / common-mode phase margin | at least 60 / 45 deg | 67.6 / 76.0 deg | ff_cold / ss_cold | 7.6 / 31.0 deg | | schematic |
| Comparator offset, mean +/- 3 sigma of 20 mismatch samples (the project's own row) | within +/-12 mV | -7.77 to +7.65 mV | tt | 4.2 mV | | schematic |
| Decimator bench, failed checks against the Python sinc3 | 0 | 0 | one run | | | logic, Icarus |
| Decimator reset test, unknown outputs | 0 | 0 | one run | | | logic, Icarus |
| Decimator through the OpenROAD flow: routing violations, setup and hold slack at the slow and fast libraries with a 5 % derate | 0, at least 0 ns, at least 0 ns | 0, 16.9 ns, 0.148 ns | one run | 16.9 ns, 0.148 ns | | gate level after routing |
| integ1 drawn: DRC, LVS, settle on the extraction (signoff/gulchop_integ1.toml) | no error, match, 200 uV | 0 errors, match, 179.4 uV | every corner | 20.6 uV | | layout, 222,160 um2, 3.30 pF of wiring |

The stretch rows are missed: the peak SNDR reads 86.73 dB against 90 dB, which the ideal second-order loop (88.3 dB of peak SQNR) cannot reach, and the offset reads -92.6 to +81.8 uV against +/-50 uV. The comparator row is the project's own: its offset reaches the modulator input as 3.2e-3 of itself through the resonator. The modulator's total input offset, integ1's residual plus that share, is -96 to +85 uV (mean -5.6 uV) at 3 sigma at tt, over the 50 uV that the plan aims at (see Offset below).

The SNDR figure is the peak over -6 to -3 dBFS of the mean over sixteen starting phases at each level, so its scatter is the standard error of that mean, 0.08 to 0.12 dB. The margin at ss_hot is 1.73 dB over the specification's 85 dB, and 0.23 dB over the 86.5 dB that the design aims at, about 3 times that scatter. It comes from the dummy pair Cd, which takes the signal out of the reference pins' charge, from the noise estimate that counts the ph2 switches once (10.41 uV at ss_hot and 105 C against 11.86 uV before, `doc/noise_estimate.md`), and from OTA1's degenerated current sources (`doc/ota1_noise.md`). The agreement row holds by 0.22 %, which is less than the 0.39 % of one bit of the 256 counted: at ff_cold the model reads one bit above the ideal 0.75 and the transistors one bit below, so a single bit more in either would miss it (pending: agreement_margin). The planted faults were all caught in the same run: the bias diode's width (settle reads 68.7 uV to 9.96 mV, over the limit at three corners), integ1's capacitor unit (noise 19.1 to 20.7 uVrms), the decimator's valid count (14 failed checks), and the layout's crossed Cs1 unit and the left-plate switch widths (both LVS mismatches). The settle figure comes from trapezoidal steps of at most 1 ns, which on the earlier layout read 1.3 uV under the figure of smaller steps; gear at 1 ns, which the bench used before, read 7 uV (4 %) low there, so the earlier layout's CI figure of 177.0 uV stood for about 184 uV (`doc/simulation_time.md`).

![Modulator at tt](doc/modulator_tt.png)

The plot shows the tt run of the modulator bench in the CI run above, with the extracted integ1: the integrator outputs at the sampling instants, and the running ones-density of the counted cycles against the ideal 0.75. `model/plot.py` made it from that run's waveforms, and `make` makes the same plot under build/.

`signoff/pending` lists every open item with its reason, and CI prints it. No row of the specification is on it. It holds the cascade stage, which is not designed yet, the design items that miss the plan's aims (the total offset, the agreement row's margin, the stretch SNDR and the simulation time), the review findings whose runs are still to be made (each corner's clock timing, the offset at the worst supply, the bias current's tolerance and the comparator's kick on x2), and the two places where a block simulation uses OTA1's schematic rather than the extracted integ1 (loops, and the model's finite gain and the ph2 noise across Cs1 that come from it).

## Set-up

The project needs ngspice, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, Icarus Verilog, Yosys and OpenROAD with the kit's OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb), and the `signoff` command, which is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

```
make          # draws integ1, then the modulator at tt: figures in build/modulator/figures.txt, plot in build/modulator/modulator.png
make test     # the Python tests, then signoff run on every configuration in signoff/
```

`make corners` runs every row at every corner outside CI, `make crossings` runs each block's bench at the crossings of the ranges (`doc/crossings.md`), `make records` runs the model's longer records and redraws the datasheet's curves (`doc/records.md`, about 20 CPU minutes and 6 minutes of wall time with the model benches of the four corners), `make flow` takes the decimator through the OpenROAD flow under build/flow, and `make layout-plot` redraws `doc/integ1_layout.png`. CI runs `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`. The datasheet is `doc/datasheet.md`.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VINP, VINN | in | AVDD | Differential input, +/-1 V full scale around 1.65 V. Each pin draws 2 Cs1 (VIN - Vcm) a cycle, a differential input resistance of about 98 kohm, so a source of R a pin gives a gain error of about -2R/98 kohm (-0.2 % at 100 ohm) |
| REFP, REFN | in | AVDD | Reference, 2.15 V and 1.15 V (1.0 V differential). The source must be at most 10 ohm a pin with at least 100 nF of decoupling. Cs1 and its dummy pair Cd draw 2 Cs1 (VREF - Vcm) a cycle from each pin, about 10 uA, which depends neither on the input nor on the bit |
| IBIAS | in | AVDD | 10 uA sunk into the pin, +/-10 % (9 to 11 uA) |
| CLK | in | AVDD | 5.12 MHz, AVDD CMOS levels, 50 % duty |
| BIT | out | DVDD | Bitstream, 1 for a positive decision, valid at the rising edge of DCLK |
| DCLK | out | DVDD | 5.12 MHz, rises at the start of ph2 |
| clk, rst_n, bit_in | in | DVDD | sinc3: clock (from DCLK), asynchronous active-low reset, bitstream (from BIT) |
| data[21:0], valid | out | DVDD | sinc3: the unsigned count 2^21 times the ones-density (0x100000 at 0 V), and its one-cycle strobe every 128 clocks, low for the first two words after reset |
| AVDD, DVDD, VSS | supply | | Analog supply, level-shifter and decimator supply, common ground |

## Design

The loop is x1 <- x1 + a1 (u - y) - g x2 and x2 <- x2 + a2 x1 - b2 y, with a1 = a2 = 0.25, b2 = 0.125 and g = 8e-4, in units of the 1.0 V reference. Cs1 (2 pF) takes the input in ph1 and the reference in ph2, so the ones-density does not depend on capacitor matching. Beside it a dummy pair Cd, the same four units a side with its top plates on VSS, samples the crossed input in ph1 and takes the reference through the same DAC select in ph2. Each reference pin then gives 2 Cs1 (VREF - Vcm) a cycle whatever the input and the bit are, where Cs1 alone gave Cs1 (1 - u y) / 2 and the 10 ohm source drooped with the signal. Cd moves no charge into the integrator, so neither the ones-density nor the noise depends on it. The reference_charge bench reads the charge from REFP in one cycle for three input and bit cases: the spread across them fell from 1.062 to 0.0025 pC on the extracted integ1 (tt). The price is an input load of about 98 kohm differential (Ports). The chopper around OTA1 reverses once a period while the summing nodes are isolated, in the gap between the fall of ph1e and the rise of ph2e. The paths bench reads the weights from the charge each path moves: a1 = 0.2494, a2 = 0.2498 and b2 = 0.1247, and g = 8.05e-4 on the schematic and 7.79e-4 on the extracted integ1 (tt; on the extraction a1 = 0.2495, a2 = 0.2498 and b2 = 0.1247, local run of 2026-12-22 on the layout before Cd). With Cd drawn the extracted integ1 reads a1 = 0.2491 and g = 7.70e-4 (local run at tt, a2 and b2 unchanged). The old layout with a 1 ohm input source also reads 0.2491, so the earlier 0.2495 held the input pins' bit-dependent kick that Cd removes.

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | Mirrors from IBIAS, wide-swing cascode biases, VCMO = AVDD/2 from an rhigh string, VCMI (0.3 AVDD, so 0.99 V at 3.3 V) from a pMOS follower trimmed by a slow error amplifier |
| ota1 | spice/ota1.spice | Folded cascode, pMOS input, 160 uA tail, switched-capacitor CMFB with its own diode reference, a lead network (0.4 pF with 2 kohm) on each output, and about 0.3 V of rppd degeneration under the fixed folding sinks, the pMOS sources and the tail, which cuts their noise current to about 0.4 of the plain devices' (`doc/ota1_noise.md`) |
| ota2 | spice/ota2.spice | The same without the lead network, at about a third of the current, with the same degeneration since it shares the bias lines |
| integ1 | spice/integ1.spice, layout/integ1.py | Cs1 4 x 0.5 pF, its dummy pair Cd 4 x 0.5 pF, Ci1 16 x 0.5 pF, Cg 6.4 fF a side (cap_cmim), bottom-plate switches, two transmission-gate choppers on their own phases, ota1 |
| integ2 | spice/integ2.spice | Cs2 0.5 pF, Cd2 0.25 pF, Ci2 2 pF a side, bottom-plate switches, ota2 |
| comparator | spice/comparator.spice | StrongARM latch strobed with ph1 (32u/1.2u input pair), buffered into a NAND SR latch |
| clkgen | spice/clkgen.spice | Non-overlapping ph1 and ph2 with early phases, divide-by-two input chopper phases, output chopper phases two stages behind them, DAC select, strobe and DCLK |
| levelshift | spice/levelshift.spice | Two channels from AVDD to DVDD, hv pull-downs into a cross-coupled lv latch |
| modulator | spice/modulator.spice | The top level, with wire estimates between blocks |

The output chopper breaks 0.44 to 1.0 ns after the input chopper over the corners and crossings, and both remake before PH2E. Opened in the other order, the output gates left their signal-dependent charge on the summing nodes and the reversal integrated it as a leak of 2e-3 of x1. `doc/chopper_error.md` has the mechanism, the figures in both directions and their cost in the sampled loop (`model/loop.py`).

The summing-node switches of integ1 close on ph1e (to VCMI) and ph2e (to the summing node), so at the end of ph2 they open ahead of the DAC switches and the DAC's injection stays on the floating right plate. The ph2e switches are 3.6 um wide, an RC of about 1.2 ns with Cs1, because 1.8 um missed the settle row at ss_hot. The ph1e switches only need to settle within ph1 and are 1.2 um, and the input chopper's gates are 1.5 um. The offset that these switches leave follows the mismatch of their gate area and grows with their width, while the chopper's gates also set a pole with OTA1's inputs (`doc/failures.md`). VCMI follows the supply at 0.3 AVDD (0.90 V at 3.0 V, 1.08 V at 3.6 V) rather than sitting at a fixed 1.0 V. The resonator costs DC accuracy, as the loop no longer has infinite gain at DC: the model reads a gain error of about -5e-4 and an INL of about 120 uV over +/-0.8 V at every corner (`doc/records.md`).

Between the phases only Ci1 closes OTA1's loop, and its crossover then comes near the pole of the input chopper's gates with the input pair's gate capacitance. The lead network on OTA1's outputs keeps that margin at 66.5 degrees or more at the corners and 62.1 at the crossings, at a fifth of OTA1's ph2 bandwidth. No block has a self-biased loop, so none needs a start-up circuit. The feedback loops are the two OTAs' differential and common-mode loops, whose phase margins are rows of the specification, and the VCMI regulator, whose margin the loops bench prints for information.

## Offset

The offset row judges integ1 alone: its drift over 256 cycles with the inputs shorted, referred to the input. What the chopper does not remove is the charge that the summing-node switches and the input chopper's gates inject, on the P and N sides alike but for their mismatch. Short runs that gave one device at a time one sigma of the kit's mismatch found that the mismatch of the gate area counts most, in the ph2e pair, the input chopper and the ph1e pair in that order, which is why the last two are as narrow as OTA1's margin and ph1's settling allow. The mean of the 20 samples is -5.4 uV with a sigma of 29.1 uV. With the switches and OTA1's sources and tail in more fingers it read -18.9 uV with a sigma of 27.6 uV, and before the dummy pair Cd and OTA1's degeneration +23.4 uV with a sigma of 37.4 uV, and the extracted nominal run moved from +10.3 to -14.9 uV when Cd was drawn, for a reason that short diagnostic runs did not find (`doc/failures.md`). Note that new devices change which mismatch draw each device gets, so the samples of the two netlists do not pair up. The grounded riser shields took the extracted nominal run from +38 to +9 uV, before the switches were narrowed. The comparator's offset Vc adds to the modulator's input offset, because with g the loop has no pole at DC: on average u - y = (g/a1) x2, so Vc appears at the input as 3.2e-3 Vc, unchopped. The comparator's 20-sample offset is -7.8 to +7.6 mV at 3 sigma, so its share is about 25 uV, and the modulator's total input offset is -96 to +85 uV (mean -5.6 uV, the two sigmas added in quadrature). That total misses the 50 uV aim, and the pending row modulator_offset lists the attempts. The offset row is judged at tt alone, and the worst supply (3.6 V, where the switches' overdrive and their charge are largest) has no run yet (pending: offset_worst_supply).

## Layout

![integ1 layout](doc/integ1_layout.png)

`layout/integ1.py` draws integ1 with the kit's PCells in one klayout.db script (`make layout` writes build/gds/integ1.gds). OTA1's input pair is interdigitated ABBA ABBA in four parts a side with dummies at the ends, and the OTA core is mirrored about the tail. Both choppers stand mirrored next to the risers. Ci1 stands in eight columns of four units, P N N P N P P N, so that both sides share one centroid and meet the dummies alike, with Cs1 in one common-centroid row above it and Cd in the same column order one row above Cs1, dummy units round them, and Cg, the CMFB and lead capacitors in twins beside them. OTA1's degeneration resistors stand in its nMOS row. Each finger of a drawn device is a device of its own in the extraction, and every bench that holds integ1 pays for each, so the plate switches' pMOS and the output chopper's nMOS are one finger, the output chopper's pMOS two with the integrator output outside, and OTA1's pMOS sources one and its tail two; the devices on the folding nodes and the cascodes keep theirs. The extraction holds 119 MOS devices, and the ties stand as tall as their row's tallest finger. The block covers 222,160 um2 and its extracted wiring is 3.30 pF (with the shields), against 210,604 um2 and 3.25 pF with 147 devices, and 166,263 um2 and 2.52 pF before Cd and the degeneration. The riser and bus order keeps the nets that float during a reversal away from those that the reversal swaps, which took the extracted alternating part of the chopper error from 8.7e-4 to about 1e-5. With the present layout settle reads 7.7e-6 to 9.5e-6 for it at the four corners, within the plan's aim of 1e-5, and -3.1e-5 to -4.2e-5 for the leak. Each pair of twin risers stands between two grounded Metal4 shields: without them the RIGHTN riser ran beside SUMP's for the height of the block (2.3 fF against 0.41 fF for their twins), and the extracted integ1 read a systematic offset of +38 uV where the schematic reads 0 (`doc/failures.md`).

signoff/gulchop_integ1.toml judges the drawn block alone: DRC on the kit's KLayout deck, LVS with Magic and Netgen, extraction, and settle at every corner on the extracted netlist. In signoff/gulchop.toml integ1 is a leaf cell with its layout, so the modulator, settle and offset benches all simulate the extraction. loops still simulates OTA1's schematic, because the drawn block cannot be broken open at OTA1's inputs.

## Model

`model/modulator.py` is the loop as built, sample by sample, in units of the 1.0 V reference. Its parameters come from block simulations that the `model` bench runs at the same corner through the sign-off netlists (`model/blocks.py`): the capacitor ratios a1, a2, b2 and g from AC runs of the kit's cap_cmim sizes, each OTA's DC gain against its output from loops, and the ph2 .noise across Cs1 and across Cs2 with Cd2, the slew rate, time constant and both parts of the chopper reversal error from settle on the extracted integ1, and the comparator's offset and hysteresis from comparator_decision. With them the model carries each integrator's finite-gain leak and gain error, the slewing and exponential tail of integ1's step at the end of ph2, the chopper error, the noise estimate below as seeded input noise, and the reference pins' 10 ohm and 100 nF with the charge that each pin gives a cycle, Cs1 (1 - u y) / 2 from Cs1 and Cd (1 + u y) / 2 from the dummy pair, which together no longer depend on the signal.

The noise row reads the model_noise bench, which runs only the capacitors and loops at the corner and 105 C. Its estimate is the root sum square of three terms: ph1 kT/C of Cs1, 2kT/(Cs1 OSR); the ph2 .noise of the differential voltage across Cs1, which holds OTA1 and the ph2 switches once, taken at its fs/2 value below fs/2 (where the chopper moves the 1/f part) and integrated whole to 10 GHz, over OSR; and integ2's kT/C and ph2 noise through the first integrator (`doc/noise_estimate.md` has the terms against the earlier estimate). The model bench computes the same terms at its own corner. Its SNDR figure is the peak over -6 to -3 dBFS of the mean over sixteen starting phases of the sine at each level, with that mean's standard error beside it (sndr_peak_scatter_db), at a fixed seed. The bitstream's in-band noise with shorted inputs also holds dithered quantization noise, so the bench prints it for information only. The modulator bench runs the model after its own transistor run, from the same start and input, for the agreement row, and its transistor figures come out before the model part starts.

`model/spectrum.py` reads SNDR, in-band noise and density from a bitstream with numpy and scipy, and checks the fundamental against the known input in sign and amplitude. `tests/test_spectrum.py` holds it to a clean sine of known SNDR, a flipped sign, a halved reference, and truncated and garbled streams (`tests/cases/`). `make records` runs the longer records at every corner: SNDR against level, the DC transfer with and without the resonator (gain error -290 to -353 ppm and INL 94.7 to 101.5 uV over +/-0.8 V with g, finding 9 of the design review, records of commit ed1dad0), a 2^19-sample spectrum and the cost of the reference source at the worst corner (`doc/records.md`).

## Decimator

`rtl/sinc3.sv` has three 22-bit integrators at the bit rate and three combs every 128 clocks, in wrap-around arithmetic. The word is the unsigned count 2^21 times the ones-density, so 0x100000 is 0 V, and valid stays low for the first two words after reset because their windows reach back before it. `tests/decimator/sinc3_bench.py` is a self-checking cocotb bench in Icarus that compares every word with `model/sinc3.py` on bitstreams of the sampled loop (`model/loop.py`): all zeros, all ones, half, a sine at -4 dBFS and a reset in mid-stream. `tests/decimator/reset_tb.sv` fails on any unknown output after reset. `flow/run.sh` takes the block through the kit's stock OpenROAD flow with the slow and fast libraries and a 5 % derate, and reads the routing violations and the worst slacks (`flow/constraint.sdc` budgets bit_in half a DCLK period after the rising edge, with 20 ns either side).

## Benches

| Bench | What it does | Figures |
|---|---|---|
| modulator | Whole modulator from a supply ramp at +0.5 V DC, 32 cycles of settling then 256 counted, bits read after the level shifter, then the block simulations and the model from the same start and input | density_error_pct, power_mw, cm_error_mv, density_diff_pct |
| modulator_minus | The same at -0.8 V DC | density_error_pct, peak_swing_v (at the falling edges of ph1e and ph2e) |
| settle | integ1 loaded by integ2, the largest step (u = +1, y = -1) in a ph2 that also reverses the chopper, between two blocks that reverse the chopper in both directions | error_uv at 80 ns against the output after a 400 ns hold; chop_leak and chop_alternating for information |
| offset | integ1 alone, inputs shorted, REFP = REFN, drift over 256 cycles referred to the input | offset_uv |
| loops | AC loop gains of both OTAs with integ1's and integ2's own switches and real loads, in ph2 and between the phases (Middlebrook injection) | ota1_pm_deg, ota1_cm_pm_deg, ota2_pm_deg, ota2_cm_pm_deg, each the worse of the two states |
| comparator_decision | Trip point after either decision by bisection, then the delay for 1 mV either side of it | offset_mv, hysteresis_mv, decision_max_ns |
| model | Block simulations at the corner (capacitors, loops, settle on the extracted integ1, comparator_decision), then the model: SNDR at -6 to -3 dBFS at sixteen phases of a 2^17-sample sine | sndr_peak_db and sndr_peak_scatter_db; the noise terms, bitstream_noise_uvrms and the model's parameters for information |
| model_noise | Capacitors and loops at the corner, then the noise estimate | noise_uvrms, with its three terms |
| decimator | The cocotb bench and the reset test in Icarus | failures, unknown_outputs |
| flow | sinc3 through the OpenROAD flow, then static timing at the slow and fast libraries with a 5 % derate | route_violations, setup_slack_ns, hold_slack_ns |
| offset_frozen, paths, bias_op, clkgen_phases, levelshift_delay, ota1_noise, reference_charge | Block benches, run by hand | Drift with the chopper held, path weights, bias levels, phase and chopper timing with the divider's floating node, level-shifter delay, each device group's share of OTA1's noise (`doc/ota1_noise.md`), the charge that integ1 draws from each reference pin in one cycle for three input and bit cases |

The modulator benches drive the inputs through 100 ohm and 1 nF, the reference through 10 ohm and 100 nF, AVDD through 0.5 ohm with 100 nF, IBIAS as 10 uA with 10 Mohm and 1 pF across it, and CLK through 100 ohm with 1 ns edges. The bitstream is read at the DVDD outputs, loaded by standard cells of the decimator's kind. They run trapezoidal steps at reltol=3e-4 with KLU, and bench-only sources put time-step breakpoints just after every clock edge. Without them a long step across a clock-generator edge could make the PSP model return NaN, and ngspice would stop with "timestep too small" (`doc/simulation_time.md`). settle, offset and offset_frozen take their phases from one generated deck (`benches/phases.py`) with clkgen's timing at tt, and ramp their supplies from zero so that every node starts defined. settle and offset take trapezoidal steps at reltol=1e-4, settle with a largest step of 1 ns: gear at 1 ns read settle's residual 4 % low, and over 256 cycles trapezoidal steps keep six offset samples within 0.35 uV of gear at the same tolerance and nearer to gear at 3e-5 (`doc/simulation_time.md`). `model/post.py` computes the figures of the modulator benches from the deck's waveforms, and `tests/test_measure.py` and `tests/test_loop.py` check the measurement code on inputs with known answers.

## Run time

The last full run of `.ci/run` was on a clean clone of commit ad4be46, with an empty HOME and the shared documents beside it, on this 8-core AMD EPYC at 2.45 GHz with no other load, 2026-12-24. It took 65.5 minutes of wall time and 484.9 CPU minutes in all (user and system time of every process it started, read with `/usr/bin/time -v`), and `make test` took 65 of those minutes; both configurations read `SIGNOFF PASS`. The run before it, of commit 8a804c2 (the same circuits and benches; the commits since change only documents and the pending list), took 63.3 and 466.6 minutes, so the two bracket the machine's scatter. That is about twice the 32.7 and 242.5 minutes of the clean-clone run of commit 5069cba. Most of the rise is in the offset row: each of its 20 samples took 13.4 to 14.3 minutes, against 5.0 to 6.2 in the run of 3b170ab, and each whole-modulator run took 25.2 to 27.9 minutes and modulator_minus 22.2, against 20.6 to 23.6 and 19.4 (wall minutes from each run folder's creation to its last written file, with eight runs sharing the eight cores). OTA1's higher currents, the gate rails and each corner's clock timing came in between. No timed run has yet shown which of them slowed the offset bench. One likely cause was counted, not timed: the offset bench's generated phases now hold 280 distinct PWL corners in each repeat of two clock periods, against 41 in the phases of 3b170ab. The new phases shape each edge from clkgen's own timing, so their corners do not fall together. The aims are at most 30 minutes on 8 cores, at most 75 minutes on an 8-core machine at 2.0 GHz (about 40 minutes on this one), and at most 160 CPU minutes. A clean-clone run of commit 39a426b took 108.0 minutes and 688.6 CPU minutes on an 8-core AMD EPYC at 2.0 GHz, 1.8 times the 61.5 and 379.3 of commit 3beb2ef on this machine, so the runs of 8a804c2 and ad4be46 would take about 114 to 118 minutes there, over the 75-minute aim and close to CI's 120-minute limit. They miss all three aims, and a 2-core machine at 2.0 GHz would need about 420 to 440 minutes, over CI's 120-minute limit; the pending row simulation_time carries those misses.

Where the time goes in the run of 3b170ab, in wall minutes of each run read from its files. Eight runs shared the eight cores for most of the run, and both configurations ran side by side.

| Bench | Runs in CI | Minutes a run | Minutes in all |
|---|---|---|---|
| offset (integ1 alone, extracted, 272 cycles) | 20 mismatch samples at tt | 5.0 to 6.2 | 105 |
| modulator (whole modulator, extracted integ1, 288 cycles, then the model) | 4 corners | 20.6 to 23.6 | 89 |
| modulator_minus | tt | 19.4 | 19 |
| comparator_decision | 20 mismatch samples at tt | 0.6 to 0.7 | 12 |
| model (block simulations and the model) | 4 corners | 2.1 to 2.8 | 10 |
| settle, in each of the two configurations, and under the planted bias fault | 12 runs | 0.9 to 2.7 | 19 |
| flow (two threads) | once | 2.7 | 3 |
| model_noise, and under the planted capacitor-unit fault | 8 runs | 0.3 to 0.4 | 3 |
| loops, decimator and its fault, DRC, LVS, extraction, Python tests | | | about 3 |

What each change did. The first rows are against the run of 3beb2ef (61.5 wall and 379.3 CPU minutes on this machine), the last ones against the run of 6efb236 (49.1 and 364.5):

| Change | Effect |
|---|---|
| Locked rows in the order longest bench first, so the four whole-modulator runs start at once | The wall time is now about the CPU total over eight cores, since the long runs no longer start late |
| Noise row on its own bench (model_noise: capacitors and loops only) | The model bench no longer runs again at 105 C, and the planted noise fault reruns 0.4 minutes a corner instead of 4 to 5: about 34 CPU minutes saved |
| Both configurations side by side in `make signoff` | The drawn block's configuration (about 4 minutes) no longer waits for the other one |
| OTA1 with fewer and wider fingers (162 to 129 extracted MOS devices before Cd) | Cd's eighteen new fingers and OTA1's resistors took the saving back: two offset samples run side by side took 7.3 minutes against 7.2 before (local runs at tt) |
| Model bench at sixteen phases a level | 13 seconds more a corner |
| KLU in the offset bench (tried, not kept) | Two samples at tt had not finished after 20 minutes against 7.2 for the bench's Sparse solver |
| The model's settle block runs its transient once (it ran twice) | 84 s against 166 s at ss_hot, in each model and modulator run |
| The comparator's bisection trials at a largest step of 2 ns (0.2 ns before), the same figures | 38 to 44 s a sample against 74 s |
| The switches and OTA1's sources and tail in fewer fingers (147 to 119 extracted MOS devices) | 74.9 s against 80.3 s for a 48-cycle offset run (11 % in a copy of the old extraction with a larger set merged, the folding-node sinks among them) |
| Trapezoidal steps in the offset bench | 12 to 16 % less than gear in a loaded batch of six samples, 22 % in an idle 48-cycle run |
| Trapezoidal steps of at most 1 ns in settle (a truer figure, see Results) | 68 s against 84 s at ss_hot |
| Grounded Metal4 strips between the tracks and the risers (tried on a copy, not kept) | The extraction kept 1,446 or 1,177 of its 1,449 net-to-net capacitors, which are what costs (`doc/simulation_time.md`) |

Together the last changes took CI from 49.1 to 34.7 wall minutes and from 364.5 to 253.8 CPU minutes. The offset row is still the largest part, 20 samples of 272 cycles on the extraction. A copy of the extraction with every net-to-net capacitor moved to VSS ran the offset deck 34 % faster, and one with no parasitic capacitors at all 32 %, so the cost lies in the sparse matrix that Magic's coupling capacitors fill, between nets that the riser bus and the gate buses bring within its 8 um side halo. Of each whole-modulator run the model part takes 1.9 to 2.6 minutes and the transistor part 18.7 to 21.3.

## Tree

| Folder | Holds |
|---|---|
| spice/ | One block a file |
| layout/ | The script that draws integ1, and its plot |
| benches/ | One ngspice deck a bench, the generator of the integrator benches' phases, and the decimator bench's runner |
| model/ | The modulator model and its block simulations, the model and modulator benches, the records, the sampled loop, the sinc3 reference, and the measurement code |
| rtl/ | The sinc3 decimator |
| flow/ | The decimator's OpenROAD flow script, configuration and constraints |
| tests/ | Python tests, decimator/ (cocotb bench and reset test), cases/ (inputs we write; none come from elsewhere), faults/ (planted faults) |
| signoff/ | The configurations, the locked limits and the pending list |
| crossings/ | The configuration with the crossing corners, outside CI |
| doc/ | Datasheet, model records, design review table, failure notes, chopper error, crossings, simulation time, plots |
