settle: integ1 with integ2 as its load, 0.5 V step (u = +1, y = -1) in a ph2 that reverses the chopper

* Trapezoidal steps of at most 1 ns: gear, which damps what it steps over, read the residual at
* ss_hot as 151, 177, 182.5 and 183.7 uV with largest steps of 2, 1, 0.5 and 0.25 ns, while
* trapezoidal steps read 178.5, 182.8 and 183.7 uV at 2, 1 and 0.5 ns, all on the layout before its
* finger change (the simulation-time note, largest step of the settle bench)
.options reltol=1e-4 method=trap
.param tper=195.3125n half={tper/2}

* supplies
VAVDD AVDD_SRC 0 PWL(0 0 {ramp} {vdd})
RAVDD AVDD_SRC AVDD 0.5
VVSS VSS 0 0

* bias current into the pin, 10 uA nominal; signoff sim ... --at ibias=9u moves it (the corner's
* parameters come after the deck, so theirs is the value that holds)
.param ibias=10u
IBIAS VSS IBIAS PWL(0 0 {ramp} {ibias})
RIBIAS IBIAS VSS 10Meg
CIBIAS IBIAS VSS 1p
XBIAS AVDD VSS IBIAS VBP VBPC VBN VBNC VCMI VCMO bias

* u = +1 throughout, reference 2.15 V and 1.15 V
VINP VINP_SRC VSS PWL(0 0 {ramp} 2.15)
RINP VINP_SRC VINP 100
VINN VINN_SRC VSS PWL(0 0 {ramp} 1.15)
RINN VINN_SRC VINN 100
VREFP REFP_SRC VSS PWL(0 0 {ramp} 2.15)
RREFP REFP_SRC REFP 50
VREFN REFN_SRC VSS PWL(0 0 {ramp} 1.15)
RREFN REFN_SRC REFN 50

* x2 = 0 into integ1, so Cg moves no charge in the hold cycles
RX2P VCMO X2P 200
RX2N VCMO X2N 200

* Phases as clkgen makes them at the corner, with the cycle pattern of this bench: twelve cycles
* of steady chopping, a measuring block of four cycles, the step cycle (from period 16) with ph2
* stretched by two periods, three steady cycles and a second measuring block. The file is written
* for each run (benches/phases.py), and gives the step's start and its hold read.
.include settle_phases.inc

XINTEG1 AVDD VSS VINP VINN REFP REFN X2P X2N X1P X1N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB CA CAB CB CBB CAO CAOB CBO CBOB integ1
XINTEG2 AVDD VSS X1P X1N REFP REFN LOADX2P LOADX2N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB integ2

.include ../spice/bias.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice
.include ../spice/ota2.spice

.tran 0.1n {start+26*tper} 0 1n
.save v(X1P) v(X1N)

* step: the DAC switches close at step_start, and the hold reference is read late in the stretched ph2
.param s16={start+16*tper}
.meas tran x1p_80 FIND v(X1P) AT={step_start+80n}
.meas tran x1n_80 FIND v(X1N) AT={step_start+80n}
.meas tran x1p_hold FIND v(X1P) AT={step_hold}
.meas tran x1n_hold FIND v(X1N) AT={step_hold}
.meas tran x1p_start FIND v(X1P) AT={s16+half-6n}
.meas tran x1n_start FIND v(X1N) AT={s16+half-6n}
.meas tran step_v PARAM='(x1p_hold-x1n_hold)-(x1p_start-x1n_start)'
.meas tran error_uv PARAM='abs((x1p_80-x1n_80)-(x1p_hold-x1n_hold))*1e6'

* Chopper state error per reversal, A to B and B to A. x1 is read 6 ns before CLK would rise at
* the end of each ph2 of a measuring block (cycles A, B, B, A after a cycle in A). A cycle with a reversal less
* the cycle without one in the state it reverses into leaves the reversal's own change. The
* same difference in the block near x1 = 0 removes the part that does not scale with x1, and
* what is left over the change of x1 is the error. Its mean over both directions is the leak,
* half the difference the part that alternates with the state.
.meas tran prep0 FIND v(X1P) AT={start+12*tper-6n}
.meas tran pren0 FIND v(X1N) AT={start+12*tper-6n}
.meas tran prep1 FIND v(X1P) AT={start+13*tper-6n}
.meas tran pren1 FIND v(X1N) AT={start+13*tper-6n}
.meas tran prep2 FIND v(X1P) AT={start+14*tper-6n}
.meas tran pren2 FIND v(X1N) AT={start+14*tper-6n}
.meas tran prep3 FIND v(X1P) AT={start+15*tper-6n}
.meas tran pren3 FIND v(X1N) AT={start+15*tper-6n}
.meas tran prep4 FIND v(X1P) AT={start+16*tper-6n}
.meas tran pren4 FIND v(X1N) AT={start+16*tper-6n}
.meas tran ab_pre PARAM='((prep2-pren2)-(prep1-pren1))-((prep3-pren3)-(prep2-pren2))'
.meas tran ba_pre PARAM='((prep4-pren4)-(prep3-pren3))-((prep1-pren1)-(prep0-pren0))'
.meas tran postp0 FIND v(X1P) AT={start+22*tper-6n}
.meas tran postn0 FIND v(X1N) AT={start+22*tper-6n}
.meas tran postp1 FIND v(X1P) AT={start+23*tper-6n}
.meas tran postn1 FIND v(X1N) AT={start+23*tper-6n}
.meas tran postp2 FIND v(X1P) AT={start+24*tper-6n}
.meas tran postn2 FIND v(X1N) AT={start+24*tper-6n}
.meas tran postp3 FIND v(X1P) AT={start+25*tper-6n}
.meas tran postn3 FIND v(X1N) AT={start+25*tper-6n}
.meas tran postp4 FIND v(X1P) AT={start+26*tper-6n}
.meas tran postn4 FIND v(X1N) AT={start+26*tper-6n}
.meas tran ab_post PARAM='((postp2-postn2)-(postp1-postn1))-((postp3-postn3)-(postp2-postn2))'
.meas tran ba_post PARAM='((postp4-postn4)-(postp3-postn3))-((postp1-postn1)-(postp0-postn0))'
.meas tran x1_change PARAM='(postp0-postn0)-(prep0-pren0)'
.meas tran chop_error_ab PARAM='(ab_post-ab_pre)/x1_change'
.meas tran chop_error_ba PARAM='(ba_post-ba_pre)/x1_change'
.meas tran chop_leak PARAM='(chop_error_ab+chop_error_ba)/2'
.meas tran chop_alternating PARAM='(chop_error_ab-chop_error_ba)/2'

.end
