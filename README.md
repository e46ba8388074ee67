# gulchop

gulchop is the sensor ADC of a mixed-signal microcontroller on IHP SG13G2: a chopper-stabilized, fully differential, second-order switched-capacitor delta-sigma modulator clocked at 5.12 MHz, followed by a sinc3 decimator that will give 22-bit words at 40 kS/s (OSR 128, 20 kHz band). Only the first integrator is chopped, at half the sampling rate, so its offset and 1/f noise leave the baseband where bridges and thermocouples put their signal. The analog core runs from AVDD (3.0 to 3.6 V) on the kit's sg13_hv devices, and the bitstream leaves through level shifters into the 1.2 V DVDD domain. The first integrator is drawn, and every bench that holds it simulates its extracted netlist.

```
             REFP/REFN                x2 (resonator Cg)
                 |                   +----------------------------+
VINP/VINN -> [integ1: Cs1 -> chop -> OTA1 -> chop, Ci1] --x1--> [integ2: Cs2, Cd2, OTA2, Ci2] --x2--> [comparator] --bit--> [levelshift] --> BIT, DCLK --> [sinc3] --> data[21:0], valid
                 ^                              ^                             strobe |
                 +-------- DAC select (bit) ----+-----------------------------------+
CLK --> [clkgen: ph1, ph1e, ph2, ph2e, input and output chopper phases, DAC select, strobe, DCLK]      IBIAS --> [bias: mirrors, cascode biases, VCMI, VCMO]
```

## Results

The figures below come from one local run of `.ci/run` on a clean clone (2026-12-22, commit efcee80). integ1 is its extracted layout in every run that holds it (each run's cells.spice holds Magic's extraction of integ1; signoff's own table for this configuration, whose kind is models, labels every row "schematic"); every other block is its schematic, with junction areas and estimated wire loads. Each row holds at every corner (tt, ss_hot, ff_cold, ss_cold) unless it names one, and the margin is taken at the worst corner.

| Row | Limit | Worst figure | Where | Margin | Netlist |
|---|---|---|---|---|---|
| Ones-density error at +0.5 V DC, 256 cycles after 32 | at most 1 % | 0.39 % | tt and ss_hot (0 % at ff_cold and ss_cold) | 0.61 % | extracted integ1 |
| Ones-density error at -0.8 V DC, tt | at most 1.5 % | 0.23 % | tt | 1.27 % | extracted integ1 |
| Peak integrator output at -0.8 V DC, at the sampling instants, tt | at most 1.2 V | 0.70 V | tt | 0.50 V | extracted integ1 |
| Start-up, OTA output common mode against VCMO at cycle 32 | at most 50 mV | 16.5 mV | ss_hot (10.8 to 16.2 mV elsewhere) | 33.5 mV | extracted integ1 |
| Analog power, AVDD and reference, tt | at most 2.4 mW | 1.92 mW | tt (1.69 to 2.17 mW at the other corners) | 0.48 mW | extracted integ1 |
| Settling of integ1 with integ2 as load, 80 ns after a 0.5 V step with a chopper reversal | at most 200 uV | 153.8 uV | ss_hot (0.23 to 5.3 uV elsewhere) | 46 uV | extracted integ1, in both configurations |
| Residual offset of integ1, mean +/- 3 sigma of 20 mismatch samples | within +/-150 uV | -88.7 to +135.5 uV (mean +23.4 uV) | tt | 14.5 uV | extracted integ1 |
| OTA1 differential / common-mode phase margin, worse of ph2 and between the phases | at least 60 / 45 deg | 66.5 / 94.1 deg | ss_hot / ff_cold | 6.5 / 49.1 deg | OTA1's schematic in integ1's switch subcircuits |
| OTA2 differential / common-mode phase margin | at least 60 / 45 deg | 68.8 / 78.0 deg | ff_cold / ss_cold | 8.8 / 33.0 deg | schematic |
| Comparator offset, mean +/- 3 sigma of 20 mismatch samples (the project's own row) | within +/-12 mV | -7.77 to +7.65 mV | tt | 4.2 mV | schematic |
| integ1 drawn: DRC, LVS, settle on the extraction (signoff/gulchop_integ1.toml) | no error, match, 200 uV | 0 errors, match, 153.8 uV | every corner | | layout, 166,263 um2, 2.52 pF of wiring |
| Peak SNDR, noise, model against transistors | 85 dB, 15 uVrms, 1 % | not built | the model | | |
| Decimator bench, reset test, flow | 0 failures, 0 unknowns, no violation or negative slack | not built | the decimator | | |

The stretch row for the offset (within +/-50 uV) is missed, at -88.7 to +135.5 uV. The comparator row is the project's own: its offset reaches the modulator input as 3.2e-3 of itself through the resonator. The modulator's total input offset, integ1's residual plus that share, is -92 to +138 uV (mean +23 uV) at 3 sigma, over the 50 uV that the plan aims at (see Offset below).

![Modulator at tt](doc/modulator_tt.png)

The plot shows the tt run of the modulator bench in the CI run above, with the extracted integ1: the integrator outputs at the sampling instants, and the running ones-density of the counted cycles against the ideal 0.75. `model/plot.py` made it from that run's waveforms, and `make` makes the same plot under build/.

Rows of the model, the decimator and its flow are open because those parts are not built yet. `signoff/pending` lists every open item with its reason, and CI prints it.

## Set-up

The project needs ngspice, Magic, Netgen and KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE`, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

```
make          # draws integ1, then the modulator at tt: figures in build/modulator/figures.txt, plot in build/modulator/modulator.png
make test     # the Python tests, then signoff run on every configuration in signoff/
```

`make corners` runs every row at every corner outside CI, `make crossings` runs each block's bench at the crossings of the ranges (`doc/crossings.md`), and `make layout-plot` redraws `doc/integ1_layout.png`. CI runs `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VINP, VINN | in | AVDD | Differential input, +/-1 V full scale around 1.65 V |
| REFP, REFN | in | AVDD | Reference, 2.15 V and 1.15 V (1.0 V differential). The source must be at most 10 ohm a pin with at least 100 nF of decoupling, because each pin carries a signal-dependent current of Cs1 fs (1 - u y) / 2 |
| IBIAS | in | AVDD | 10 uA sunk into the pin |
| CLK | in | AVDD | 5.12 MHz, AVDD CMOS levels, 50 % duty |
| BIT | out | DVDD | Bitstream, 1 for a positive decision, valid at the rising edge of DCLK |
| DCLK | out | DVDD | 5.12 MHz, rises at the start of ph2 |
| AVDD, DVDD, VSS | supply | | Analog supply, level-shifter and decimator supply, common ground |

## Design

The loop is x1 <- x1 + a1 (u - y) - g x2 and x2 <- x2 + a2 x1 - b2 y, with a1 = a2 = 0.25, b2 = 0.125 and g = 8e-4, in units of the 1.0 V reference. Cs1 (2 pF) takes the input in ph1 and the reference in ph2, so the ones-density does not depend on capacitor matching. The chopper around OTA1 reverses once a period while the summing nodes are isolated, in the gap between the fall of ph1e and the rise of ph2e. The paths bench reads the weights from the charge each path moves: a1 = 0.2494, a2 = 0.2498 and b2 = 0.1247, and g = 8.05e-4 on the schematic and 7.79e-4 on the extracted integ1 (tt; on the extraction a1 = 0.2495, a2 = 0.2498 and b2 = 0.1247, local run of 2026-12-22 on the present layout).

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | Mirrors from IBIAS, wide-swing cascode biases, VCMO = AVDD/2 from an rhigh string, VCMI (0.3 AVDD, so 0.99 V at 3.3 V) from a pMOS follower trimmed by a slow error amplifier |
| ota1 | spice/ota1.spice | Folded cascode, pMOS input, 160 uA tail, switched-capacitor CMFB, and a lead network (0.4 pF with 2 kohm) on each output |
| ota2 | spice/ota2.spice | The same without the lead network, at about a third of the current |
| integ1 | spice/integ1.spice, layout/integ1.py | Cs1 4 x 0.5 pF, Ci1 16 x 0.5 pF, Cg 6.4 fF a side (cap_cmim), bottom-plate switches, two transmission-gate choppers on their own phases, ota1 |
| integ2 | spice/integ2.spice | Cs2 0.5 pF, Cd2 0.25 pF, Ci2 2 pF a side, bottom-plate switches, ota2 |
| comparator | spice/comparator.spice | StrongARM latch strobed with ph1 (32u/1.2u input pair), buffered into a NAND SR latch |
| clkgen | spice/clkgen.spice | Non-overlapping ph1 and ph2 with early phases, divide-by-two input chopper phases, output chopper phases two stages behind them, DAC select, strobe and DCLK |
| levelshift | spice/levelshift.spice | Two channels from AVDD to DVDD, hv pull-downs into a cross-coupled lv latch |
| modulator | spice/modulator.spice | The top level, with wire estimates between blocks |

The output chopper breaks 0.44 to 1.0 ns after the input chopper over the corners and crossings, and both remake before PH2E. Opened in the other order, the output gates left their signal-dependent charge on the summing nodes and the reversal integrated it as a leak of 2e-3 of x1. `doc/chopper_error.md` has the mechanism, the figures in both directions and their cost in the sampled loop (`model/loop.py`).

The summing-node switches of integ1 close on ph1e (to VCMI) and ph2e (to the summing node), so at the end of ph2 they open ahead of the DAC switches and the DAC's injection stays on the floating right plate. The ph2e switches are 3.6 um wide, an RC of about 1.2 ns with Cs1, because 1.8 um missed the settle row at ss_hot. The ph1e switches only need to settle within ph1 and are 1.2 um, and the input chopper's gates are 1.5 um. The offset that these switches leave follows the mismatch of their gate area and grows with their width, while the chopper's gates also set a pole with OTA1's inputs (`doc/failures.md`). VCMI follows the supply at 0.3 AVDD (0.90 V at 3.0 V, 1.08 V at 3.6 V) rather than sitting at a fixed 1.0 V. The resonator costs a DC error of about 3.6e-4 of full scale, as the loop no longer has infinite gain at DC.

Between the phases only Ci1 closes OTA1's loop, and its crossover then comes near the pole of the input chopper's gates with the input pair's gate capacitance. The lead network on OTA1's outputs keeps that margin at 66.5 degrees or more at the corners and 62.1 at the crossings, at a fifth of OTA1's ph2 bandwidth. No block has a self-biased loop, so none needs a start-up circuit. The feedback loops are the two OTAs' differential and common-mode loops, whose phase margins are rows of the specification, and the VCMI regulator, whose margin the loops bench prints for information.

## Offset

The offset row judges integ1 alone: its drift over 256 cycles with the inputs shorted, referred to the input. What the chopper does not remove is the charge that the summing-node switches and the input chopper's gates inject, on the P and N sides alike but for their mismatch. Short runs that gave one device at a time one sigma of the kit's mismatch found that the mismatch of the gate area counts most, in the ph2e pair, the input chopper and the ph1e pair in that order, which is why the last two are as narrow as OTA1's margin and ph1's settling allow. The mean of the 20 samples is +23 uV, where the schematic's nominal run reads 0 and its 20 samples (with the earlier switch sizes) averaged +2 uV, so most of it comes with the layout; the grounded riser shields took the extracted nominal run from +38 to +9 uV, before the switches were narrowed (`doc/failures.md`). The comparator's offset Vc adds to the modulator's input offset, because with g the loop has no pole at DC: on average u - y = (g/a1) x2, so Vc appears at the input as 3.2e-3 Vc, unchopped. The comparator's 20-sample offset is -7.8 to +7.6 mV at 3 sigma, so its share is about 25 uV, and the modulator's total input offset is -92 to +138 uV (mean +23 uV). That total misses the 50 uV aim, and the pending row modulator_offset lists the attempts.

## Layout

![integ1 layout](doc/integ1_layout.png)

`layout/integ1.py` draws integ1 with the kit's PCells in one klayout.db script (`make layout` writes build/gds/integ1.gds). OTA1's input pair is interdigitated ABBA ABBA in four parts a side with dummies at the ends, and the OTA core is mirrored about the tail. Both choppers stand mirrored next to the risers. Ci1 stands in eight columns of four units, P N N P N P P N, so that both sides share one centroid and meet the dummies alike, with Cs1 in one common-centroid row above it, dummy units round both, and Cg, the CMFB and lead capacitors in twins beside them. The block is 353.8 x 470.0 um and its extracted wiring is 2.5 pF (with the shields). The riser and bus order keeps the nets that float during a reversal away from those that the reversal swaps, which took the extracted alternating part of the chopper error from 8.7e-4 to about 1e-5. Each pair of twin risers stands between two grounded Metal4 shields: without them the RIGHTN riser ran beside SUMP's for the height of the block (2.3 fF against 0.41 fF for their twins), and the extracted integ1 read a systematic offset of +38 uV where the schematic reads 0 (`doc/failures.md`).

signoff/gulchop_integ1.toml judges the drawn block alone: DRC on the kit's KLayout deck, LVS with Magic and Netgen, extraction, and settle at every corner on the extracted netlist. In signoff/gulchop.toml integ1 is a leaf cell with its layout, so the modulator, settle and offset benches all simulate the extraction. loops still simulates OTA1's schematic, because the drawn block cannot be broken open at OTA1's inputs.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| modulator | Whole modulator from a supply ramp at +0.5 V DC, 32 cycles of settling then 256 counted, bits read after the level shifter | density_error_pct, power_mw, cm_error_mv |
| modulator_minus | The same at -0.8 V DC | density_error_pct, peak_swing_v (at the falling edges of ph1e and ph2e) |
| settle | integ1 loaded by integ2, the largest step (u = +1, y = -1) in a ph2 that also reverses the chopper, between two blocks that reverse the chopper in both directions | error_uv at 80 ns against the output after a 400 ns hold; chop_leak and chop_alternating for information |
| offset | integ1 alone, inputs shorted, REFP = REFN, drift over 256 cycles referred to the input | offset_uv |
| loops | AC loop gains of both OTAs with integ1's and integ2's own switches and real loads, in ph2 and between the phases (Middlebrook injection) | ota1_pm_deg, ota1_cm_pm_deg, ota2_pm_deg, ota2_cm_pm_deg, each the worse of the two states |
| comparator_decision | Trip point after either decision by bisection, then the delay for 1 mV either side of it | offset_mv, hysteresis_mv, decision_max_ns |
| offset_frozen, paths, bias_op, clkgen_phases, levelshift_delay | Block benches, run by hand | Drift with the chopper held, path weights, bias levels, phase and chopper timing with the divider's floating node, level-shifter delay |

The modulator benches drive the inputs through 100 ohm and 1 nF, the reference through 10 ohm and 100 nF, AVDD through 0.5 ohm with 100 nF, IBIAS as 10 uA with 10 Mohm and 1 pF across it, and CLK through 100 ohm with 1 ns edges. The bitstream is read at the DVDD outputs, loaded by standard cells of the decimator's kind. They run trapezoidal steps at reltol=3e-4 with KLU, and bench-only sources put time-step breakpoints just after every clock edge. Without them a long step across a clock-generator edge could make the PSP model return NaN, and ngspice would stop with "timestep too small" (`doc/simulation_time.md`). settle, offset and offset_frozen take their phases from one generated deck (`benches/phases.py`) with clkgen's timing at tt, and ramp their supplies from zero so that every node starts defined. `model/post.py` computes the figures of the modulator benches from the deck's waveforms, and `tests/test_measure.py` and `tests/test_loop.py` check the measurement code on inputs with known answers.

## Run time

One local run of `.ci/run` on a clean clone of commit efcee80, with an empty HOME, on this machine (8 cores), 2026-12-22: 71.8 minutes of wall time and 446.7 CPU minutes in all (user and system time of every process it started, read with `/usr/bin/time -v`). The aims are at most 30 minutes on 8 cores and at most 160 CPU minutes, so that a 2-core machine finishes in about 85. This run misses both, by 42 minutes and by 287 CPU minutes. A 2-core machine would need about 224 minutes, over CI's 120-minute limit, and a 4-core machine about 112, just within it. A second run on a clean clone of commit dcb57f0, which changed only the docs, gave the same figures in 65.7 minutes and 426.5 CPU minutes (one more simulation shared the machine for its first 20 minutes). The pending row simulation_time carries the miss.

Where the time goes, per run, from each run's files (eight runs shared the eight cores, so wall time is close to CPU time):

| Bench | Runs in CI | Minutes a run | Minutes in all |
|---|---|---|---|
| offset (integ1 alone, extracted, 272 cycles) | 20 mismatch samples at tt | 10.2 to 12.5 | 226 |
| modulator (whole modulator, extracted integ1, 288 cycles) | 4 corners | 30.7 (ss_hot) to 35.1 (ff_cold) | 134 |
| modulator_minus | tt | 32.7 | 33 |
| comparator_decision | 20 mismatch samples at tt | 1.7 | 34 |
| settle, in each of the two configurations | 4 corners each | 1.7 to 2.6 | 16 |
| settle under the planted bias fault | 4 corners | 2.1 to 3.0 | 10 |
| loops | 4 corners | 0.3 | 1 |
| DRC, LVS, extraction, Python tests | | | about 3 |

The offset row costs half of CI: 20 samples of 272 cycles on the extraction, which takes about 2.2 times the schematic's time (9.5 against 4.3 CPU minutes a run, `doc/simulation_time.md`). Its gear steps at reltol=1e-4 are kept because looser settings moved a mismatch sample by up to 5 uV (`doc/simulation_time.md`). The whole-modulator runs take 30.7 to 35.1 CPU minutes on the extraction against 21.5 to 22.8 on the schematic, and against aims of 15 at tt and 20 at ss_cold.

## Tree

| Folder | Holds |
|---|---|
| spice/ | One block a file |
| layout/ | The script that draws integ1, and its plot |
| benches/ | One ngspice deck a bench, and the generator of the integrator benches' phases |
| model/ | Measurement code of the benches, and the sampled loop (later the modulator model) |
| tests/ | Python tests, cases/ (inputs we write), fixtures/ (inputs from elsewhere), faults/ (planted faults) |
| signoff/ | The configurations, the locked limits and the pending list |
| crossings/ | The configuration with the crossing corners, outside CI |
| doc/ | Design review table, failure notes, chopper error, crossings, simulation time, plots |
