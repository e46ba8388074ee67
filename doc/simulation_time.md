# Simulation time

The modulator benches run the whole modulator for 58 us, a 1 us supply ramp followed by 32 cycles of settling and 256 counted cycles. This note records what was tried to shorten that run, and, from the section on where an extracted bench spends its time on, what was tried for the benches that hold the extracted integ1. The runs up to the section on the extracted integ1 are on the schematic, local runs of 2026-12-22, on one snapshot of the netlist taken before the first integrator was drawn, with ngspice-45 and one thread a run. The input is u = 0.5 except in the modulator_minus rows (u = -0.8). The machine ran eight to ten ngspice runs on its 8 cores throughout, so CPU minutes carry about 15 % of scatter, and the Newton iteration counts are the steadier measure.

## Where the time goes

Gear at reltol=1e-4, the setting before this note, takes about 770 accepted time points a cycle and rejects 31 % of the points it tries, at 3.5 Newton iterations a point. Device evaluation takes 83 % of the time at tt. At ss_cold the Sparse solver spends 1772 s factoring against 266 s at tt, which is why ss_cold was the slowest corner. KLU removes that difference.

About 90 % of the points fall within 12 ns of a clock edge. After each edge the clock generator switches in a fixed order, from the fall of the early phase (0.3 ns at tt) over the fall of the late phase (about 4 ns) to the start of the next phase (about 8 ns). At ff_cold they come about 2.5 ns earlier.

## Stops

Every stop seen was "timestep too small" with a node name that is not the cause. Gear at reltol=1e-4 stops at ss_cold at 0.314 us of the ramp on the snapshot. Looser settings stop within the first 16 cycles, 2.5 to 33 ns after a clock edge. The notes on the tools and the kit record the cause, found with `set ngdebug`. After a long step across a clock-generator transition the PSP model returns NaN, and ngspice starts every retry from that iterate.

The bench now carries sources that only set breakpoints. Their corners sit 0.5 to 11.5 ns after every clock edge, 1 ns apart, and crowd near 0.3 us on the ramp. After each breakpoint ngspice restarts with a tenth of its last step, so no step can run long into a transition. They touch nothing of the modulator.

## Runs of 41 cycles

Screening runs stop at 9.5 us. The column dx2 gives the difference of x2 against the gear run at 1e-4 at the falling edge of PH2E in cycle 40. The breakpoints of the first two rows covered 4 to 15 ns only. The wider set covered 0.5 to 15.5 ns, and the chosen set 0.5 to 11.5 ns.

| Setting | Corner | CPU min | Iterations | Result |
|---|---|---|---|---|
| gear 1e-4 | tt | 6.2 | 162674 | ran through, reference |
| gear 1e-3, KLU, breakpoints 4 to 15 ns | ff_cold | 0.2 | 6092 | stopped at 1.600 us, 2.5 ns after a falling edge |
| gear 1e-3, KLU, breakpoints 4 to 15 ns | ss_cold | 1.2 | 63066 | stopped at 4.531 us, 3.3 ns after a falling edge |
| gear 5e-4, KLU, wider breakpoints | ff_cold | 3.2 | 103399 | ran through |
| gear 5e-4, KLU, wider breakpoints | ss_cold | 3.2 | 101061 | ran through |
| gear 1e-3, KLU, wider breakpoints | tt | 2.4 | 79596 | ran through, dx2 -0.38 mV |
| gear 1e-3, KLU, wider breakpoints | ff_cold | 2.7 | 80878 | ran through |
| gear 1e-3, KLU, wider breakpoints | ss_cold | 2.6 | 78573 | ran through |
| same with chgtol=1e-13 | ff_cold | 0.3 | 19778 | stopped at 2.382 us, 2.9 ns after a falling edge |
| same with chgtol=1e-13 | ss_cold | 0.2 | 11066 | stopped at 2.021 us, 33 ns after a falling edge |
| same with trtol=10 | ff_cold | 2.2 | 72896 | ran through, x2 2.0 mV from the 5e-4 run |
| gear 1e-3, KLU, chosen breakpoints | tt | 2.6 | 76182 | ran through, dx2 -0.36 mV |
| same with a 10 ns largest step | tt | 2.8 | 74832 | ran through, dx2 -0.32 mV |
| same with abstol=1e-10 | tt | 2.6 | 75641 | ran through, dx2 -0.37 mV |
| same with vntol=1e-5 | tt | 2.7 | 74790 | ran through, dx2 -0.33 mV |
| same with newtrunc | tt | 2.8 | 76182 | the same steps as without it |
| gear 1e-4, trtol=70, KLU, chosen breakpoints | tt | 3.3 | 79873 | ran through, dx2 -0.40 mV |
| gear 1e-4, trtol=20, KLU, chosen breakpoints | tt | 5.0 | 120449 | ran through, dx2 -0.18 mV |
| gear 1e-4, KLU, chosen breakpoints | tt | 6.4 | 166746 | ran through, dx2 0.001 mV |
| gear 3e-5, KLU, chosen breakpoints | tt | 10.1 | 244615 | ran through, dx2 +0.07 mV |
| trap 1e-3, KLU, chosen breakpoints | tt | 2.0 | 54482 | ran through, bits differ from cycle 37 |
| trap 3e-4, KLU, chosen breakpoints | tt | 3.0 | 83418 | ran through, dx2 -0.07 mV |
| trap 3e-4, KLU, no breakpoints | ff_cold | 0.9 | 54972 | stopped at 3.849 us, 5.2 ns after a rising edge |
| trap 3e-4, KLU, no breakpoints | ss_cold | 3.0 | 82773 | ran through |

Three runs at ss_cold up to 1.6 us tested the ramp alone. Gear at 1e-4 ran through it with a largest step of 1 ns (0.6 CPU minutes) and with the ramp's breakpoints (0.4 minutes), and gear at 3e-4 ran through it without either (0.3 minutes).

The error of the loose settings lies in the step and not in the Newton tolerance. Gear at 1e-4 with trtol=70 takes the same steps as gear at 1e-3 and gives the same dx2. The error is a drift of x2 that builds up during the charge transfer of every ph2 phase. Over the first 40 cycles it is about 10 uV a cycle with gear at 1e-3 and 1 uV with trapezoidal steps at 3e-4. Without a bit change the loop does not correct it, so x2 walks away until a decision near zero flips. Gear at 1e-4 itself drifts by 2 uV a cycle against gear at 3e-5, so the reference carries an error of that order itself.

## Full runs

| Setting | Corner | CPU min | Iterations | Result |
|---|---|---|---|---|
| gear 1e-4 | tt | 43.0 | 1123588 | ran through, reference |
| gear 1e-4 | ss_cold | 0.1 | 3856 | stopped at 0.314 us on the ramp |
| gear 1e-4 with the ramp's breakpoints | ss_cold | 76.2 | 1146592 | ran through, reference |
| gear 1e-3, KLU, chosen breakpoints | tt | 20.1 | 524914 | ran through |
| gear 1e-3, KLU, chosen breakpoints | ff_cold | 0.4 | 17892 | stopped at 2.015 us, 26 ns after a falling edge |
| gear 5e-4, KLU, chosen breakpoints | tt | 25.5 | 669654 | ran through |
| trap 3e-4, KLU, chosen breakpoints | tt | 22.5 | 575651 | ran through |
| trap 3e-4, KLU, chosen breakpoints | ss_cold | 23.1 | 589994 | ran through |

## Comparison with the reference

The reference runs are gear at 1e-4, with the ramp's breakpoints at ss_cold. Bits are compared over the counted cycles 33 to 288, and x1 and x2 at the falling edges of PH1E and PH2E.

| Setting | Corner | Bits that differ | First differing cycle | Largest x2 difference before it | Density |
|---|---|---|---|---|---|
| gear 1e-3 | tt | 36 of 256 | 144 | 4.0 mV | 0.7539, as the reference |
| gear 5e-4 | tt | 36 of 256 | 144 | 3.0 mV | 0.7539, as the reference |
| trap 3e-4 | tt | 12 of 256 | 177 | 0.67 mV | 0.7539, as the reference |
| trap 3e-4 | ss_cold | 27 of 256 | 164 | 0.77 mV | 0.7500 against 0.7539 |

No setting faster than the reference keeps its bits over all 256 counted cycles. The first flip comes at a decision with little margin, after the drift has built up. After it the two runs follow different bit sequences of nearly the same density. Up to the first flip the trapezoidal setting keeps x1 within 0.12 mV and x2 within 0.77 mV of the reference. The post script's figures agree within 1.9 mV of peak swing, 0.6 mV of common-mode error and 0.03 % of power at both corners, and the density differs by one count in 256 at ss_cold.

## Source resistance of AVDD

AVDD now comes through 0.5 ohm with 100 nF on the board, like the other supply and the reference pins. These full runs use the benches as they now stand, on the same snapshot of the netlist.

| Bench | Corner | CPU min | Iterations | Result |
|---|---|---|---|---|
| modulator | tt | 21.5 | 575237 | ran through |
| modulator | ss_hot | 20.5 | 551764 | ran through |
| modulator | ff_cold | 22.6 | 605774 | ran through |
| modulator | ss_cold | 21.3 | 588699 | ran through |
| modulator_minus | tt | 22.8 | 566932 | ran through |
| modulator_minus | ss_hot | 21.6 | 539838 | ran through |
| modulator_minus | ff_cold | 22.6 | 595178 | ran through |
| modulator_minus | ss_cold | 22.6 | 576329 | ran through |

At tt the source resistance moves the power by 0.01 % and the peak swing by less than 0.1 mV.

## Chosen setting

The benches use trapezoidal steps at reltol=3e-4 with KLU and the breakpoint sources. This halves the CPU time at tt and cuts it to a third at ss_cold, and x2 stays within 0.8 mV of the reference until the first flip. It misses the aim of 15 CPU minutes at tt and 20 at ss_cold, with 21.5 to 22.5 minutes at tt and 21.3 to 23.1 at ss_cold. Trapezoidal steps at 1e-3 would take about 15 minutes at tt by their iteration count, but their drift flips a bit within the first 40 cycles. Gear at 1e-3 takes 20.1 minutes at tt and still stops at ff_cold. NaN stops no longer hold the setting back. What does is the number of steps that the charge transfer after each clock edge needs for x2 to stay within 1 mV.

## With the extracted integ1

Once integ1 was drawn, every bench that holds it simulates its extraction, about 1,200 parasitic capacitors more than the schematic. One modulator run at tt on the extraction before the riser shields took 32.4 CPU minutes against 21.5 on the schematic (local run of 2026-12-22, with eight or nine ngspice runs sharing the 8 cores), and the offset bench, integ1 alone over 272 cycles, 9.5 CPU minutes against 4.3. The CI record in the README has the figures of the present netlist.

## Tolerance of the offset bench

The offset bench reads a drift of a few hundred microvolts between x1P and x1N over 256 cycles, so its tolerance was checked apart from the modulator's. Short runs on the shielded extraction at tt stopped after cycle 48 and read the drift from cycle 16 to 48 (32 cycles, so one microvolt of x1 is 0.125 uV of offset). The second column is the nominal run, the third the first mismatch sample.

| Setting | Nominal offset | Sample 1 offset | CPU s, nominal | CPU s, sample 1 |
|---|---|---|---|---|
| gear 1e-4, the bench's | 9.25 uV | 26.38 uV | 119 | 112 |
| gear 5e-4 | 9.13 uV | 31.38 uV | 65 | 70 |
| gear 1e-3 | 8.88 uV | 26.50 uV | 55 | 55 |
| trap 3e-4 | not finished | | over 540 | |
| gear 1e-4 with KLU | not finished | | over 850 | |

At 5e-4 the mismatch sample moved by 5 uV while 1e-3 stayed within 0.4 uV, so the error of the looser settings is not steady enough to trust over 20 samples, and the bench keeps gear at 1e-4. (It has since moved to trapezoidal steps at the same tolerance; see the last section.) The same sample over the full 256 cycles reads 27.13 uV. Trapezoidal steps and KLU were stopped after the times shown, over four and over seven times the reference's, and were not looked into further.

## Where an extracted bench spends its time

The runs of this section are short offset runs, 48 cycles from the supply ramp, on copies of one deck written by `signoff sim` at tt (nominal, extraction of the layout before the finger change below, 147 MOS devices and 1,606 parasitic capacitors, 1,449 of them between two signal nets). Each copy changes one thing in the netlist or the options; they are studies of where the time goes, and no bench uses a changed netlist. Local runs of 2026-12-23, five to eight runs sharing the 8 cores.

| Copy | CPU s | Time points |
|---|---|---|
| as extracted | 82.5 | 18,144 |
| every group of parallel fingers merged into one device (147 to 91 MOS) | 65.7 | 18,964 |
| no parasitic capacitors | 56.3 | 14,879 |
| both | 42.6 | 16,506 |
| capacitors under 1 fF left out (289 kept) | 67.8 | 18,155 |
| every net-to-net capacitor moved to VSS on both nets | 59.9 | 17,408 |
| only the capacitors between two clock nets moved to VSS | 76.2 | 18,077 |
| the fingers of every device but the input pair, its dummies and the cascodes merged, the folding-node sinks among them (147 to 110) | 71.5 | |
| KLU | over 180, stopped | |
| gear with maxord 3 or 4 | 88.9 and 86.2, against 90.6 in the same batch | 18,213, the same points |

The cost of a time point follows the coupling between nets more than the number of capacitors: moving every net-to-net capacitor to VSS saves as much as leaving all of them out, because what costs is the fill of the sparse matrix that couples nets. Magic couples every pair of nets within its 8 um side halo, and the riser bus and the gate buses bring most nets that near. Grounded Metal4 strips over the Metal3 tracks where they cross the risers, with the risers moved to Metal5, were tried on a copy of the layout script: narrow strips left the count of net-to-net capacitors at 1,446 (those between SUMP and the clock nets now 1 to 3 aF instead of about 25 aF), and strips a full track pitch wide left 1,177, so the layout was not changed that way. The devices are the other lever, and the layout now draws the switches and OTA1's sources and tail with fewer fingers (119 extracted MOS devices); the offset deck of the new extraction took 74.9 s in the same kind of run.

## Largest step of the comparator's bisection

A bisection trial of comparator_decision reads only which way the latch went, 0.9 periods after the trial's strobe. Without a largest step ngspice takes the 0.2 ns print step as one. Four mismatch samples at tt (the deck that signoff wrote for samples 1 to 4, local runs of 2026-12-23):

| Largest step of the trials | Offset of samples 1 to 4, mV | Hysteresis, mV | CPU s a sample |
|---|---|---|---|
| 0.2 ns (before) | -0.634766, 1.33301, 3.02246, -3.04688 | 0.0244141 | 74 to 75 |
| 1 ns | -0.629883, 1.33301 (samples 1 and 2) | 0.0244141 | 41 |
| 2 ns (chosen) | -0.634766, 1.33301, 3.02246, -3.04688 | 0.0244141 | 38 to 44 |
| 5 ns | -0.632324, 1.33301, 3.02002, -3.04688 | 0.0146 to 0.0195 | 37 to 42 |

The delay run that follows the bisection keeps its 0.2 ns steps.

## Largest step of the settle bench

The settle row reads the residual 80 ns into the step's ph2 at the uV level, where gear damps what it steps over. The deck is the model's settle block at ss_hot from `make records` of ed1dad0 (the layout before the finger change), run alone:

| Setting | Largest step | error_uv | chop_leak | chop_alternating | CPU s |
|---|---|---|---|---|---|
| gear 1e-4 | 5 ns | 56.7 | -3.98e-5 | 8.71e-6 | 63 |
| gear 1e-4 | 2 ns | 151.4 | -4.17e-5 | 8.83e-6 | 68 |
| gear 1e-4 (before) | 1 ns | 177.0 | -4.21e-5 | 8.87e-6 | 84 |
| gear 1e-4 | 0.5 ns | 182.5 | -4.22e-5 | 8.88e-6 | 100 |
| gear 1e-4 | 0.25 ns | 183.7 | -4.22e-5 | 8.85e-6 | 153 |
| gear 3e-5 | 1 ns | 176.7 | -4.20e-5 | 8.85e-6 | 107 |
| gear 1e-5 | 1 ns | 176.4 | -4.20e-5 | 8.85e-6 | 129 |
| gear 1e-4, breakpoints at both reads | 1 ns | 176.8 | -4.21e-5 | 8.78e-6 | 75 |
| trap 1e-4 | 2 ns | 178.5 | -4.19e-5 | 8.86e-6 | 56 |
| trap 1e-4 (chosen) | 1 ns | 182.8 | -4.20e-5 | 8.82e-6 | 68 |
| trap 1e-4 | 0.5 ns | 183.7 | -4.21e-5 | 8.95e-6 | 90 |

A tighter reltol does not move gear's figure and breakpoints at the two reads do not either, so the error lies in the steps themselves, not in the Newton tolerance or the interpolation of the reads. Gear converges on about 184 uV as its largest step shrinks, and read 7 uV (4 %) low at the 1 ns it used. Trapezoidal steps at 1 ns read 182.8 uV, 1.3 uV under the 0.5 ns figure of both methods, in less time. The bench now uses them; the chopper figures move by under 2 %.

The same deck, run from the model's block simulations, ran its transient twice: the appended control block ran the deck's .tran and ngspice -b then ran it again. It now quits after writing the step, and the same deck gives the same figures and step file in 84 s against 166 s.

## Trapezoidal steps in the offset bench

The offset bench on the present extraction (119 MOS devices), the decks that `signoff sim` wrote for mismatch samples 1 to 6 at tt, over the full 272 cycles. Local runs of 2026-12-23 with fourteen runs sharing the 8 cores, so the CPU times are long against an idle machine and compare only with each other.

| Sample | gear 3e-5 | gear 1e-4 (before) | trap 1e-4 (chosen) | CPU s, gear 1e-4 | CPU s, trap 1e-4 |
|---|---|---|---|---|---|
| 1 | -52.156 uV (783 s) | -51.969 | -52.188 | 656 | 571 |
| 2 | +18.766 uV (807 s) | +18.547 | +18.891 | 642 | 561 |
| 3 | | -6.484 | -6.219 | 645 | 543 |
| 4 | | -34.125 | -34.313 | 640 | 542 |
| 5 | | +12.328 | +12.047 | 647 | 562 |
| 6 | | -42.453 | -42.484 | 662 | 581 |

Trapezoidal steps at reltol=1e-4 stay within 0.35 uV of gear at the same tolerance, and on the two samples run with gear at 3e-5 they lie nearer to it (0.03 and 0.13 uV) than gear at 1e-4 does (0.19 and 0.22 uV). They take 12 to 16 % less time in this batch, and 22 % less in an idle 48-cycle run of the nominal deck (58.7 s against 74.9 s, the same -19.0 uV). The bench now uses them. The earlier trial of trapezoidal steps at 3e-4, which had not finished 32 cycles in 540 s, was on an earlier extraction and a looser tolerance, and was not repeated.
