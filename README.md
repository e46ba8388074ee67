# gulchop

gulchop is the sensor ADC of a mixed-signal microcontroller on IHP SG13G2: a chopper-stabilized, fully differential, second-order switched-capacitor delta-sigma modulator clocked at 5.12 MHz, followed by a sinc3 decimator that will give 22-bit words at 40 kS/s (OSR 128, 20 kHz band). Only the first integrator is chopped, at half the sampling rate, so its offset and 1/f noise leave the baseband where bridges and thermocouples put their signal. The analog core runs from AVDD (3.0 to 3.6 V) on the kit's sg13_hv devices, and the bitstream leaves through level shifters into the 1.2 V DVDD domain.

```
             REFP/REFN                x2 (resonator Cg)
                 |                   +----------------------------+
VINP/VINN -> [integ1: Cs1 -> chop -> OTA1 -> chop, Ci1] --x1--> [integ2: Cs2, Cd2, OTA2, Ci2] --x2--> [comparator] --bit--> [levelshift] --> BIT, DCLK --> [sinc3] --> data[21:0], valid
                 ^                              ^                             strobe |
                 +-------- DAC select (bit) ----+-----------------------------------+
CLK --> [clkgen: ph1, ph1e, ph2, ph2e, chopper phases, DAC select, strobe, DCLK]      IBIAS --> [bias: mirrors, cascode biases, VCMI, VCMO]
```

## Results

The figures below come from one local run of `.ci/run` on a clean clone (`signoff run signoff/gulchop.toml`, 2026-12-21), on the schematic with estimated wire loads and junction areas. No block is drawn yet, so nothing is extracted. Since that run the power figure refuses a negative AVDD power instead of taking its magnitude; rerun by hand on that run's tt waveforms, it still reads 1.89 mW. Each row holds at every corner (tt, ss_hot, ff_cold, ss_cold) unless it names one.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Ones-density error at +0.5 V DC, 256 cycles after 32 | at most 1 % | 0.39 % | tt and ss_hot (0 % at ff_cold and ss_cold) |
| Ones-density error at -0.8 V DC, tt | at most 1.5 % | 0.23 % | tt |
| Peak integrator output at -0.8 V DC, at the sampling instants, tt | at most 1.2 V | 0.73 V | tt |
| Start-up, OTA output common mode against VCMO at cycle 32 | at most 50 mV | 34.8 mV | ff_cold |
| Analog power, AVDD and reference, tt | at most 2.4 mW | 1.89 mW | tt |
| Settling of integ1 with integ2 as load, 80 ns after a 0.5 V step with a chopper reversal | at most 200 uV | 45 uV | ss_hot (0.08 to 1.1 uV elsewhere) |
| Residual offset of integ1, mean +/- 3 sigma of 20 mismatch samples | within +/-150 uV | -3.6 to +4.1 uV | tt |
| OTA1 differential / common-mode phase margin | at least 60 / 45 deg | 105 / 102 deg | ff_cold |
| OTA2 differential / common-mode phase margin | at least 60 / 45 deg | 89 / 91 deg | ff_cold, ss_hot |
| Peak SNDR, noise, model against transistors | 85 dB, 15 uVrms, 1 % | not built | the model |
| Decimator bench, reset test, flow | 0 failures, 0 unknowns, no violation or negative slack | not built | the decimator |

The offset stretch row (within +/-50 uV) is met too. The settle bench also prints the chopper state error per reversal for information: 1.3e-3 to 3.2e-3 over the corners, which is more than the plan allows for the SNDR row (see `doc/failures.md`). With the chopper held, the offset bench reads -4.2 to +2.5 mV over the same samples, so chopping takes about three orders of magnitude off the offset.

![Modulator at tt](doc/modulator_tt.png)

The plot shows the tt run of the modulator bench above: the integrator outputs at the sampling instants, and the running ones-density of the counted cycles against the ideal 0.75. `model/plot.py` made it from that run's waveforms, and `make` makes the same plot under build/.

Rows of the model, the decimator and its flow are open because those parts are not built yet. `signoff/pending` lists every open item with its reason, and CI prints it.

## Set-up

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the `signoff` command, which is the project's sign-off. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

```
make          # the modulator at tt: figures in build/modulator/figures.txt, plot in build/modulator/modulator.png
make test     # the Python tests, then signoff run on every configuration in signoff/
```

`make corners` runs every row at every corner outside CI. CI runs `.ci/run`, which installs what it uses, runs `make test` and prints `signoff/pending`.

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

The loop is x1 <- x1 + a1 (u - y) - g x2 and x2 <- x2 + a2 x1 - b2 y, with a1 = a2 = 0.25, b2 = 0.125 and g = 8e-4, in units of the 1.0 V reference. Cs1 (2 pF) takes the input in ph1 and the reference in ph2, so the ones-density does not depend on capacitor matching. The chopper around OTA1 flips once a period while the summing nodes are isolated, in the gap between the fall of ph1e and the rise of ph2.

| Block | File | Contents |
|---|---|---|
| bias | spice/bias.spice | Mirrors from IBIAS, wide-swing cascode biases, VCMO = AVDD/2 from an rhigh string, VCMI (0.3 AVDD, so 0.99 V at 3.3 V) from a pMOS follower trimmed by a slow error amplifier |
| ota1 | spice/ota1.spice | Folded cascode, pMOS input, 160 uA tail, switched-capacitor CMFB |
| ota2 | spice/ota2.spice | The same at about a third of the current |
| integ1 | spice/integ1.spice | Cs1 4 x 0.5 pF, Ci1 16 x 0.5 pF, Cg 6.4 fF a side (cap_cmim), bottom-plate switches, two transmission-gate choppers, ota1 |
| integ2 | spice/integ2.spice | Cs2 0.5 pF, Cd2 0.25 pF, Ci2 2 pF a side, bottom-plate switches, ota2 |
| comparator | spice/comparator.spice | StrongARM latch strobed with ph1, buffered into a NAND SR latch |
| clkgen | spice/clkgen.spice | Non-overlapping ph1 and ph2 with early phases, divide-by-two chopper phases, DAC select, strobe and DCLK |
| levelshift | spice/levelshift.spice | Two channels from AVDD to DVDD, hv pull-downs into a cross-coupled lv latch |
| modulator | spice/modulator.spice | The top level, with wire estimates between blocks |

The summing-node switches of integ1 close on ph1e (to VCMI) and ph2e (to the summing node), so at the end of ph2 they open ahead of the DAC switches and the DAC's injection stays on the floating right plate. They are 3.6 um wide, an RC of about 1.2 ns with Cs1, because 1.8 um missed the settle row at ss_hot. VCMI follows the supply at 0.3 AVDD (0.90 V at 3.0 V, 1.08 V at 3.6 V) rather than sitting at a fixed 1.0 V. A plain pMOS follower spread from 0.93 to 1.33 V over the corners, so a slow error amplifier now trims it to a tap of the VCMO string. The resonator costs a DC error of about 3.6e-4 of full scale, as the loop no longer has infinite gain at DC.

No block has a self-biased loop, so none needs a start-up circuit. The feedback loops are the two OTAs' differential and common-mode loops, whose phase margins are rows of the specification, and the VCMI regulator, whose margin the loops bench prints for information.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| modulator | Whole modulator from a supply ramp at +0.5 V DC, 32 cycles of settling then 256 counted, bits read after the level shifter | density_error_pct, power_mw, cm_error_mv |
| modulator_minus | The same at -0.8 V DC | density_error_pct, peak_swing_v (at the falling edges of ph1e and ph2e) |
| settle | integ1 loaded by integ2, the largest step (u = +1, y = -1) in a ph2 that also reverses the chopper | error_uv at 80 ns against the output after a 400 ns hold, chop_error for information |
| offset | integ1 alone, inputs shorted, REFP = REFN, drift over 256 cycles referred to the input | offset_uv, and offset_frozen_uv with the chopper held for information |
| loops | AC loop gains of both OTAs in the ph2 configuration with their real loads (Middlebrook injection) | ota1_pm_deg, ota1_cm_pm_deg, ota2_pm_deg, ota2_cm_pm_deg |
| bias_op, clkgen_phases, comparator_decision, levelshift_delay | Block benches, run by hand | Bias levels, phase timing, comparator delay, level-shifter delay |

The modulator benches drive the inputs through 100 ohm and 1 nF, the reference through 10 ohm and 100 nF, IBIAS as 10 uA with 10 Mohm and 1 pF across it, and CLK through 100 ohm with 1 ns edges. The bitstream is read at the DVDD outputs, loaded by standard cells of the decimator's kind. `model/post.py` computes the figures of the modulator benches from the deck's waveforms, and `tests/test_measure.py` checks it on waveforms with known answers.

## Run time

One run of each bench, single-threaded, at tt and at ss_cold. The modulator rows at tt and ss_cold come from the local `.ci/run` above, where eight runs shared eight cores; the other figures come from runs made by hand while designing, on the same machine under a similar load.

| Bench | tt | ss_cold |
|---|---|---|
| modulator | 46 min | 64 min |
| modulator_minus | 43 min | 68 min |
| settle | 38 s | 60 s |
| offset (one sample) | 4.8 min | 5.8 min |
| loops | 4.4 s | 5.6 s |
| bias_op | 25 to 32 s | 55 s |
| clkgen_phases | 30 s | 30 s |
| comparator_decision | 44 s | 49 s |
| levelshift_delay | 6.5 s | 6.0 s |

The whole `.ci/run` took 80 minutes of wall time on 8 cores and 367 CPU minutes, against the 150 CPU minutes that the plan estimated for the finished project and the 30 minutes that CI aims at. It is 50 minutes over that aim before the model, the decimator and its flow are added. Each whole-modulator run takes 10 to 13 s of CPU a clock cycle for its 288 cycles, and the slowest (ss_cold) sets the wall time. On a 2-core machine the same work would take about three hours, past CI's limit.

## Tree

| Folder | Holds |
|---|---|
| spice/ | One block a file |
| benches/ | One ngspice deck a bench |
| model/ | Measurement code of the benches (and later the modulator model) |
| tests/ | Python tests, cases/ (inputs we write), fixtures/ (inputs from elsewhere), faults/ (planted faults) |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review table, failure notes |
