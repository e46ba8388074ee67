settle: integ1 with integ2 as its load, 0.5 V step (u = +1, y = -1) in a ph2 that reverses the chopper

.options reltol=1e-4
.param tper=195.3125n half={tper/2}

* supplies
VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 0.5
VVSS VSS 0 0

* bias current, 10 uA into the pin
IBIAS VSS IBIAS 10u
RIBIAS IBIAS VSS 10Meg
CIBIAS IBIAS VSS 1p
XBIAS AVDD VSS IBIAS VBP VBPC VBN VBNC VCMI VCMO bias

* u = +1 throughout, reference 2.15 V and 1.15 V
VINP VINP_SRC VSS 2.15
RINP VINP_SRC VINP 100
VINN VINN_SRC VSS 1.15
RINN VINN_SRC VINN 100
VREFP REFP_SRC VSS 2.15
RREFP REFP_SRC REFP 50
VREFN REFN_SRC VSS 1.15
RREFN REFN_SRC REFN 50

* x2 = 0 into integ1, so Cg moves no charge in the hold cycles
RX2P VCMO X2P 200
RX2N VCMO X2N 200

* Clocks: twelve hold cycles (s0 to s11), the step cycle (s12) with ph2 stretched by two
* periods, then a hold cycle without a reversal (s15) and one with (s16). Each clock is a
* periodic PULSE for the hold cycles in series with a PWL for the rest. Every phase rises
* 1.5 ns after its clock edge and falls 2 ns before the next, early phases fall 3 ns sooner,
* and the chopper flips between ph1e and ph2. Hold cycles take y = +1, which with u = +1
* moves no charge, and the step cycle takes y = -1.
.param s12={12*tper} s15={15*tper} s16={16*tper}
VPH1W PH1_SRC PH1_TEST PULSE(0 {vdd} 1.5n 0.5n 0.5n {half-4n} {tper} 12)
VPH1 PH1_TEST VSS PWL(0 0
+ {s12+1.5n} 0 {s12+2n} {vdd} {s12+half-2n} {vdd} {s12+half-1.5n} 0
+ {s15+1.5n} 0 {s15+2n} {vdd} {s15+half-2n} {vdd} {s15+half-1.5n} 0
+ {s16+1.5n} 0 {s16+2n} {vdd} {s16+half-2n} {vdd} {s16+half-1.5n} 0)
VPH1BW PH1B_SRC PH1B_TEST PULSE({vdd} 0 1.5n 0.5n 0.5n {half-4n} {tper} 12)
VPH1B PH1B_TEST VSS PWL(0 0
+ {s12+1.5n} 0 {s12+2n} {-vdd} {s12+half-2n} {-vdd} {s12+half-1.5n} 0
+ {s15+1.5n} 0 {s15+2n} {-vdd} {s15+half-2n} {-vdd} {s15+half-1.5n} 0
+ {s16+1.5n} 0 {s16+2n} {-vdd} {s16+half-2n} {-vdd} {s16+half-1.5n} 0)
VPH1EW PH1E_SRC PH1E_TEST PULSE(0 {vdd} 1.5n 0.5n 0.5n {half-7n} {tper} 12)
VPH1E PH1E_TEST VSS PWL(0 0
+ {s12+1.5n} 0 {s12+2n} {vdd} {s12+half-5n} {vdd} {s12+half-4.5n} 0
+ {s15+1.5n} 0 {s15+2n} {vdd} {s15+half-5n} {vdd} {s15+half-4.5n} 0
+ {s16+1.5n} 0 {s16+2n} {vdd} {s16+half-5n} {vdd} {s16+half-4.5n} 0)
VPH1EBW PH1EB_SRC PH1EB_TEST PULSE({vdd} 0 1.5n 0.5n 0.5n {half-7n} {tper} 12)
VPH1EB PH1EB_TEST VSS PWL(0 0
+ {s12+1.5n} 0 {s12+2n} {-vdd} {s12+half-5n} {-vdd} {s12+half-4.5n} 0
+ {s15+1.5n} 0 {s15+2n} {-vdd} {s15+half-5n} {-vdd} {s15+half-4.5n} 0
+ {s16+1.5n} 0 {s16+2n} {-vdd} {s16+half-5n} {-vdd} {s16+half-4.5n} 0)
VPH2W PH2_SRC PH2_TEST PULSE(0 {vdd} {half+1.5n} 0.5n 0.5n {half-4n} {tper} 12)
VPH2 PH2_TEST VSS PWL(0 0
+ {s12+half+1.5n} 0 {s12+half+2n} {vdd} {s15-2n} {vdd} {s15-1.5n} 0
+ {s15+half+1.5n} 0 {s15+half+2n} {vdd} {s16-2n} {vdd} {s16-1.5n} 0
+ {s16+half+1.5n} 0 {s16+half+2n} {vdd} {s16+tper-2n} {vdd} {s16+tper-1.5n} 0)
VPH2BW PH2B_SRC PH2B_TEST PULSE({vdd} 0 {half+1.5n} 0.5n 0.5n {half-4n} {tper} 12)
VPH2B PH2B_TEST VSS PWL(0 0
+ {s12+half+1.5n} 0 {s12+half+2n} {-vdd} {s15-2n} {-vdd} {s15-1.5n} 0
+ {s15+half+1.5n} 0 {s15+half+2n} {-vdd} {s16-2n} {-vdd} {s16-1.5n} 0
+ {s16+half+1.5n} 0 {s16+half+2n} {-vdd} {s16+tper-2n} {-vdd} {s16+tper-1.5n} 0)
VPH2EW PH2E_SRC PH2E_TEST PULSE(0 {vdd} {half+1.5n} 0.5n 0.5n {half-7n} {tper} 12)
VPH2E PH2E_TEST VSS PWL(0 0
+ {s12+half+1.5n} 0 {s12+half+2n} {vdd} {s15-5n} {vdd} {s15-4.5n} 0
+ {s15+half+1.5n} 0 {s15+half+2n} {vdd} {s16-5n} {vdd} {s16-4.5n} 0
+ {s16+half+1.5n} 0 {s16+half+2n} {vdd} {s16+tper-5n} {vdd} {s16+tper-4.5n} 0)
VPH2EBW PH2EB_SRC PH2EB_TEST PULSE({vdd} 0 {half+1.5n} 0.5n 0.5n {half-7n} {tper} 12)
VPH2EB PH2EB_TEST VSS PWL(0 0
+ {s12+half+1.5n} 0 {s12+half+2n} {-vdd} {s15-5n} {-vdd} {s15-4.5n} 0
+ {s15+half+1.5n} 0 {s15+half+2n} {-vdd} {s16-5n} {-vdd} {s16-4.5n} 0
+ {s16+half+1.5n} 0 {s16+half+2n} {-vdd} {s16+tper-5n} {-vdd} {s16+tper-4.5n} 0)
VDACPW DACP_SRC DACP_TEST PULSE(0 {vdd} {half+1.5n} 0.5n 0.5n {half-4n} {tper} 12)
VDACP DACP_TEST VSS PWL(0 0
+ {s15+half+1.5n} 0 {s15+half+2n} {vdd} {s16-2n} {vdd} {s16-1.5n} 0
+ {s16+half+1.5n} 0 {s16+half+2n} {vdd} {s16+tper-2n} {vdd} {s16+tper-1.5n} 0)
VDACPBW DACPB_SRC DACPB_TEST PULSE({vdd} 0 {half+1.5n} 0.5n 0.5n {half-4n} {tper} 12)
VDACPB DACPB_TEST VSS PWL(0 0
+ {s15+half+1.5n} 0 {s15+half+2n} {-vdd} {s16-2n} {-vdd} {s16-1.5n} 0
+ {s16+half+1.5n} 0 {s16+half+2n} {-vdd} {s16+tper-2n} {-vdd} {s16+tper-1.5n} 0)
VDACN DACN_SRC VSS PWL(0 0 {s12+half+1.5n} 0 {s12+half+2n} {vdd} {s15-2n} {vdd} {s15-1.5n} 0)
VDACNB DACNB_SRC VSS PWL(0 {vdd} {s12+half+1.5n} {vdd} {s12+half+2n} 0 {s15-2n} 0 {s15-1.5n} {vdd})

* chopper: CA at the start, a reversal in every cycle up to s12 and in s16, none in s15
VCAW CA_SRC CA_TEST PULSE({vdd} 0 {half-4n} 0.5n 0.5n {tper+2.5n} {2*tper} 6)
VCA CA_TEST VSS PWL(0 0 {s12+half-4n} 0 {s12+half-3.5n} {-vdd} {s16+half-1n} {-vdd} {s16+half-0.5n} 0)
VCABW CAB_SRC CAB_TEST PULSE(0 {vdd} {half-4n} 0.5n 0.5n {tper+2.5n} {2*tper} 6)
VCAB CAB_TEST VSS PWL(0 0 {s12+half-4n} 0 {s12+half-3.5n} {vdd} {s16+half-1n} {vdd} {s16+half-0.5n} 0)
VCBW CB_SRC CB_TEST PULSE(0 {vdd} {half-1n} 0.5n 0.5n {tper-3.5n} {2*tper} 6)
VCB CB_TEST VSS PWL(0 0 {s12+half-1n} 0 {s12+half-0.5n} {vdd} {s16+half-4n} {vdd} {s16+half-3.5n} 0)
VCBBW CBB_SRC CBB_TEST PULSE({vdd} 0 {half-1n} 0.5n 0.5n {tper-3.5n} {2*tper} 6)
VCBB CBB_TEST VSS PWL(0 0 {s12+half-1n} 0 {s12+half-0.5n} {-vdd} {s16+half-4n} {-vdd} {s16+half-3.5n} 0)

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
XINTEG2 AVDD VSS X1P X1N REFP REFN LOADX2P LOADX2N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB integ2

.include ../spice/integ1.spice
.include ../spice/integ2.spice

.tran 0.1n {17*tper} 0 1n
.save v(X1P) v(X1N)

* step: ph2 rises at s12 + half + 1.5 ns
.meas tran x1p_80 FIND v(X1P) AT={s12+half+81.5n}
.meas tran x1n_80 FIND v(X1N) AT={s12+half+81.5n}
.meas tran x1p_hold FIND v(X1P) AT={s12+half+481.5n}
.meas tran x1n_hold FIND v(X1N) AT={s12+half+481.5n}
.meas tran x1p_start FIND v(X1P) AT={s12+half-6n}
.meas tran x1n_start FIND v(X1N) AT={s12+half-6n}
.meas tran step_v PARAM='(x1p_hold-x1n_hold)-(x1p_start-x1n_start)'
.meas tran error_uv PARAM='abs((x1p_80-x1n_80)-(x1p_hold-x1n_hold))*1e6'

* Chopper state error per reversal: the change of x1 over a hold cycle with a reversal, less
* the change over a hold cycle without one, as a fraction of x1. Both are read 6 ns before
* ph2 ends, so the ph1 injection and the ph2 switch charge cancel and the reversal is left.
.meas tran x1p_a FIND v(X1P) AT={s15-6n}
.meas tran x1n_a FIND v(X1N) AT={s15-6n}
.meas tran x1p_b FIND v(X1P) AT={s16-6n}
.meas tran x1n_b FIND v(X1N) AT={s16-6n}
.meas tran x1p_c FIND v(X1P) AT={s16+tper-6n}
.meas tran x1n_c FIND v(X1N) AT={s16+tper-6n}
.meas tran chop_error PARAM='((x1p_c-x1n_c)-2*(x1p_b-x1n_b)+(x1p_a-x1n_a))/(x1p_b-x1n_b)'

.end
