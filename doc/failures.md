# Design failures

Each failure met while bringing gulchop up, with its cause and the fix that went in. All of them were seen in ngspice on the schematic.

## Comparator

**Comparator stuck at one decision.** The NAND SR latch loaded the two StrongARM output nodes differently depending on the bit it held, which gave a memory of more than 1 mV. Equal inverter buffers now sit between the StrongARM and the latch, and the hysteresis in comparator_decision is 0.05 mV.

**False hysteresis in the trip-point measurement.** Reading the trip point from the comparator's inputs at the Q edge included the input kickback and showed 0.37 mV of hysteresis that was not there. The bench now reads the trip point at the source nodes.

## Clock generator

**Operating point of the clock bench.** clkgen with the comparator, the level shifter and a flip-flop stopped with "Transient op failed, timestep too small" after gmin and source stepping, while clkgen alone converged. The bench now starts from zero charge with uic, as at power-up, which also exercises the divider without a reset.

**Chopper flipped too early.** Clocked from the early ph1 node inside clkgen, the falling chopper phase left 90 % at the moment PH1E reached 10 %, a margin of -0.02 ns. The divider is now clocked from the loaded PH1E net, which gives +0.36 ns at ff_cold.

**Early fall too short.** With one delay cell PH1E fell only 1.2 ns ahead of PH1 at ff_cold. Two cells give 2.6 ns at ff_cold and 4.2 ns at ss_cold.

## Integrators

**Dead bias in the first integrator bench.** The bench's IBIAS source was written the wrong way round, so no current reached the bias block and VBP sat at 3.26 V. The source now pushes 10 uA into the pin.

**No DC operating point with OTA1 in the integrator.** The summing nodes and OTA1's CMFB control node have no DC path, so the operating point never converges and ngspice falls back to a transient start that ignores .ic. The settle bench runs 12 hold cycles before the step instead of relying on initial conditions.

**Summing-node common mode left at 1.5 V.** Hold cycles with the DAC switches off removed the only path that pulls the summing-node common mode towards VCMI. The hold cycles now run with u = +1 and y = +1, which moves no charge but keeps the Cs1 reset active.

**Slow settling through the left-plate switches.** The first settle figure was 180 uV at tt because the left-plate transmission gates (3 um and 9 um) and the summing switch made the series RC with Cs1 too slow. The gates are now 6 um and 18 um, and the figure is 6 uV at tt.

**DAC switch injection on the summing node.** With the summing-node switch on PH2, the injection of the DAC switches reached the summing node and x1 drifted by -0.38 mV a cycle with no charge to integrate. The summing-node switch now runs on PH2E, so it opens first and the DAC injection lands on the floating right plate. The drift fell to between -10 and -35 uV a cycle, though other changes went in at the same time.

## Whole modulator

**Timestep too small at the first strobe.** At ngspice's default reltol of 1e-3 the whole modulator stopped with "timestep too small" 6.6 ns after the first clock edge, whatever the supply impedance, gmin or iteration limit. With reltol=1e-4 it runs through. All benches now set reltol=1e-4.

## Simulation time

**Maximum step equal to the output step.** ngspice limits the internal step to the tran step unless a maximum is given, so the level-shifter bench took 49 s with a 0.02 ns step and the settle bench 80 s for 9 cycles. The benches now give a maximum step of their own (1 ns in settle, 5 ns in the modulator, 10 ns in offset), which moved the figures by less than 1 uV where it was compared.

## Open

**Chopper state error.** The settle bench reads a chopper state error of 1.3e-3 to 3.2e-3 per reversal over the four corners (schematic, settle runs at tt, ss_cold, ff_cold and ss_hot). The plan puts 1e-3 at about 9.6 dB of SQNR loss, so the SNDR row would miss once the model carries this figure. The finite gain of OTA1 explains only about 3e-4: the summing nodes' virtual-ground error flips sign at each reversal, which moves x1 by about 2 x1 / A with A near 75 dB. The rest is not found yet. It stands in the pending list.
