# Design failures

Each failure met while bringing gulchop up, with its cause and the fix that went in. Unless a note says otherwise, it was seen in ngspice on the schematic.

## Comparator

**Comparator stuck at one decision.** The NAND SR latch loaded the two StrongARM output nodes differently depending on the bit it held, which gave a memory of more than 1 mV. Equal inverter buffers now sit between the StrongARM and the latch, and the hysteresis in comparator_decision is 0.05 mV.

**False hysteresis in the trip-point measurement.** Reading the trip point from the comparator's inputs at the Q edge included the input kickback and showed 0.37 mV of hysteresis that was not there. The bench now reads the trip point at the source nodes.

**Comparator offset through the resonator.** The 8u/0.6u input pair and 2 um latch gave ±20.3 mV at 3 sigma over 20 mismatch samples, which the resonator brings to the modulator's input as 65 uV. The pair is now 32u/1.2u and the latch 8u/0.9u and 4u/0.9u, for -7.8 to +7.7 mV at 3 sigma. The kickback on the bench's 5 kohm and 2 pF source grew from 0.9 to 4.3 mV differential and settles well within ph1.

**Offset by a ramp of ±1 mV.** The old comparator bench ramped ±1 mV and could not read offsets from mismatch. It now bisects ±40 mV fourteen times after each decision. Its first version read 0.9 mV of false hysteresis, because the input network still held 0.8 % of the last step at the next decision. The previous decision's input is now kept within 1 mV of the trial.

## Clock generator

**Operating point of the clock bench.** clkgen with the comparator, the level shifter and a flip-flop stopped with "Transient op failed, timestep too small" after gmin and source stepping, while clkgen alone converged. The bench now starts from zero charge with uic, as at power-up, which also exercises the divider without a reset.

**Chopper flipped too early.** In the first clkgen the divider was clocked from an early ph1 node inside the block, and the falling chopper phase left 90 % at the moment PH1E reached 10 %, a margin of -0.02 ns. The chopper must wait for the loaded PH1E net. The present divider is clocked from the late ph1 drivers, and the chopper starts 2.2 ns after PH1E at ff_cold.

**Too slow to simulate.** The first clkgen made its gaps with chains of long-L inverters charging cap_cmim, 168 transistors in all. Alone with its loads it cost 7.9 s of CPU a clock cycle, nearly all of it in the cascade of slow events after each CLK edge, and the whole modulator inherits every one of those time points. It was rewritten around a NOR non-overlap generator whose gap comes from a weak long-L inverter on the other phase's complement, with the early phase taken straight off the NOR. It has 102 transistors and costs 2.2 s a cycle with the same loads.

**Gap too short in the new generator.** The first try gave 1.29 ns of non-overlap at tt and 1.68 ns between the complements at ff_cold with a 10 um gap device. It is now 14 um long, which gives 2.39 ns at ff_cold.

**Chopper complements overlapping.** The chopper NORs turned on so fast that CAB and CBB overlapped within 0.17 ns at tt. Weak series pMOS (0.5/0.8 um) now give 0.64 ns at ff_cold.

**A parameter named ln.** ngspice read a subcircuit parameter called `ln` as its logarithm function and stopped with a formula error. The parameters are now `lnmos` and `lpmos`.

## Bias and OTAs

**Folding sinks in triode.** VBNC was set too low, so the folding nodes sat at 0.265 V against a saturation voltage of 0.28 V and the OTA gain was 62.5 dB. The VBNC diode is now 1u/4u, which puts the folding nodes at 0.5 V and the gain at 76 dB.

**Plain follower for VCMI.** A pMOS follower alone moved 37 mV for 15 uA of sampling current, and its level spread from 0.93 to 1.33 V over the corners with the pMOS threshold and the rhigh corner. A slow error amplifier now trims the follower's gate to 0.3 AVDD from the VCMO string.

**Error amplifier output near ground at ss_cold.** The follower gate sat near 0.13 V, the amplifier's nMOS load went into triode and VCMI moved 9.7 mV under load. A wide nMOS load (4u/2u, in weak inversion) brought it to 1.6 mV in the loops bench.

**VCMI regulator integrating the sampling spikes.** With a fast error amplifier VCMI stepped 7 mV between the ends of ph1 and ph2. The amplifier now runs at about 1 uA with 4 pF on its output, and the step is 1.1 mV.

**No operating point in the loops bench.** With the DC chokes of both common-mode loops in the deck, the operating point went to NaN after a failed transient start. The bench sets .nodeset on the outputs and the CM sense nodes.

**OTA1 margin between the phases.** Between the phases only Ci1 closes OTA1's loop, so its crossover rises to 170 to 250 MHz, close to the pole near 200 MHz that integ1's 2 um input chopper gates make with the input pair's gate capacitance. The rebuilt loops bench, which uses integ1's own switch subcircuits, read 48.9 to 55.8 degrees there against 60. A lead network on each output (0.4 pF in series with 2 kohm to VSS) now gives 69.8 degrees or more at the four corners and 65.6 at the crossings, at the cost of a fifth of the ph2 bandwidth (settle at ss_hot went from 38.6 to 69.8 uV on the schematic).

**loops without an operating point.** The rebuilt bench's DC closure had the wrong sign for integ1's real wiring, and the floating plates had no DC path, so the operating point failed and the run went to its time limit. The signs are corrected and every node has a 1e12 ohm shunt.

**Degenerated current sources out of saturation.** With the sinks and sources of OTA1 degenerated for noise (0.3 V across rppd) and plain VBNC and VBPC diodes, the sinks at ff_cold sat 0.04 V above their saturation voltage and the pMOS sources at ss_cold 0.015 V, while the folding nodes at ss_hot were high enough that the nMOS cascode left saturation before the output reached the bottom of its swing. The spread came from the plain diodes, whose overdrive moves far more over the corners than the sinks' needs do. Both cascode biases now come from shorter diodes over the same degeneration as the mirrors (VBNC 1u/2.3u, VBPC 2u/1.6u), which leaves 0.07 V or more at every corner. The nMOS cascode still reaches its saturation voltage 12 mV above the bottom of the swing at ss_hot (doc/ota1_noise.md).

**VCMI below ground in the loops bench.** With the VCMI pull-up degenerated like the other devices on VBP (15 kohm), the DC sweep of the loops bench at tt started from a state with VCMI at -0.48 V, held there by forward-biased junctions, and its gain figures failed. The pull-up is now undegenerated and long (10u/4.2u, about 20 uA), and the error amplifier's tail likewise (1u/8u, about 1 uA).

**Weak common-mode loop after the noise degeneration.** With each side's fixed and CMFB-steered sinks over one shared 2.1 kohm, the CMFB halves' transconductance was divided by about 1 + gm R. OTA1's common-mode crossover at ss_hot fell from 14.9 to 4.9 MHz, and with mismatch the output common mode of x1 spread by several times more across samples in the offset bench. The CMFB halves now go straight to VSS and only the fixed halves keep their degeneration (4.2 kohm each, the same 0.33 V), in OTA1 and OTA2 alike. VBN then sits 0.33 V above what a plain sink needs, so the refresh capacitors charge to a plain diode of their own (CMREF, 20 uA in OTA1 and 10 uA in OTA2) instead of VBN. The crossover is back at 15.6 MHz at ss_hot (doc/ota1_noise.md), at the cost of the CMFB halves' noise, which is plain again. At the operating point over four mismatch samples at tt (schematic OTA1), the output common mode now sits within 2.7 mV (sigma) of VCMO, against 6.1 mV with the shared resistor. Most of the spread of x1's absolute level (12 to 14 mV sigma) is VCMO itself, which follows the mismatch of the bias block's resistor string.

**Settling missed at 9 uA of IBIAS.** IBIAS comes from an on-chip reference that holds it to about +/-10 %, and OTA1's tail was 16 times IBIAS, with slewing taking about 28 of the 80 ns that settle allows. Once settle took IBIAS as a parameter (`--at ibias=...`), the extracted integ1 read 361.8 uV at ss_hot with 9 uA against the 200 uV limit, 179.4 uV with 10 uA and 96.2 uV with 11 uA. The other corners stayed low at 9 uA: 15.4 uV at tt, 26.3 uV at ss_cold, 0.35 uV at ff_cold (local `signoff sim` runs of 9c70476, build/bt/base_sshot and base_others). Moving IBIAS itself, which scales every mirror, read 130.1, 72.4 and 55.3 uV at ss_hot with 10.5, 11.5 and 12 uA. It also showed the price: OTA1's margin between the phases fell by about 1 degree for each 10 % of current (66.3, 65.2, 64.2, 63.3 and 62.2 degrees at 9, 10, 11, 12 and 13.2 uA at ss_hot). A side of OTA1 slews with half the tail only while the sinks and sources leave that much current, so the tail, the pMOS sources and both halves of the folding sinks rose together. Their degeneration resistors were widened by the same factor, so every current density and every drop stays as it was.
- 1.2 times (tail 96u, sources 48u, sinks 38.4u), 0.4 pF lead capacitors: 105.1, 53.1 and 28.9 uV at ss_hot with 9, 10 and 11 uA. OTA1's margin between the phases fell to 62.9 degrees at ss_hot (10 uA) and 61.9 (11 uA).
- 1.15 times, 0.4 pF: 139.9 uV at 9 uA and 38.3 uV at 11 uA, with 63.5 degrees at ss_hot. The ss_bcs_hot crossing fell to 60.2, 59.2 and 58.2 degrees at 9, 10 and 11 uA (62.1 before at 10 uA), under the row's 60.
- OTA1's lead network with the 1.2 times currents, loops on the schematic OTA1, margin at ss_bcs_hot with 11 uA and at ss_hot with 10 uA:
  - 0.5 pF and 2 kohm: 61.7 and 67.0 degrees.
  - 0.6 pF and 2 kohm: 65.5 and 70.5 degrees.
  - 0.4 pF and 1.6 kohm: 56.6 and 62.0 degrees.
  - 0.4 pF and 2.5 kohm: 58.6 and 63.2 degrees.
  - 0.5 pF and 1.6 kohm: 60.6 and 66.3 degrees.
  - 0.5 pF and 2.5 kohm: 62.5 and 66.7 degrees.
- The lead capacitor is charged while OTA1 slews. With 0.6 pF, settle read 145.4 uV at ss_hot with 9 uA and 40.1 uV with 11 uA; with 0.5 pF it read 122.7 and 33.8 uV.

OTA1 now has the 1.2 times currents and 0.5 pF lead capacitors (commit 9bf4660), with DRC, LVS and extraction clean and 225,850 um2. Figures on the extracted integ1:
- settle: 122.7, 61.9 and 33.8 uV at ss_hot with 9, 10 and 11 uA, and at most 5.7 uV at the other corners over 9 to 11 uA (build/bt/final_settle). At the ss_bcs_hot crossing it reads 11.1 uV with 9 uA.
- OTA1's margins, loops on its schematic: 65.9 degrees or more at the four corners over 9 to 11 uA (ss_hot 68.2, 67.0 and 65.9 degrees at 9, 10 and 11 uA), and common-mode 93.4 degrees or more. At the ss_bcs_hot crossing: 63.7, 62.7 and 61.7 degrees.
- Noise row at 105 C: 10.46 to 11.47 uVrms (10.41 to 11.40 before), and 11.44 and 11.50 uVrms at ff_cold with 9 and 11 uA.
- Peak SNDR of the model at ss_hot: 86.51 dB (86.73 dB in the CI run of 5069cba, with scatters of 0.10 and 0.08 dB). The -3 dBFS point fell more, from 85.82 to 85.39 dB. OTA1's lowest DC gain at ss_hot fell from 73.7 to 72.4 dB, since the cascodes now carry 1.2 times the current at the same width. Cascodes 1.2 times as wide (48u, a scratch copy, not kept) brought the gain back to 73.4 dB but the peak SNDR only to 86.52 dB, at 66.7 degrees and 1,490 um2 more, so they stay at 40u.
- Current and power at tt: OTA1 draws 408.1 uA from AVDD against 343.9 uA in bias_op, and the power row reads 2.255 mW against 2.04 mW and the limit of 2.4 mW (build/bt/final_modulator).
- Offset row, 20 samples at tt: -102.5 to +47.1 uV (mean -27.7 uV, sigma 24.9 uV; build/bt/final_offset). The CI run of 5069cba read -92.6 to +81.8 uV (mean -5.4 uV, sigma 29.1 uV). The samples do not pair up. The layout moved, so Magic numbers the extracted devices in another order, and each sample's draws land on other devices: the ph2e switches are X0 and X23 in the old extraction and X102 and X129 in the new one. Sample 2, for one, reads -37.9 uV against +18.9 uV. The run without mismatch reads -18.16 uV against -18.14 uV for the old design (local runs at tt). So the systematic part is unchanged, and both 20-sample means lie within about two standard errors (6 uV) of it. The row holds with 47.5 uV of margin (57.4 uV before). Read that change as another draw, not as a shift, though only a second seed would show it.
- The planted fault bias_diode_width still applies and still misses settle at three corners: 278.3 uV at tt, 3194 uV at ss_hot and 211 uV at ss_cold, with 10.1 uV at ff_cold (a patched copy, /tmp/bt/fault).

`make bias-tolerance` runs settle and the model at both ends of the range at every corner (doc/bias_tolerance.md).

## Integrators

**Dead bias in the first integrator bench.** The bench's IBIAS source was written the wrong way round, so no current reached the bias block and VBP sat at 3.26 V. The source now pushes 10 uA into the pin.

**No DC operating point with OTA1 in the integrator.** The summing nodes and OTA1's CMFB control node have no DC path, so the operating point never converges and ngspice falls back to a transient start that ignores .ic. The settle bench runs 12 hold cycles before the step instead of relying on initial conditions.

**Summing-node common mode left at 1.5 V.** Hold cycles with the DAC switches off removed the only path that pulls the summing-node common mode towards VCMI. The hold cycles now run with u = +1 and y = +1, which moves no charge but keeps the Cs1 reset active.

**Slow settling through the left-plate switches.** The first settle figure was 180 uV at tt because the left-plate transmission gates (3 um and 9 um) and the summing switch made the series RC with Cs1 too slow. The gates are now 6 um and 18 um, and the figure is 6 uV at tt.

**Settling missed at ss_hot.** With summing-node switches of 1.8 um (2.5 ns with Cs1) the settle figure was 381 uV at ss_hot. After the ph2 feedthrough step the Cs1 right plate recharges through that switch, which put a second time constant of about 8 ns into the settling. The four summing-node switches are now 3.6 um, and settle reads 45 uV at ss_hot. The offset bench was rerun with two mismatch samples to check the extra charge (-1.6 and 3.3 uV).

**DAC switch injection on the summing node.** With the summing-node switch on PH2, the injection of the DAC switches reached the summing node and x1 drifted by -0.38 mV a cycle with no charge to integrate. The summing-node switch now runs on PH2E, so it opens first and the DAC injection lands on the floating right plate. The drift fell to between -10 and -35 uV a cycle, though other changes went in at the same time.

**Reference charge that follows the signal.** Cs1 takes the input in ph1 and the reference in ph2, so each reference pin gave Cs1 (1 - u y) / 2 a cycle, and the 10 ohm and 100 nF of the port table let the pins droop with the product of input and decision. At ss_hot and -4 dBFS the model's records read 85.10 dB of SNDR and H3 at -89.3 dBc with 10 ohm a pin, against 86.03 dB and -92.2 dBc with a stiff source. integ1 now has a dummy pair Cd, the same four units a side as Cs1, whose top plates sit on VSS. Its left plates sample the crossed input in ph1 (CdP from VINN) and take the reference through the same DAC select as Cs1 in ph2, so each pin gives 2 Cs1 (VREF - Vcm) a cycle whatever u and y are. Cd moves no charge into the integrator, so neither the ones-density nor the noise depends on it. The reference_charge bench reads the charge that integ1 draws from REFP in one cycle at u = +0.5 with y = +1 and -1 and at u = -0.5 with y = +1: 0.287, 1.302 and 1.302 pC before, a spread of 1.015 pC, and 1.823, 1.813 and 1.814 pC after, a spread of 0.0098 pC (schematic, tt). On the extracted integ1 the spread fell from 1.062 to 0.0025 pC (local runs, tt). The drawn left plates of Cd carry 82 and 91 fF of wiring, against 91 and 85 fF on Cs1's. The price is on the input: each input pin now draws 2 Cs1 (VIN - Vcm) a cycle, a differential input resistance of about 98 kohm, where before its charge averaged to zero for a DC input. Through the 100 ohm source this is a gain error of about -0.2 %, linear in the input. Settle on the extraction reads 160.1 uV at ss_hot (153.8 before). The offset bench's nominal run on the extraction moved from +10.3 to -14.9 uV (tt, 256 cycles), and this is not yet understood. Short runs (32 cycles) with every P/N asymmetry of the extracted wiring set back to the old layout's values still read -6.9 uV against +9.6, and without Cd's devices -12.4 uV, so neither Cd's coupling nor the moved wiring alone accounts for it. Three mismatch samples read +12.2, +34.2 and -69.8 uV, against +21.6, -13.6 and +51.1 uV before, though the added instances change the draws, so the samples do not pair up.

**Offset over its margin at the high supply.** The offset row is judged at tt, where the 20 samples read 92.7 uV of |mean| + 3 sigma (CI run of 3b170ab). The same bench at ff_cold and at the ff_hot_high crossing (ff, 3.6 V, 105 C) read 112.1 and 122.6 uV (20 samples each, extracted integ1, signoff sim of 37fc87a), over the 120 uV that a 20 % margin allows. The residual is the charge of the switches whose sources sit at VCMI, and their overdrive grows as 0.7 AVDD. Schematic runs of the offset bench on that design, with the true phases of PH1E, PH2E, CA and CB lowered to a fixed level, showed which charge counts: all four at 2.7 V took the first two samples at ff_hot_high from 50.7 and -42.2 uV to 7.0 and -23.8 uV, and the first two at tt from 40.1 and -33.1 uV to 9.1 and -20.9 uV. Lowered one at a time at tt, CA and CB gave most of the first sample's change and PH2E most of the second's. PH1E, CA and CB now come from gate rails one replica Vgs above VCMI (`spice/gaterail.spice`), which clkgen's last drivers of those phases run from. This has not mended the row: the first 8 samples of the design with the rails at ff_hot_high read a mean of -41.1 uV and a sigma of 43.2 uV, about 171 uV (an incomplete make offset-worst of c3e3057), while the nominal offset there reads -20.4 uV with the rails and -18.0 uV with every phase on AVDD (one run each without mismatch). The cause of the samples' mean is not found.

**Gate rail on the ph2e switches.** With PH2E on the lower rail as well (and the chopper on it too), settle read 185.5 uV at ss_hot with 9 uA of IBIAS, a margin of 14.5 uV; the ph2e switch recharges the right plate after the ph2 feedthrough step. With PH2E on AVDD and the chopper on VCHOP it reads 105.0 uV. PH2E stays on AVDD, so the samples whose offset comes from the ph2e pair do not improve.

**Input chopper on the lower rail.** With CA and CB on the same rail as PH1E (2.72 V at ss_hot), OTA1's margin between the phases fell to 59.6 degrees at the ss_bcs_hot crossing, because the chopper's resistance with OTA1's input capacitance sets a pole near the crossover. The chopper now has a rail of its own, about 0.1 to 0.2 V higher (VCHOP), and the margin reads 61.0 degrees there (loops, signoff sim of the rail design).

## Layout of the first integrator

**Wiring on the first floor plan.** Rows of capacitor units with a track channel under every row put 4.1 pF of wiring on integ1, 350 to 500 fF on each of X1P and X1N, and settle on the extraction missed at ss_hot (309 uV). Ci1 now stands in columns, the device rows end next to the risers, and wires are 0.2 um on a 2 um channel pitch. The wiring is 2.2 pF and settle reads 159.6 uV at ss_hot.

**Alternating chopper error from the riser order.** On the extraction the alternating part read 8.7e-4, against under 3e-6 on the schematic. About 8 fF joined RIGHTP and RIGHTN, which float during the reversal, to the OTA outputs and a CMFB node, which the reversal swaps, because the risers stood in alphabetical order. The summing-side nets are now kept away from the swapped nets, and RIGHT and SUM twins are paired in the buses and among the risers. It reads 0.9e-5 to 1.3e-5.

**x1 drifting in hold cycles.** Tracks in order of first appearance coupled X1P to SUMN by 101 fF against 23 fF the other way, and x1 drifted 12 mV over 12 hold cycles. Mirrored and paired track orders removed the imbalance.

**Systematic offset from the riser order.** On the first extracted integ1 the offset bench read +38.3 uV at tt without mismatch, where the schematic reads exactly 0, and the first eight mismatch samples had a mean of about +31 uV, which would have put the offset row over 150 uV (local runs of 2026-12-22). A comparison of the extracted netlist twin by twin found RIGHTN's riser beside SUMP's for the height of the block (2.30 fF against 0.41 fF from RIGHTP to SUMN), because the twin pairs of risers stood side by side with nothing between the pairs, and 7.7 fF more from SUMP than from SUMN to VSS, from the order of the Ci1 columns. Adding each missing twin capacitance to the extracted netlist in turn showed which mattered: 1.89 fF from RIGHTP to SUMN took the offset from 34.0 to 10.1 uV, and no other term moved it by 2 uV (32-cycle runs, tt). Each pair of risers now stands between two VSS shields and Ci1 runs P N N P N P P N; the nominal offset reads 9.3 uV on the same 32-cycle run. Settle at ss_hot went from 159.6 to 169.8 uV, and the alternating part of the chopper error from 0.86e-5 to 1.21e-5 to 1.07e-5 to 1.19e-5 (gulchop_integ1, local run).

**Random offset over the limit on the extracted integ1.** With the shields in, the offset row read a mean of +23.7 uV and 132.8 uV at 3 sigma over its 20 samples, |mean| + 3 sigma 156.5 uV against 150 (a local `.ci/run` of commit 3ca26ed, stopped after its offset and modulator runs). Short runs (cycles 16 to 48, tt) found which devices carry it, with the length steps on the schematic and the threshold steps on the extracted netlist. Given one sigma of the kit's mismatch one device at a time, the ph2e switch moved the offset by 14.8 uV for 3 nm of gate length and 1.05 uV for each mV of threshold, the ph1e switch by 7.5 uV for 3 nm, and one nMOS of the input chopper by 12.6 uV for 3 nm but 0.04 uV for each mV; 1 mV at OTA1's input moved it by 0.6 uV. Runs with mismatch on one group of devices at a time (three seeds a group) agreed: the ph2e pair, the input chopper and the ph1e pair carry it, and the plate switches, the output chopper, OTA1's core and its CMFB switches stay under 7 uV. The chopper's share grew with its gate width (5.8, 12.6 and 22.6 uV for widths of 1, 2 and 4 um) and hardly changed with its gate length (10.8 uV at lengths of 2 um and of 0.9 um), so it follows the mismatch of the gate area, not of the threshold. The input chopper's gates are now 1.5 um, which takes OTA1's margin between the phases at ss_hot from 69.8 to 66.5 degrees (1 um gave 60.9, 1.25 um 64.1), and the ph1e switches 1.2 um, which still settle in ph1 with about twelve time constants at ss (hand estimate). The ph2e switches stay at 3.6 um, which settle needs at ss_hot.

**Swapped reference on a plate switch.** The layout's table of plate switches had REFP and REFN swapped on the LEFTN DAC switches. LVS found it, and the table now follows the schematic.

**First DRC errors.** Thick-oxide regions of neighbouring devices stood 0.8 um apart against 0.86 um (TGO.e), single-finger gate contacts broke M1.d and V1.c1, and the 2.015 um Cg units put metal off the grid. Each row now has one thick-oxide region, the gate Metal1 bar is 0.4 um, and the Cg centres are rounded to 10 nm.

**Ties too short for single fingers.** With the switches and OTA1's sources and tail drawn in fewer, taller fingers (40 um in the OTA's pMOS row), the 1 um well ties at the foot of each row left the top of those fingers more than 20 um from a tie, and DRC failed LU.a in three places. The ties now stand as tall as their row's tallest finger.

## Whole modulator

**Timestep too small at the start of a phase.** At ngspice's default reltol of 1e-3 the whole modulator stopped with "timestep too small" 6.6 ns after the first clock edge, whatever the supply impedance, gmin, rshunt or iteration limit. With gear at reltol=1e-4 it runs through. All benches now set reltol=1e-4. The stops named whichever node had a stiff source (avdd behind 0.5 ohm, then refp, vinp or dvdd once AVDD was made stiff), and they came back with the same cause when the model capacitors or the bench's decoupling were taken out, so those were not the cause. With the present clock generator every stop fell at the start of a phase, as its slow gap node released the next phase. The modulator benches now feed AVDD straight from its source.

## Simulation time

**Maximum step equal to the output step.** ngspice limits the internal step to the tran step unless a maximum is given, so the level-shifter bench took 49 s with a 0.02 ns step and the settle bench 80 s for 9 cycles. The benches now give a maximum step of their own (1 ns in settle, 5 ns in the modulator and the clock bench, 10 ns in offset), which moved the figures by less than 1 uV where it was compared.

**Whole modulator over an hour a run.** With gear at reltol=1e-4 the first modulator took 15 to 20 s of CPU a clock cycle, so 288 cycles came to well over an hour. The leaner clock generator brings it to about 10 s a cycle at tt (a 20-cycle run). A looser truncation tolerance (trtol=30) gave about 6 s a cycle, and trapezoidal steps less still, but both stopped with "timestep too small" at the start of a phase in some runs (tt after 16 to 42 cycles, ff_cold after 82 to 88), so the benches keep the default. KLU and pivrel=0.01 did not cure those stops. A whole run takes 46 minutes at tt and 64 minutes at ss_cold.

**Supply ramp at ss_cold.** On the present netlist gear at reltol=1e-4 stopped at ss_cold at 0.314 us of the supply ramp. A bench source whose breakpoints crowd near 0.3 us of the ramp lets it run through.

**Looser tolerances stopped at clock edges, then drifted.** Gear at 1e-3 stopped 2.5 to 33 ns after clock edges, and trapezoidal steps at 3e-4 stopped at ff_cold in cycle 13. After a long step across a clock-generator transition the PSP model returns NaN, and ngspice starts every retry from it. Bench sources with breakpoints 0.5 to 11.5 ns after each clock edge keep the steps short there, and trapezoidal steps at 3e-4 with KLU now run through at every corner in about half the CPU time of gear at 1e-4 (a third at ss_cold). Faster settings let x2 drift during each charge transfer (about 10 uV a cycle with gear at 1e-3) until a close decision flips, so their bits part from the reference after 37 to 144 cycles. chgtol=1e-13 stopped within five cycles. The chosen setting still parts from gear at 1e-4 at cycles 164 to 177, and the time target is missed (`doc/simulation_time.md`).

## Model and decimator

**Sinc3 window off by one bit.** The first sinc3 fed its combs from the third integrator's register, so every window was shifted by one bit against the Python reference and the first valid word after reset was one bit short. The cocotb bench found words that differed from the reference. The combs now take the integrator's next value, and the bench reads no failure.

**No noise spectrum from loops.** The loops deck saved a short list of vectors for its AC runs, and the later .noise run then gave no output spectrum to write. After a .noise run the current plot is the integrated noise, so the spectrum also needs `setplot previous`. The deck now says `save all` before .noise and goes back one plot before `wrdata`.

**Standard cells missing in the command benches.** The model's block simulations build their decks from the sign-off header and netlist, which hold our own cells but not the kit's standard cells that some benches load the blocks with. Those decks stopped on unknown subcircuits. The kit's standard-cell netlist is now included whenever a deck instantiates an sg13g2_ cell.

## Chopper

**Chopper reversal error from the order of opening.** The settle bench read a chopper state error of 1.3e-3 to 3.2e-3 per reversal over the four corners. It was first put down to OTA1's finite gain, which in fact explains only about 1e-5. The error was a leak of the same sign in both directions: with one phase pair for both choppers, the output transmission gates, at the x1 voltages, opened before the input gates' nMOS, and their signal-dependent charge reached the summing nodes through Ci1 while these still joined OTA1's inputs. The output chopper now has its own phases from clkgen, which break 0.44 to 1.0 ns after the input chopper's over the corners, and settle reads a leak of -4.6e-5 to -7.2e-5 and an alternating part under 3e-6 (`doc/chopper_error.md`).

**Alternating part read from the step's tail.** The first settle bench that split the error into its two parts took its cycles without a reversal right after the step and read an alternating part of 5e-5 at three corners. Both measuring blocks now follow the same steady chopping, and the alternating part reads under 3e-6.

## Benches

**Shorted chopper in the offset bench.** The offset bench built its chopper phases from two PULSE sources whose widths did not match, so at every B to A reversal CA rose 3 ns before CB fell, while PH1E was still high. For those 3 ns both choppers conducted, which joined X1P to X1N through the output gates and took part of x1 away every second cycle. The drift, and so the offset, read far too small (-3.6 to +4.1 uV at 3 sigma). The phases now come from one generated deck shared with settle. The first two mismatch samples read 3.3 and -1.6 uV with the old bench and 10.5 and 20.8 uV with the new one (schematic, tt, local runs of 2026-12-22).

**Integrator benches on the typical corner's clock.** settle, offset and offset_frozen took their phases from one deck with clkgen's edges at tt at every corner, where PH2, PH2E and the DAC select rose together 3 ns after ph1 ended, and the model took a ph2 window of 90.65 ns. At ss_hot clkgen leaves 6.14 ns between the phases, PH2E rises 13.2 ns after CLK falls and the DAC select follows it by 0.86 to 1.53 ns, so the charge transfer lasts 83.98 ns. clkgen_phases now times every edge, make phases gathers them at every corner into a committed table, the three benches run as commands that write their corner's phases for each run, settle reads its 80 ns from where DACN closes, and the model takes the corner's window. On the extracted integ1 settle at ss_hot went from 179.4 to 163.7 uV and its chopper leak from -4.35e-5 to +2.33e-4, and the first two offset samples at tt from -52.2 and 18.9 uV to -56.1 and 38.5 uV (signoff sim of each bench before and after the change).

**Gate rails still charging in clkgen_phases.** clkgen_phases starts from zero charge, and with the gate rails in it the first edge table read PH2E rising out of order, because VGATE was still at 1 V when the measured cycles began. CLK now starts 4 us in, once the bias block and both rails have settled. The rail-driven phases never reach 90 % of AVDD, so their edges are timed at fractions of their own rail and the table carries each rail's level, which the benches' phase sources swing to.

**Gate rail pulled down by the phase load.** With the 300 fF switch load that clkgen_phases puts on every phase, VGATE sagged from its unloaded 2.85 V to 2.60 V at tt and 2.34 V at ff_hot_low. PH1E and PH2E drive only the reset and summing-node nMOS of both integrators and their wires, about 70 fF by hand estimate, so the bench now loads them with 100 fF. With that load, and with PH2E moved back to AVDD, VGATE reads 2.81 V at tt and 2.57 V at ff_hot_low.

**Operating point through the transient fallback.** settle and offset started from an operating point that ngspice found only after gmin and source stepping had failed, so nodes without a DC path (the summing nodes, the CMFB sense nodes) started wherever the fallback left them. Both benches, and offset_frozen, now ramp their supplies, inputs and phases from zero over 1 us and start the clock at 1.5 us, and the operating point at zero converges at once.

**DC gain sweep on a second solution.** With the noise probes added to loops, the DC gain sweep at ss_hot started at -0.5 V on a second solution of the bench's DC loops, with OTA1's input 0.25 V off for the first five points, and the gain read there divided by zero. The sweep now runs out from the balanced point in two halves, so each half starts where the loops hold, and the minimum gain is taken over both.

**Settle read through gear's damping.** The settle bench took gear steps of at most 1 ns and read 177.0 uV at ss_hot. Smaller steps moved it to 182.5 uV at 0.5 ns and 183.7 uV at 0.25 ns, while a tighter reltol and breakpoints at the two reads did not move it, so the figure was 4 % low from the damping of gear's steps, not from the Newton tolerance or the interpolation. The earlier note on largest steps ("Maximum step equal to the output step") says only that the figures moved by less than 1 uV where they were compared, and names no run below 1 ns. The bench now takes trapezoidal steps of at most 1 ns, which read 182.8 uV on the same netlist, within 1.3 uV of the 0.5 ns figure of both methods (`doc/simulation_time.md`).

**Settle block run twice.** The model's block simulations appended a control block with `run` to the settle deck, which holds a .tran line, and ngspice -b then ran the transient a second time after the control block: the settle block of the ss_hot records (make records of ed1dad0) held two analyses in its run.log and took 166 s for 84 s of work, while the other block decks of that run held just their own analyses (capacitors one, loops twelve, the comparator twenty-nine). The control block now ends with `quit`, and the figures and the step file are the same.
