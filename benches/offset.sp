offset: integ1 alone, inputs shorted, REFP = REFN, x1 drift over 256 cycles

* trapezoidal steps at reltol=1e-4: over the 256 cycles six mismatch samples read within 0.35 uV
* of gear at the same tolerance, and the two run with gear at 3e-5 within 0.13 uV of it (gear at
* 1e-4: 0.22 uV), in about 15 % less time than gear (the simulation-time note, trapezoidal steps
* in the offset bench)
.options reltol=1e-4 method=trap
.param tper=195.3125n half={tper/2}

* supplies
VAVDD AVDD_SRC 0 PWL(0 0 {ramp} {vdd})
RAVDD AVDD_SRC AVDD 0.5
VVSS VSS 0 0

* bias current, 10 uA into the pin
IBIAS VSS IBIAS PWL(0 0 {ramp} 10u)
RIBIAS IBIAS VSS 10Meg
CIBIAS IBIAS VSS 1p
XBIAS AVDD VSS IBIAS VBP VBPC VBN VBNC VCMI VCMO bias

* inputs shorted at mid-supply, reference collapsed onto the same level
VIN VIN_SRC VSS PWL(0 0 {ramp} 1.65)
RINP VIN_SRC VINP 100
RINN VIN_SRC VINN 100
VREF REF_SRC VSS PWL(0 0 {ramp} 1.65)
RREFP REF_SRC REFP 50
RREFN REF_SRC REFN 50
RX2P VCMO X2P 200
RX2N VCMO X2N 200

* Phases as clkgen makes them at the corner, steady chopping, the DAC alternating as at mid-scale. The file is
* written for each run (benches/phases.py).
.include offset_phases.inc

XINTEG1 AVDD VSS VINP VINN REFP REFN X2P X2N X1P X1N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB CA CAB CB CBB CAO CAOB CBO CBOB integ1

* integ2's sampling capacitors as the load
XCLOADP X1P VSS cap_cmim w=18.2u l=18.2u
XCLOADN X1N VSS cap_cmim w=18.2u l=18.2u

.include ../spice/integ1.spice

.save v(X1P) v(X1N)

* x1 is read late in ph1 of cycles 16 and 272, both in the same chopper state, and the drift
* over the 256 cycles is referred to the input through a1 = 0.25
.control
set num_threads=1
tran 1n 54.77u 0 10n
meas tran x1p_first FIND v(X1P) AT=4715.00000n
meas tran x1n_first FIND v(X1N) AT=4715.00000n
meas tran x1p_last FIND v(X1P) AT=54715.00000n
meas tran x1n_last FIND v(X1N) AT=54715.00000n
let offset_uv = ((x1p_last - x1n_last) - (x1p_first - x1n_first)) / (256 * 0.25) * 1e6
print offset_uv
.endc

.end
