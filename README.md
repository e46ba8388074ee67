# gulchop

gulchop is the sensor ADC of a mixed-signal microcontroller on IHP SG13G2: a chopper-stabilized, fully differential, second-order switched-capacitor delta-sigma modulator clocked at 5.12 MHz, followed by a sinc3 decimator that gives 22-bit words at 40 kS/s (OSR 128, 20 kHz band). Only the first integrator is chopped, at half the sampling rate, so its offset and 1/f noise leave the baseband where bridges and thermocouples put their signal. The analog core runs from AVDD (3.0 to 3.6 V) on the kit's sg13_hv devices, and the bitstream leaves through level shifters into the 1.2 V DVDD domain. The first integrator is drawn, and every bench that holds it simulates its extracted netlist.

```
             REFP/REFN                x2 (resonator Cg)
                 |                   +----------------------------+
VINP/VINN -> [integ1: Cs1 -> chop -> OTA1 -> chop, Ci1] --x1--> [integ2: Cs2, Cd2, OTA2, Ci2] --x2--> [comparator] --bit--> [levelshift] --> BIT, DCLK --> [sinc3] --> data[21:0], valid
                 ^                              ^                             strobe |
                 +-------- DAC select (bit) ----+-----------------------------------+
CLK --> [clkgen: ph1, ph1e, ph2, ph2e, input and output chopper phases, DAC select, strobe, DCLK]      IBIAS --> [bias: mirrors, cascode biases, VCMI, VCMO]
```

## Results

The figures below come from one local run of `.ci/run` on a clean clone (2026-12-22, commit 6c5d5ef), in which both configurations read `SIGNOFF PASS`. A second full run on a clean clone of commit 3beb2ef, after the later changes to the docs, the records and a default argument of the model's run, gave exactly the same figures and also read `SIGNOFF PASS` (Run time below). Each row holds at every corner (tt, ss_hot, ff_cold, ss_cold) unless it names one, and the margin is taken at the worst corner. The source says how the figure was made: the model (`model/modulator.py`, with its parameters from block simulations at the same corner on integ1's extracted layout and the other blocks' schematics), the transistors with integ1 as its extracted layout (each run's cells.spice holds Magic's extraction of integ1, although signoff's own table for this configuration, whose kind is models, labels every row "schematic"), the schematic alone, or the logic.

| Row | Limit | Worst figure | Where | Margin | Source |
|---|---|---|---|---|---|
| Peak SNDR in 20 kHz near -4 dBFS | at least 85 dB | 85.30 dB | ss_hot (86.06 to 86.61 dB elsewhere) | 0.30 dB | model |
| Input-referred noise, 10 Hz to 20 kHz, inputs shorted, 105 C (estimate) | at most 15 uVrms | 12.44 uVrms | ff_cold (11.86 to 11.99 elsewhere) | 2.56 uVrms | model |
| Ones-density error at +0.5 V DC, 256 cycles after 32 | at most 1 % | 0.39 % | tt and ss_hot (0 % at ff_cold and ss_cold) | 0.61 % | transistors, extracted integ1 |
| Model against transistors, ones-density at +0.5 V DC | at most 1 % | 0.39 % | tt, ss_hot and ff_cold (0 % at ss_cold) | 0.61 % | model and transistors, extracted integ1 |
| Ones-density error at -0.8 V DC, tt | at most 1.5 % | 0.23 % | tt | 1.27 % | transistors, extracted integ1 |
| Peak integrator output at -0.8 V DC, at the sampling instants, tt | at most 1.2 V | 0.70 V | tt | 0.50 V | transistors, extracted integ1 |
| Start-up, OTA output common mode against VCMO at cycle 32 | at most 50 mV | 16.5 mV | ss_hot (10.8 to 16.2 mV elsewhere) | 33.5 mV | transistors, extracted integ1 |
| Analog power, AVDD and reference, tt | at most 2.4 mW | 1.92 mW | tt (1.69 to 2.17 mW at the other corners) | 0.48 mW | transistors, extracted integ1 |
| Settling of integ1 with integ2 as load, 80 ns after a 0.5 V step with a chopper reversal | at most 200 uV | 153.8 uV | ss_hot (0.23 to 5.3 uV elsewhere) | 46 uV | transistors, extracted integ1, in both configurations |
| Residual offset of integ1, mean +/- 3 sigma of 20 mismatch samples | within +/-150 uV | -88.7 to +135.5 uV (mean +23.4 uV) | tt | 14.5 uV | transistors, extracted integ1 |
| OTA1 differential / common-mode phase margin, worse of ph2 and between the phases | at least 60 / 45 deg | 66.5 / 94.1 deg | ss_hot / ff_cold | 6.5 / 49.1 deg | OTA1's schematic in integ1's switch subcircuits |
| OTA2 differential / common-mode phase margin | at least 60 / 45 deg | 68.8 / 78.0 deg | ff_cold / ss_cold | 8.8 / 33.0 deg | schematic |
| Comparator offset, mean +/- 3 sigma of 20 mismatch samples (the project's own row) | within +/-12 mV | -7.77 to +7.65 mV | tt | 4.2 mV | schematic |
| Decimator bench, failed checks against the Python sinc3 | 0 | 0 | one run | | logic, Icarus |
| Decimator reset test, unknown outputs | 0 | 0 | one run | | logic, Icarus |
| Decimator through the OpenROAD flow: routing violations, setup and hold slack at the slow and fast libraries with a 5 % derate | 0, at least 0 ns, at least 0 ns | 0, 16.9 ns, 0.148 ns | one run | 16.9 ns, 0.148 ns | gate level after routing |
| integ1 drawn: DRC, LVS, settle on the extraction (signoff/gulchop_integ1.toml) | no error, match, 200 uV | 0 errors, match, 153.8 uV | every corner | 46 uV | layout, 166,263 um2, 2.52 pF of wiring |

The stretch rows are missed: the peak SNDR reads 85.30 dB against 90 dB, which the ideal second-order loop (88.3 dB of peak SQNR) cannot reach, and the offset reads -88.7 to +135.5 uV against +/-50 uV. The comparator row is the project's own: its offset reaches the modulator input as 3.2e-3 of itself through the resonator. The modulator's total input offset, integ1's residual plus that share, is -92 to +138 uV (mean +23 uV) at 3 sigma, over the 50 uV that the plan aims at (see Offset below).

The SNDR row has a margin of 0.30 dB at ss_hot, while a two-phase mean such as the bench's scatters by about 0.26 dB (1 sigma) with the noise draw. The records at eight phases read 85.54 dB there (`doc/records.md`). The planted faults were all caught in the same run: the bias diode's width (settle reads 1.02 to 1.16 V), integ1's capacitor unit (noise 20.2 to 21.6 uVrms), the decimator's valid count (14 failed checks), and the layout's crossed Cs1 unit and the left-plate switch widths (both LVS mismatches).

![Modulator at tt](doc/modulator_tt.png)

The plot shows the tt run of the modulator bench in the CI run above, with the extracted integ1: the integrator outputs at the sampling instants, and the running ones-density of the counted cycles against the ideal 0.75. `model/plot.py` made it from that run's waveforms, and `make` makes the same plot under build/.

`signoff/pending` lists every open item with its reason, and CI prints it. No row of the specification is on it. It holds the cascade stage, which is not designed yet, the design items that miss the plan's aims (the chopper's alternating error, the total offset, the stretch SNDR and the simulation time), and the two places where a block simulation uses OTA1's schematic rather than the extracted integ1 (loops, and the model's finite gain and OTA1 noise that come from it).

## Set-up

The project needs ngspice, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, Icarus Verilog, Yosys and OpenROAD with the kit's OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt` (numpy, scipy, matplotlib, pytest and cocotb), and the `signoff` command, which is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

```
make          # draws integ1, then the modulator at tt: figures in build/modulator/figures.txt, plot in build/modulator/modulator.png
make test     # the Python tests, then signoff run on every configuration in signoff/
```

`make corners` runs every row at every corner outside CI, `make crossings` runs each block's bench at the crossings of the ranges (`doc/crossings.md`), `make records` runs the model's longer records and redraws the datasheet's curves (`doc/records.md`, about 40 CPU minutes with the model benches of the four corners), `make flow` takes the decimator through the OpenROAD flow under build/flow, and `make layout-plot` redraws `doc/integ1_layout.png`. CI runs `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`. The datasheet is `doc/datasheet.md`.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VINP, VINN | in | AVDD | Differential input, +/-1 V full scale around 1.65 V. Each pin draws 2 Cs1 (VIN - Vcm) a cycle, a differential input resistance of about 98 kohm, so a source of R a pin gives a gain error of about -2R/98 kohm (-0.2 % at 100 ohm) |
| REFP, REFN | in | AVDD | Reference, 2.15 V and 1.15 V (1.0 V differential). The source must be at most 10 ohm a pin with at least 100 nF of decoupling. Cs1 and its dummy pair Cd draw 2 Cs1 (VREF - Vcm) a cycle from each pin, about 10 uA, which depends neither on the input nor on the bit |
| IBIAS | in | AVDD | 10 uA sunk into the pin |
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

The offset row judges integ1 alone: its drift over 256 cycles with the inputs shorted, referred to the input. What the chopper does not remove is the charge that the summing-node switches and the input chopper's gates inject, on the P and N sides alike but for their mismatch. Short runs that gave one device at a time one sigma of the kit's mismatch found that the mismatch of the gate area counts most, in the ph2e pair, the input chopper and the ph1e pair in that order, which is why the last two are as narrow as OTA1's margin and ph1's settling allow. The mean of the 20 samples is +23 uV, where the schematic's nominal run reads 0 and its 20 samples (with the earlier switch sizes) averaged +2 uV, so most of it comes with the layout; the grounded riser shields took the extracted nominal run from +38 to +9 uV, before the switches were narrowed (`doc/failures.md`). The comparator's offset Vc adds to the modulator's input offset, because with g the loop has no pole at DC: on average u - y = (g/a1) x2, so Vc appears at the input as 3.2e-3 Vc, unchopped. The comparator's 20-sample offset is -7.8 to +7.6 mV at 3 sigma, so its share is about 25 uV, and the modulator's total input offset is -92 to +138 uV (mean +23 uV). That total misses the 50 uV aim, and the pending row modulator_offset lists the attempts.

## Layout

![integ1 layout](doc/integ1_layout.png)

`layout/integ1.py` draws integ1 with the kit's PCells in one klayout.db script (`make layout` writes build/gds/integ1.gds). OTA1's input pair is interdigitated ABBA ABBA in four parts a side with dummies at the ends, and the OTA core is mirrored about the tail. Both choppers stand mirrored next to the risers. Ci1 stands in eight columns of four units, P N N P N P P N, so that both sides share one centroid and meet the dummies alike, with Cs1 in one common-centroid row above it, dummy units round both, and Cg, the CMFB and lead capacitors in twins beside them. The block is 353.8 x 470.0 um and its extracted wiring is 2.5 pF (with the shields). The riser and bus order keeps the nets that float during a reversal away from those that the reversal swaps, which took the extracted alternating part of the chopper error from 8.7e-4 to about 1e-5. Each pair of twin risers stands between two grounded Metal4 shields: without them the RIGHTN riser ran beside SUMP's for the height of the block (2.3 fF against 0.41 fF for their twins), and the extracted integ1 read a systematic offset of +38 uV where the schematic reads 0 (`doc/failures.md`).

signoff/gulchop_integ1.toml judges the drawn block alone: DRC on the kit's KLayout deck, LVS with Magic and Netgen, extraction, and settle at every corner on the extracted netlist. In signoff/gulchop.toml integ1 is a leaf cell with its layout, so the modulator, settle and offset benches all simulate the extraction. loops still simulates OTA1's schematic, because the drawn block cannot be broken open at OTA1's inputs.

## Model

`model/modulator.py` is the loop as built, sample by sample, in units of the 1.0 V reference. Its parameters come from block simulations that the `model` bench runs at the same corner through the sign-off netlists (`model/blocks.py`): the capacitor ratios a1, a2, b2 and g from AC runs of the kit's cap_cmim sizes, each OTA's DC gain against its output from loops, and the ph2 .noise across Cs1 and across Cs2 with Cd2, the slew rate, time constant and both parts of the chopper reversal error from settle on the extracted integ1, and the comparator's offset and hysteresis from comparator_decision. With them the model carries each integrator's finite-gain leak and gain error, the slewing and exponential tail of integ1's step at the end of ph2, the chopper error, the noise estimate below as seeded input noise, and the reference pins' 10 ohm and 100 nF with the charge that each pin gives a cycle, Cs1 (1 - u y) / 2 from Cs1 and Cd (1 + u y) / 2 from the dummy pair, which together no longer depend on the signal.

The noise row reads the model_noise bench, which runs only the capacitors and loops at the corner and 105 C. Its estimate is the root sum square of three terms: ph1 kT/C of Cs1, 2kT/(Cs1 OSR); the ph2 .noise of the differential voltage across Cs1, which holds OTA1 and the ph2 switches once, taken at its fs/2 value below fs/2 (where the chopper moves the 1/f part) and integrated whole to 10 GHz, over OSR; and integ2's kT/C and ph2 noise through the first integrator (`doc/noise_estimate.md` has the terms against the earlier estimate). The model bench computes the same terms at its own corner. Its SNDR figure is the peak over -6 to -3 dBFS of the mean over sixteen starting phases of the sine at each level, with that mean's standard error beside it (sndr_peak_scatter_db), at a fixed seed. The bitstream's in-band noise with shorted inputs also holds dithered quantization noise, so the bench prints it for information only. The modulator bench runs the model after its own transistor run, from the same start and input, for the agreement row, and its transistor figures come out before the model part starts.

`model/spectrum.py` reads SNDR, in-band noise and density from a bitstream with numpy and scipy, and checks the fundamental against the known input in sign and amplitude. `tests/test_spectrum.py` holds it to a clean sine of known SNDR, a flipped sign, a halved reference, and truncated and garbled streams (`tests/cases/`). `make records` runs the longer records at every corner: SNDR against level, the DC transfer with and without the resonator (gain error -479 to -513 ppm and INL 119 to 126 uV over +/-0.8 V with g, finding 9 of the design review), a 2^19-sample spectrum and the cost of the reference source at the worst corner (`doc/records.md`).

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

The modulator benches drive the inputs through 100 ohm and 1 nF, the reference through 10 ohm and 100 nF, AVDD through 0.5 ohm with 100 nF, IBIAS as 10 uA with 10 Mohm and 1 pF across it, and CLK through 100 ohm with 1 ns edges. The bitstream is read at the DVDD outputs, loaded by standard cells of the decimator's kind. They run trapezoidal steps at reltol=3e-4 with KLU, and bench-only sources put time-step breakpoints just after every clock edge. Without them a long step across a clock-generator edge could make the PSP model return NaN, and ngspice would stop with "timestep too small" (`doc/simulation_time.md`). settle, offset and offset_frozen take their phases from one generated deck (`benches/phases.py`) with clkgen's timing at tt, and ramp their supplies from zero so that every node starts defined. `model/post.py` computes the figures of the modulator benches from the deck's waveforms, and `tests/test_measure.py` and `tests/test_loop.py` check the measurement code on inputs with known answers.

## Run time

The last full run of `.ci/run` was on a clean clone of commit 3beb2ef, with an empty HOME, on this machine (8 cores, no other load), 2026-12-22. It took 61.5 minutes of wall time and 379.3 CPU minutes in all (user and system time of every process it started, read with `/usr/bin/time -v`), and gave the same figures as the run of 6c5d5ef in the Results above. The aims are at most 30 minutes on 8 cores and at most 160 CPU minutes, so that a 2-core machine finishes in about 85. This run misses both, by 31.5 minutes and by 219 CPU minutes. A 2-core machine would need about 190 minutes, over CI's 120-minute limit, and a 4-core machine about 95. The pending row simulation_time carries the miss. The earlier run of 6c5d5ef took 61.2 minutes and 342.9 CPU minutes while up to five other processes shared the machine for its first 20 minutes, and the run of efcee80, before the model, the decimator and the flow, took 71.8 minutes and 446.7 CPU minutes.

Where the time goes in the run of 3beb2ef, in wall minutes a run from each run's files. Eight runs shared the eight cores, and the sum, 378.9 minutes, matches the CPU total:

| Bench | Runs in CI | Minutes a run | Minutes in all |
|---|---|---|---|
| offset (integ1 alone, extracted, 272 cycles) | 20 mismatch samples at tt | 7.0 to 7.5 | 146 |
| modulator (whole modulator, extracted integ1, 288 cycles, then the model) | 4 corners | 25.1 (ss_hot) to 29.2 (ff_cold), of which the model part 4.5 to 6.1 | 109 |
| model (block simulations and the model) | 4 corners, and each again at 105 C for the noise row | 4.0 to 4.9 | 34 |
| comparator_decision | 20 mismatch samples at tt | 1.2 to 1.6 | 25 |
| modulator_minus | tt | 22.3 | 22 |
| model under the planted capacitor-unit fault | 4 corners at 105 C | 4.1 to 5.2 | 19 |
| settle, in each of the two configurations | 4 corners each | 1.2 to 1.8 | 11 |
| settle under the planted bias fault | 4 corners | 1.7 to 2.0 | 8 |
| flow (two threads) | once | 3.2 | 3 |
| loops, decimator and its fault, DRC, LVS, extraction, Python tests | | | about 2 |

The offset row is the largest part: 20 samples of 272 cycles on the extraction. Its gear steps at reltol=1e-4 are kept because looser settings moved a mismatch sample by up to 5 uV (`doc/simulation_time.md`). The whole-modulator runs take 20.6 to 23.7 minutes for their transistor part, against aims of 15 at tt and 20 at ss_cold. The model bench runs its block simulations again at 105 C for the noise row at every corner, so ss_hot's run at 105 C is made twice, and the modulator bench repeats the model bench's block simulations at its corner for the agreement row.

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
