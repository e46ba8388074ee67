# Crossings of the operating ranges

Each block's shortest bench was run once, outside CI, at the crossings that the supply, temperature and process ranges allow. `make crossings` runs them through crossings/gulchop_crossings.toml, which includes the project's configuration and adds three corners to it, and writes what each bench prints to build/crossings/. The crossings run without mismatch samples, since the mismatch rows hold at the typical corner.

## Crossings

| Crossing | MOS | AVDD | DVDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 V | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 3.0 V | 1.08 V | 105 C | bcs |
| ff_wcs_cold | ff | 3.6 V | 1.32 V | -40 C | wcs |
| ss_bcs_hot | ss | 3.0 V | 1.08 V | 105 C | bcs |

ss_cold is a corner of the project's configuration already. For the passives against the transistors we took the supply and temperature that push the transistors further the same way. Fast transistors with slow passives run at 3.6 V and -40 C, where the transistors are fastest, the OTA loops cross over highest and the switches inject the most charge. Slow transistors with fast passives run at 3.0 V and 105 C, where the transistors are slowest and settling and the OTA1 margin between the phases were worst at the project's corners.

## Results

All figures come from one run of each bench at each crossing. The first integrator in settle is the extracted layout of integ1, with integ2 on its schematic; every other block is its schematic. loops simulates OTA1's schematic inside integ1's own switch subcircuits, since the drawn integ1 cannot be broken open at OTA1's gates. clkgen_phases was run as it stood after the output chopper got its own phases; loops and settle were run again (local runs of 2026-12-22) once the input chopper's gates were 1.5 um and the ph1e switches 1.2 um, settle on the layout with the grounded riser shields. The other benches hold no part that changed since.

| Bench | Crossing | Key figures | Row | Verdict |
|---|---|---|---|---|
| bias_op | ss_cold | VCMI 0.909 V, VCMO 1.499 V, OTA1 CM error -0.48 mV, OTA2 CM error 0.72 mV, AVDD 491.6 uA | none | works |
| bias_op | ff_hot_low | VCMI 0.902 V, VCMO 1.500 V, OTA1 CM error -5.36 mV, OTA2 CM error -4.84 mV, AVDD 498.3 uA | none | works |
| bias_op | ff_wcs_cold | VCMI 1.081 V, VCMO 1.798 V, OTA1 CM error -1.11 mV, OTA2 CM error -0.20 mV, AVDD 504.9 uA | none | works |
| bias_op | ss_bcs_hot | VCMI 0.904 V, VCMO 1.500 V, OTA1 CM error -4.65 mV, OTA2 CM error -4.34 mV, AVDD 495.1 uA | none | works |
| loops | ss_cold | OTA1 70.3 deg holding, 98.0 deg in ph2; OTA2 70.0 and 103.6 deg; CM 96.6 and 78.0 deg | ota1_pm, ota2_pm (60 deg), CM rows (45 deg) | met |
| loops | ff_hot_low | OTA1 64.8 and 95.0 deg; OTA2 69.7 and 105.6 deg; CM 93.3 and 79.7 deg | as above | met |
| loops | ff_wcs_cold | OTA1 73.8 and 95.7 deg; OTA2 70.0 and 100.1 deg; CM 96.7 and 77.6 deg | as above | met |
| loops | ss_bcs_hot | OTA1 62.1 and 95.5 deg; OTA2 69.4 and 109.0 deg; CM 93.1 and 79.7 deg | as above | met |
| settle | ss_cold | error 5.3 uV, chopper leak -3.0e-5, alternating 1.2e-5 | settle (200 uV) | met |
| settle | ff_hot_low | error 5.9 uV, leak -4.8e-5, alternating 1.1e-5 | settle (200 uV) | met |
| settle | ff_wcs_cold | error 1.0 uV, leak -3.7e-5, alternating 8.2e-6 | settle (200 uV) | met |
| settle | ss_bcs_hot | error 15.4 uV, leak -4.2e-5, alternating 1.1e-5 | settle (200 uV) | met |
| comparator_decision | ss_cold | decision 1.33 ns, hysteresis 0.02 mV, kickback 3.7 mV differential, 48.8 mV CM | none | works |
| comparator_decision | ff_hot_low | decision 1.85 ns, hysteresis 0.02 mV, kickback 4.4 and 57.9 mV | none | works |
| comparator_decision | ff_wcs_cold | decision 1.01 ns, hysteresis 0.02 mV, kickback 4.6 and 78.5 mV | none | works |
| comparator_decision | ss_bcs_hot | decision 2.14 ns, hysteresis 0.02 mV, kickback 4.0 and 49.5 mV | none | works |
| clkgen_phases | ss_cold | ph1 to ph2 gap 4.05 ns, CA to CB gap 1.46 ns, output chopper lag 0.67 ns, divider droop 6.1 mV, BIT setup 96.8 ns | none | works |
| clkgen_phases | ff_hot_low | gap 5.21 ns, CA to CB 1.79 ns, lag 0.78 ns, droop 20.3 mV, setup 96.6 ns | none | works |
| clkgen_phases | ff_wcs_cold | gap 2.65 ns, CA to CB 0.98 ns, lag 0.44 ns, droop 6.5 mV, setup 97.1 ns | none | works |
| clkgen_phases | ss_bcs_hot | gap 6.14 ns, CA to CB 2.15 ns, lag 0.97 ns, droop 9.1 mV, setup 96.4 ns | none | works |
| levelshift_delay | ss_cold | BIT 0.39 ns rising, 0.65 ns falling | none | works |
| levelshift_delay | ff_hot_low | BIT 0.39 and 0.55 ns | none | works |
| levelshift_delay | ff_wcs_cold | BIT 0.25 and 0.41 ns | none | works |
| levelshift_delay | ss_bcs_hot | BIT 0.50 and 0.72 ns | none | works |

No block stopped working and no row was missed at a crossing. The lowest margins are OTA1's between the phases at ss_bcs_hot (62.1 degrees against 60, 65.6 before the input chopper's gates went from 2 to 1.5 um for the offset) and the output chopper's lag at ff_wcs_cold, which at 0.44 ns is just under the 0.5 ns that the output chopper's phases aim at; settle still reads a leak of -3.7e-5 there.
