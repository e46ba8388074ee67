offset: integ1 alone, inputs shorted, REFP = REFN, x1 drift over 256 cycles, chopped and frozen

.options reltol=1e-4
.param tper=195.3125n half={tper/2}
.param chop=1

* supplies
VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 0.5
VVSS VSS 0 0

* bias current, 10 uA into the pin
IBIAS VSS IBIAS 10u
RIBIAS IBIAS VSS 10Meg
CIBIAS IBIAS VSS 1p
XBIAS AVDD VSS IBIAS VBP VBPC VBN VBNC VCMI VCMO bias

* inputs shorted at mid-supply, reference collapsed onto the same level
VIN VIN_SRC VSS 1.65
RINP VIN_SRC VINP 100
RINN VIN_SRC VINN 100
VREF REF_SRC VSS 1.65
RREFP REF_SRC REFP 50
RREFN REF_SRC REFN 50
RX2P VCMO X2P 200
RX2N VCMO X2N 200

* Clocks as from clkgen: phases rise 1.5 ns after the clock edge and fall 2 ns before the next,
* early phases fall 3 ns sooner, and the chopper flips after ph1e falls and before ph2 rises.
* The DAC alternates as at mid-scale. chop = 0 holds CA high and CB low.
VPH1 PH1_SRC VSS PULSE(0 {vdd} 1.5n 0.5n 0.5n {half-4n} {tper})
VPH1B PH1B_SRC VSS PULSE({vdd} 0 1.5n 0.5n 0.5n {half-4n} {tper})
VPH1E PH1E_SRC VSS PULSE(0 {vdd} 1.5n 0.5n 0.5n {half-7n} {tper})
VPH1EB PH1EB_SRC VSS PULSE({vdd} 0 1.5n 0.5n 0.5n {half-7n} {tper})
VPH2 PH2_SRC VSS PULSE(0 {vdd} {half+1.5n} 0.5n 0.5n {half-4n} {tper})
VPH2B PH2B_SRC VSS PULSE({vdd} 0 {half+1.5n} 0.5n 0.5n {half-4n} {tper})
VPH2E PH2E_SRC VSS PULSE(0 {vdd} {half+1.5n} 0.5n 0.5n {half-7n} {tper})
VPH2EB PH2EB_SRC VSS PULSE({vdd} 0 {half+1.5n} 0.5n 0.5n {half-7n} {tper})
VDACP DACP_SRC VSS PULSE(0 {vdd} {half+1.5n} 0.5n 0.5n {half-4n} {2*tper})
VDACPB DACPB_SRC VSS PULSE({vdd} 0 {half+1.5n} 0.5n 0.5n {half-4n} {2*tper})
VDACN DACN_SRC VSS PULSE(0 {vdd} {tper+half+1.5n} 0.5n 0.5n {half-4n} {2*tper})
VDACNB DACNB_SRC VSS PULSE({vdd} 0 {tper+half+1.5n} 0.5n 0.5n {half-4n} {2*tper})
VCA CA_SRC VSS PULSE({vdd} {vdd*(1-chop)} {half-4n} 0.5n 0.5n {tper-2.5n} {2*tper})
VCAB CAB_SRC VSS PULSE(0 {vdd*chop} {half-4n} 0.5n 0.5n {tper-2.5n} {2*tper})
VCB CB_SRC VSS PULSE(0 {vdd*chop} {half-1n} 0.5n 0.5n {tper-2.5n} {2*tper})
VCBB CBB_SRC VSS PULSE({vdd} {vdd*(1-chop)} {half-1n} 0.5n 0.5n {tper-2.5n} {2*tper})

* clock driver impedance
RPH1 PH1_SRC PH1 200
RPH1B PH1B_SRC PH1B 200
RPH1E PH1E_SRC PH1E 200
RPH1EB PH1EB_SRC PH1EB 200
RPH2 PH2_SRC PH2 200
RPH2B PH2B_SRC PH2B 200
RPH2E PH2E_SRC PH2E 200
RPH2EB PH2EB_SRC PH2EB 200
RDACP DACP_SRC DACP 200
RDACPB DACPB_SRC DACPB 200
RDACN DACN_SRC DACN 200
RDACNB DACNB_SRC DACNB 200
RCA CA_SRC CA 200
RCAB CAB_SRC CAB 200
RCB CB_SRC CB 200
RCBB CBB_SRC CBB 200

XINTEG1 AVDD VSS VINP VINN REFP REFN X2P X2N X1P X1N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB CA CAB CB CBB integ1

* integ2's sampling capacitors as the load
XCLOADP X1P VSS cap_cmim w=18.2u l=18.2u
XCLOADN X1N VSS cap_cmim w=18.2u l=18.2u

.include ../spice/integ1.spice

.save v(X1P) v(X1N)

* x1 is read late in ph1 of cycles 8 and 264, both in chopper state CA, and the drift over the
* 256 cycles is referred to the input through a1 = 0.25
.control
set num_threads=1
tran 1n 51.7u 0 10n
meas tran x1p_first FIND v(X1P) AT=1654.15625n
meas tran x1n_first FIND v(X1N) AT=1654.15625n
meas tran x1p_last FIND v(X1P) AT=51654.15625n
meas tran x1n_last FIND v(X1N) AT=51654.15625n
let offset_uv = ((x1p_last - x1n_last) - (x1p_first - x1n_first)) / (256 * 0.25) * 1e6
print offset_uv

* The frozen drift is for information and runs 64 cycles only, to save time.
alterparam chop=0
reset
tran 1n 14.2u 0 10n
meas tran x1p_first FIND v(X1P) AT=1654.15625n
meas tran x1n_first FIND v(X1N) AT=1654.15625n
meas tran x1p_last FIND v(X1P) AT=14154.15625n
meas tran x1n_last FIND v(X1N) AT=14154.15625n
let offset_frozen_uv = ((x1p_last - x1n_last) - (x1p_first - x1n_first)) / (64 * 0.25) * 1e6
print offset_frozen_uv
.endc

.end
