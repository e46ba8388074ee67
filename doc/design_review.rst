Design review
=============

The plan of gulchop was reviewed twice before any circuit existed, by readers who had only the
specification and the plan and who worked concrete cases through it by hand and with small numpy
models of the loop. Each finding below was checked against the plan and fixed there before design
started. The last column names the bench or run that now covers it, or the part that will once it
exists. A finding that waits for such a part also stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The settling budget ignored the charge that flows through Ci1.
     - At tt with u = +1 and y = -1, Cs1 = 4 pF and Ci1 = 16 pF need 4.2 pC a side. A 130 uA
       tail gives 65 uA a side, so slewing alone takes 65 ns and the error at 80 ns is about 14 mV.
     - serious
     - Cs1 = 2 pF, Ci1 = 8 pF, Cg scaled with them, tail 160 uA. Slewing is budgeted as
       (Ci1 + CL) times the output change over half the tail, about 64 ns in all.
     - settle row at every corner (bench settle): 179.4 uV at ss_hot, at most 9.9 uV elsewhere,
       in the local CI run of commit 3b170ab on the extracted integ1, with the bench's steps of
       finding 25
   * - 2
     - A noise figure read from the model's bitstream would contain quantization noise.
     - 8.8 uVrms of thermal noise added to the ideal loop reads 17.3 uVrms in band with shorted
       inputs, because the noise dithers the quantizer.
     - serious
     - The noise figure is the root-sum-square of kT/C of the netlist's Cs1, the folded OTA1
       .noise integral and the integ2 term. The bitstream noise is printed for information only.
     - noise row (bench model, 105 C): 11.86 to 12.44 uVrms in the local CI run of commit
       6c5d5ef, an estimate from kT/C, the folded OTA1 .noise and the integ2 term, with the
       bitstream's noise printed for information only. The planted capacitor-unit fault moves
       it to 20.2 to 21.6 uVrms in the same run, and ``tests/test_spectrum.py`` holds the
       bitstream measurements to known inputs. The noise row now reads the model_noise bench,
       with ph1 kT/C and the ph2 .noise across Cs1 (finding 19): 10.41 to 11.40 uVrms in the
       local CI run of commit 6efb236, where the fault reads 19.2 to 20.7 uVrms, and
       ``tests/test_noise.py`` holds the estimate to known spectra
   * - 3
     - The swing of x2 at -0.8 V depended on the first decision after power-up.
     - The first strobe sees x2 = 0. Resolving to 0 takes x2 to 1.12 V against the 1.2 V bound,
       and a stale latch value to 1.62 V.
     - serious
     - Integ2's output scale is halved (a2 = 0.25, b2 = 0.125, Ci2 = 2 pF) and g doubled to 8e-4,
       which leaves the bitstream unchanged. Swings are budgeted over both first decisions and a
       20 mV comparator offset.
     - overload_minus row (bench modulator_minus, tt, from a supply ramp): 0.70 V in the local CI
       run of commit 6c5d5ef on the extracted integ1, and 0.77 V in an earlier run at ss_cold on
       the schematic
   * - 4
     - The overload figure would have read the feedthrough spike of ph2.
     - At -0.8 V with y = +1, x1 jumps about 1.2 V through Ci1 at the start of ph2 before OTA1
       slews back, so a plain maximum fails a loop that is not overloaded.
     - moderate
     - Swings are judged at the sampling instants, the falling edges of ph1e and ph2e.
     - bench modulator_minus and the measurement tests (spike between instants)
   * - 5
     - A settling error taken against the ideal step fails on static gain alone.
     - At 66 dB and beta = 0.76 the static error of a 0.5 V step is about 330 uV, over the 200 uV
       limit with no dynamics at all.
     - moderate
     - The settle figure is the error at 80 ns against the same run's output after a 400 ns hold.
       The model carries the gain error.
     - bench settle
   * - 6
     - Unchopped charge injection of the summing-node switches could use up the offset limit.
     - Switches sized for 1 ns RC with 4 pF are about 13.5 um wide, and their injection mismatch
       alone gives 60 to 150 uV at 3 sigma.
     - moderate
     - An offset budget. The summing-node switches are sized for 2 to 3 ns RC with Cs1, the ph1e
       and ph2 switches on that node are equal, and the offset bench also prints the drift with
       the chopper frozen. The circuit closes that switch on ph2e, and it is 3.6 um (about
       1.2 ns) because the settle row missed at ss_hot with 2.5 ns.
     - offset row (bench offset, 20 samples at tt): -88.7 to +135.5 uV at 3 sigma in the local
       CI run of commit 6c5d5ef on the extracted integ1. The mismatch of the switches' gate area
       carries it, the ph2e pair first, then the input chopper and the ph1e pair
       (``doc/failures.md``)
   * - 7
     - The sinc3 word format contradicted itself, and the first words after reset are partial.
     - With 0 or 1 inputs the word runs from 0 to 0x200000, which offset binary would read as 0 V
       at positive full scale. The first two words after reset read -0.83 V and -0.16 V for 0 V.
     - moderate
     - The word is the unsigned count 2^21 times the ones-density, 0 V at 0x100000, and valid
       stays low for the first two words after reset.
     - decimator rows (bench decimator): the cocotb bench checks every word of all-zero,
       all-one, half, sine and mid-stream reset streams against the Python sinc3 with 0
       failures, and the reset test reads 0 unknown outputs, in the local CI run of commit
       6c5d5ef. The planted valid-count fault gives 14 failed checks
   * - 8
     - CI time was counted for 8 cores only.
     - About 150 CPU minutes is 75 minutes on a 2-core machine, and the fault reruns and the
       flow were undercounted.
     - moderate
     - The budget counts faults and the flow, long benches set their minutes, and the measured
       time of every bench is recorded.
     - CI record in the README: the last local CI run, of commit 3beb2ef, took 61.5 minutes
       and 379.3 CPU minutes with the model, the faults and the flow counted, which misses
       both aims (pending: simulation_time)
   * - 9
     - The resonator costs DC accuracy.
     - A DC sweep of the ideal loop with g gives a gain error of -4.9e-4 and an INL of 3.6e-4 of
       full scale, where g = 0 is flat to 4e-5. No row checks it, and the code stays monotonic.
     - noted
     - The datasheet states the DC error from a model sweep.
     - model DC sweep (``make records``, commit c8963ae): over +/-0.8 V the corners read a
       gain error of -479 to -513 ppm and an INL of 119 to 126 uV with g, and -62 to -95 ppm
       and 22 to 30 uV with g = 0. The ideal loop reads -416 ppm and 96 ppm there, and -503
       ppm and 338 ppm over +/-0.9 V, close to this finding's figures. The datasheet states it

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The reference pins carry a signal-dependent current, and no source resistance was
       specified or modelled.
     - Cs1 serves input and DAC, so each reference pin draws Cs1 fs (1 - u y) / 2 on average,
       which is (1 - u^2) / 2 over a sine. With 50 ohm a pin the differential reference drops by
       5.1e-4 (1 - u^2). At -4 dBFS that is a third harmonic of 5.1e-5 (-86 dBc), and the
       planned 87 dB falls to about 83 dB. We checked the arithmetic; nothing was simulated.
     - serious
     - The port table limits the reference source to 10 ohm a pin with 100 nF of decoupling,
       which puts the harmonic near -100 dBc. The modulator benches use exactly that source. The
       model's SNDR run must add the resistance, the decoupling and the signal-dependent charge.
     - sndr_peak row (bench model, with the 10 ohm, 100 nF source and each pin's charge):
       85.30 dB at ss_hot in the local CI run of commit 6c5d5ef. At ss_hot near -4 dBFS over
       eight phases the model reads 86.03 dB with a stiff source, 85.10 dB at 10 ohm and
       80.80 dB at 50 ohm, with H3 at -92.2, -89.3 and -82.0 dBc (``make records``, commit
       c8963ae). 50 ohm costs 5.2 dB against a stiff source, more than the 4 dB worked out
       here. Since the dummy pair Cd (finding 18) each pin's charge no longer depends on the
       signal: 86.27, 86.47 and 86.51 dB with a stiff source, 10 ohm and 50 ohm (``make
       records``, commit ed1dad0), and 86.70 dB at ss_hot in the local CI run of commit 6efb236
   * - 11
     - Layout parasitics of the chopped integrator never reach the SNDR figure.
     - 10 fF of unbalanced coupling from one OTA1 gate inside the chopper to one integrator
       output outside it adds to Ci1 in one chopper state and subtracts in the other. The gain
       then alternates by 6e-4, which folds quantization noise from fs/2 into the band and
       costs about 6 dB of SQNR. The schematic has no such coupling.
     - serious
     - Once integ1 is drawn, the model takes its parameters, the gain in each chopper state
       among them, from the extracted netlist, and a modulator run uses that netlist.
     - integ1 is drawn, and settle on its extraction prints both parts of the chopper state
       error: a leak of -3.0e-5 to -4.4e-5 and an alternating part of 1.10e-5 to 1.33e-5
       (pending: chopper_alternating). The modulator benches run on the extraction, and the
       model bench takes both parts and integ1's settling from settle on the extraction at
       each corner

Review of the first circuit on transistors
------------------------------------------

The circuit that first met the transistor rows on the schematic was read block by block, with
its benches and waveforms, and diagnostic copies of the benches were run to find each mechanism.
The figures in the last column come from local runs of 2026-12-22 and say which netlist made them.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The chopper reversal error is a leak set by the order in which the choppers open.
     - settle read 2.2e-3 per reversal at tt (1.3e-3 to 3.2e-3 over the corners), of one sign in
       both directions. The output gates, at the x1 voltages, opened before the input gates, and
       their charge reached the summing nodes through Ci1 before the reversal carried it across.
     - serious
     - The output chopper has its own phases from clkgen, 0.44 to 1.0 ns behind the input
       chopper's and still made before PH2E. settle prints both directions, the leak and the
       alternating part, and ``model/loop.py`` gives their cost in the loop
       (``doc/chopper_error.md``).
     - settle at every corner: on the schematic a leak of -4.6e-5 to -7.2e-5 and an alternating
       part of at most 3.0e-6; on the extracted integ1 -3.0e-5 to -4.4e-5 and 1.10e-5 to
       1.33e-5, just over the aim of 1e-5 (pending: chopper_alternating)
   * - 13
     - A whole-circuit run is too slow for CI.
     - 367 CPU minutes for the whole CI. Looser tolerances stopped with "timestep too small",
       because a long step across a clock-generator edge made the PSP model return NaN and every
       retry started from it.
     - serious
     - Bench sources put breakpoints 0.5 to 11.5 ns after every clock edge and on the supply
       ramp, so trapezoidal steps at reltol=3e-4 with KLU run through at every corner. AVDD has
       its 0.5 ohm source back.
     - ``doc/simulation_time.md``: 21.5 to 23.1 CPU minutes a run on the schematic, and 25.0
       to 26.7 minutes for the transistor part on the extracted integ1 in the local CI run of
       commit 6c5d5ef, against aims of 15 and 20. The last CI run, of commit 3beb2ef, took 61.5
       minutes and 379.3 CPU minutes in all (README; pending: simulation_time)
   * - 14
     - The comparator's offset reaches the input through the resonator.
     - The 8u/0.6u pair gave ±20.3 mV at 3 sigma over 20 samples, 65 uV at the modulator's
       input.
     - serious
     - The pair is 32u/1.2u and the latch 8u/0.9u, for -7.8 to +7.7 mV, 25 uV at the input. A
       project row holds the comparator's offset within ±12 mV.
     - comparator_offset row (comparator_decision, 20 samples, schematic): -7.77 to +7.65 mV in
       the local CI run of commit 6c5d5ef. With integ1's residual of -88.7 to +135.5 uV
       (extracted) the total, -92 to +138 uV, stays over its 50 uV aim (pending:
       modulator_offset)
   * - 15
     - OTA1's stability was checked in one configuration only.
     - With integ1's own switches, between the phases (Ci1 feedback, no Cs1) the margin read
       48.9 to 55.8 degrees over the corners.
     - moderate
     - A lead network on each OTA1 output (0.4 pF with 2 kohm to VSS). loops is built from
       integ1's switch subcircuits and reports the worse of ph2 and the gap for each OTA.
     - loops at every corner: OTA1 at least 66.5 degrees, OTA2 68.8, common mode
       78.0 (local CI run of commit 6c5d5ef); 62.1 degrees for OTA1 at the crossing ss_bcs_hot
       (``doc/crossings.md``) with the input chopper's gates at 1.5 um, which the offset needs;
       OTA1 on its schematic (pending: loops_extracted)
   * - 16
     - The divider's floating node is not a leakage risk.
     - Flipping the master node needs about 13 fC, against at most about 1 nA of leakage in a
       100 ns float.
     - noted
     - None needed.
     - clkgen_phases: the master node moves 6.1 to 9.8 mV over 86 ns of the float at the four
       corners (9.1 mV at ss_hot) and 20.3 mV at the crossing ff_hot_low, against about 1.5 V
       to flip; the chopper phases are made 1.39 ns (input) and 0.81 ns (output) ahead of
       PH2E at ff_cold

Review of the drawn integrator and the model
--------------------------------------------

The project as it stood after the model, the decimator and the drawn first integrator was read
again as a design review: the netlists, the benches, the layout script, the model and its records.
Findings 17 to 24 came from it, and the runs named below are local runs of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 22 14

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The integrator benches and the model use the typical corner's clock timing at every corner.
     - benches/phases.py writes clkgen's tt phases, while clkgen's gap is 6.14 ns at ss_bcs_hot
       and the DAC select follows PH2E by three to four gates, so at ss_hot the charge-transfer
       window is about 86 ns against 90.65 ns. The model barely moves (85.53 against 85.48 dB at
       -5 dBFS, 32 draws); the risk lies in the transistor benches' phases.
     - moderate
     - Each corner's phases from clkgen at that corner, for settle, offset and the model's ph2
       window.
     - clkgen_phases times every edge at every corner and crossing into the clock table
       (``make phases``), and settle, offset and the model take their corner's row: the ph2
       window reads 84.39 ns at ss_hot, 88.74 at tt and 91.55 at ff_cold, and settle reads its
       80 ns from where DACN closes (52.3 uV at ss_hot with 10 uA, signoff sim of c3e3057)
   * - 18
     - The SNDR figure was the largest of four noisy means, with no margin left.
     - The bench printed the largest of four two-phase means, each scattering 0.26 dB at ss_hot:
       85.30 dB, where eight phases read 85.54 dB. The reference's signal-dependent charge cost
       0.6 to 0.9 dB, and 86.5 dB needed a stiff-like reference and about 10 uV of noise.
     - serious
     - The figure is the peak over -6 to -3 dBFS of the mean over sixteen phases at each level,
       with its standard error printed. A dummy pair Cd samples the crossed input and takes the
       reference with Cs1, so each reference pin gives the same charge whatever the input and the
       bit. OTA1's fixed sinks, sources and tail are degenerated.
     - model bench at every corner in the local CI run of commit 3b170ab: 86.73 +/- 0.08 dB at
       ss_hot, 86.81 to 87.29 dB elsewhere; reference_charge bench: the spread of REFP's charge
       over three input and bit cases from 1.062 to 0.0025 pC (extracted, tt)
   * - 19
     - The OTA1 noise term was not the noise sampled on Cs1.
     - The model integrated the closed-loop .noise at the summing nodes to pi/2 times the
       crossover, which leaves out the pole of the ph2 switches with Cs1 and counted the switches'
       ph2 noise again in kT/C.
     - moderate
     - .noise of the differential voltage across Cs1 in ph2 with the real switches, integrated
       to 10 GHz, with ph1 kT/C alone beside it (``doc/noise_estimate.md``).
     - model_noise at every corner: 10.41 to 11.40 uVrms at 105 C in the CI run of 3b170ab; the
       old and new terms of the same circuit side by side in ``doc/noise_estimate.md``
   * - 20
     - The offset row is judged at 3.3 V and 27 C only.
     - The switches' charge grows with their overdrive. The first eight samples at ff_cold grew
       by about 1.3 times against tt, which put 3 sigma near 177 uV (before the dummy pair).
     - serious
     - The 20 samples at ff_cold and at ff, 3.6 V and 105 C, and a front end whose charge does not
       follow the supply where they miss.
     - open (pending: offset_worst_supply). Before the gate rails the 20 samples read 112.1 uV at
       ff_cold and 122.6 uV at ff_hot_high (|mean| + 3 sigma, signoff sim of 37fc87a); with the
       rails the first 8 samples at ff_hot_high read about 171 uV (incomplete run of c3e3057)
   * - 21
     - Conditions that no corner or crossing runs, among them the bias current's tolerance.
     - settle at ss_hot with IBIAS at 9 uA read 315.7 uV against 200 uV. No run has AVDD 3.6 V at
       105 C or AVDD 3.6 V with DVDD 1.08 V, and the output chopper's own non-overlap is not
       measured.
     - serious
     - The crossings, an IBIAS tolerance held by settle and the model, and the output chopper's
       non-overlap in clkgen_phases.
     - IBIAS is 10 uA +/-10 % in the port table and the datasheet. OTA1's tail, sources and sinks
       are 1.2 times wider, and settle reads 105.0 uV at ss_hot with 9 uA and 52.3 uV with 10 uA
       (signoff sim of c3e3057); ``make bias-tolerance`` on the design before the gate rails and
       the corner timing read 122.7 uV at worst (``doc/bias_tolerance.md``). The crossings with
       AVDD 3.6 V at 105 C and with AVDD and DVDD at opposite ends are in the crossing
       configuration, and the output chopper's non-overlap is a project row (at least 0.74 ns,
       ``make phases``).
   * - 22
     - The noise row and its fault reran the whole model bench.
     - The model bench ran eight times a CI and the noise fault four times more, about 40 CPU
       minutes for the noise row, which needs only the capacitors and loops.
     - moderate
     - The noise row reads model_noise, which runs only the capacitors and loops.
     - model_noise takes 0.3 to 0.4 minutes a corner in the CI run of 3b170ab, and the planted
       capacitor-unit fault reruns only that bench (19.1 to 20.7 uVrms, caught)
   * - 23
     - CI's time depends on the machine, and on a slower one it stood 12 minutes from its limit.
     - A clean-clone run of 39a426b took 108.0 minutes and 688.6 CPU minutes on an 8-core AMD EPYC
       at 2.0 GHz, 1.8 times the project's record.
     - serious (landing)
     - Rows longest bench first, the noise row's own bench, both configurations side by side;
       fewer fingers in the drawn switches and OTA1's sources and tail; trapezoidal steps in the
       offset and settle benches; the comparator's trials at a 2 ns largest step; the model's
       settle block run once.
     - CI record in the README: 34.7 minutes and 253.8 CPU minutes on the 8-core AMD EPYC at
       2.45 GHz for commit 3b170ab, about 62 minutes at 2.0 GHz, inside the 75-minute aim; the
       30-minute and 160 CPU-minute aims and a 2-core machine (about 230 minutes) are still
       missed (pending: simulation_time)
   * - 24
     - The comparator kicks the second integrator's common mode by most of a volt.
     - x2's common mode jumps by +0.7 V at tt and +0.9 V at ff_cold at each ph2 start and dips by
       0.4 V at each ph1 start; nothing clips at the four corners.
     - moderate
     - OTA2's output headroom against the kick at the worst corner and crossing, and a bound on
       the kick where it is short.
     - x2_kick: OTA2's pMOS and nMOS cascodes 301 and 97 mV short of saturation at tt, 411 and
       126 mV at ff_hot_high (schematic); open (pending: comparator_kick)
   * - 25
     - The settle figure depended on the bench's largest time step.
     - With gear steps of at most 1 ns the settle bench read 177.0 uV at ss_hot; 0.5 and 0.25 ns
       read 182.5 and 183.7 uV, while a tighter reltol and breakpoints at the reads did not move
       it, so gear's damping took 7 uV (4 %) off a figure with about 20 uV of margin.
     - serious
     - Trapezoidal steps of at most 1 ns, which read 182.8 uV on the same netlist, 1.3 uV under
       the 0.5 ns figure of both methods; the study is in ``doc/simulation_time.md``.
     - settle at every corner in the local CI run of commit 3b170ab: 179.4 uV at ss_hot on the
       present layout (margin 20.6 uV)
