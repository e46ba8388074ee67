clkgen_phases: clock phases, chopper clock, DAC select, strobe and DCLK with the comparator and level shifter as loads

.options reltol=1e-4
.param tper=195.3n
* CLK starts once the bias and the gate rails have settled from zero charge
.param t0=4u

* supplies, the clock generator on its own source so its current can be read
VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 0.5
VAVDDCLK AVDDCLK_SRC 0 {vdd}
RAVDDCLK AVDDCLK_SRC AVDDCLK 0.5
VDVDD DVDD_SRC 0 {vddd}
RDVDD DVDD_SRC DVDD 0.5
VVSS VSS 0 0

* bias and gate rails on a source of their own
VAVDDBIAS AVDDBIAS_SRC 0 {vdd}
RAVDDBIAS AVDDBIAS_SRC AVDDBIAS 0.5
IBIAS VSS IBIAS 10u
RIBIAS IBIAS VSS 10Meg
XBIAS AVDDBIAS VSS IBIAS VBP VBPC VBN VBNC VCMI VCMO bias
XGATERAIL AVDDBIAS VSS VBP VCMI VGATE VCHOP gaterail

* CLK high is ph1
VCLK CLK_SRC VSS PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RCLK CLK_SRC CLK 200

* Comparator input, 20 mV differential around VCMO, moved in the middle of each ph2.
* Decisions 0 to 5 are +, -, -, +, -, +, so BIT is 0, 1, 0 in the measured periods 2 to 4.
VCM CM_SRC VSS {vdd/2}
RCM CM_SRC CM 100
VHALFP INP_SRC CM PWL(0 10m {t0+0.75*tper} 10m {t0+0.75*tper+1n} -10m {t0+2.75*tper} -10m
+ {t0+2.75*tper+1n} 10m {t0+3.75*tper} 10m {t0+3.75*tper+1n} -10m {t0+4.75*tper} -10m {t0+4.75*tper+1n} 10m)
VHALFN CM INN_SRC PWL(0 10m {t0+0.75*tper} 10m {t0+0.75*tper+1n} -10m {t0+2.75*tper} -10m
+ {t0+2.75*tper+1n} 10m {t0+3.75*tper} 10m {t0+3.75*tper+1n} -10m {t0+4.75*tper} -10m {t0+4.75*tper+1n} 10m)
RINP INP_SRC INP 5k
RINN INN_SRC INN 5k
CINP INP VSS 2p
CINN INN VSS 2p

XDUT AVDDCLK VSS CLK BIT PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CA CAB CB CBB CAO CAOB CBO CBOB DACP DACPB DACN DACNB STROBE DCLK VGATE VCHOP clkgen
XCMP AVDD VSS INP INN STROBE BIT BITB comparator
XLS AVDD DVDD VSS BIT DCLK BITD DCLKD levelshift
XFLOP FLOPQ FLOPQN DCLKD BITD DVDD DVDD VSS sg13g2_dfrbp_1

* switch loads of the integrators
CPH1 PH1 VSS 300f
CPH1B PH1B VSS 300f
* The early true phases drive only the summing-node and reset nMOS of both integrators (9.2 um
* of 0.45 um gates on PH2E, 4.4 um on PH1E) and about 50 fF of wire, near 70 fF by hand
* estimate, so they take 100 fF. PH1E runs from
* VGATE, whose source a heavier load would pull down.
CPH1E PH1E VSS 100f
CPH1EB PH1EB VSS 300f
CPH2 PH2 VSS 300f
CPH2B PH2B VSS 300f
CPH2E PH2E VSS 100f
CPH2EB PH2EB VSS 300f
* input chopper gates, then the output chopper's wider gates
CCA CA VSS 30f
CCAB CAB VSS 30f
CCB CB VSS 30f
CCBB CBB VSS 30f
CCAO CAO VSS 120f
CCAOB CAOB VSS 120f
CCBO CBO VSS 120f
CCBOB CBOB VSS 120f
CDACP DACP VSS 150f
CDACPB DACPB VSS 150f
CDACN DACN VSS 150f
CDACNB DACNB VSS 150f

* Start from zero charge, as at power-up. The divider and the latches have no reset and must
* settle on their own within the two periods before the measurements.
.tran 0.5n {t0+6.1*tper} 0 5n uic
.save v(NPH1E) v(NCA) v(NCB) v(VGATE) v(VCHOP) v(CLK) v(PH1) v(PH1B) v(PH1E) v(PH1EB) v(PH2) v(PH2B) v(PH2E) v(PH2EB) v(CA) v(CAB) v(CB) v(CBB) v(CAO) v(CAOB) v(CBO) v(CBOB) v(XDUT.HOLD) v(XDUT.LATE1)
+ v(DACP) v(DACPB) v(DACN) v(DACNB) v(STROBE) v(BIT) v(BITD) v(DCLKD) v(FLOPQ) i(VAVDD) i(VAVDDCLK)

* PH1E, CA and CB swing to their gate rails, so their measures read them scaled to AVDD,
* and each threshold is then that fraction of the net's own rail
BNPH1E NPH1E 0 V='v(PH1E)/v(VGATE)*vdd'
BNCA NCA 0 V='v(CA)/v(VCHOP)*vdd'
BNCB NCB 0 V='v(CB)/v(VCHOP)*vdd'

* Non-overlap in ns, each switch counted off below 10 % (nMOS gate) or above 90 % (pMOS gate) of AVDD.
* ph1 to ph2 uses the last ph1 edge and the first ph2 edge, and the other way round, in periods 2 to 4.
.meas tran ph1off2 WHEN v(PH1)='0.1*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ph2eon2 WHEN v(PH2E)='0.1*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran ph1boff2 WHEN v(PH1B)='0.9*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran ph2ebon2 WHEN v(PH2EB)='0.9*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ph2off2 WHEN v(PH2)='0.1*vdd' FALL=1 TD={t0+3*tper-0.25*tper}
.meas tran ph1eon2 WHEN v(NPH1E)='0.1*vdd' RISE=1 TD={t0+3*tper-0.25*tper}
.meas tran ph2boff2 WHEN v(PH2B)='0.9*vdd' RISE=1 TD={t0+3*tper-0.25*tper}
.meas tran ph1ebon2 WHEN v(PH1EB)='0.9*vdd' FALL=1 TD={t0+3*tper-0.25*tper}
.meas tran gap12_2 PARAM='(ph2eon2-ph1off2)*1e9'
.meas tran gap12b_2 PARAM='(ph2ebon2-ph1boff2)*1e9'
.meas tran gap21_2 PARAM='(ph1eon2-ph2off2)*1e9'
.meas tran gap21b_2 PARAM='(ph1ebon2-ph2boff2)*1e9'
.meas tran ph1off3 WHEN v(PH1)='0.1*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ph2eon3 WHEN v(PH2E)='0.1*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran ph1boff3 WHEN v(PH1B)='0.9*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran ph2ebon3 WHEN v(PH2EB)='0.9*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ph2off3 WHEN v(PH2)='0.1*vdd' FALL=1 TD={t0+4*tper-0.25*tper}
.meas tran ph1eon3 WHEN v(NPH1E)='0.1*vdd' RISE=1 TD={t0+4*tper-0.25*tper}
.meas tran ph2boff3 WHEN v(PH2B)='0.9*vdd' RISE=1 TD={t0+4*tper-0.25*tper}
.meas tran ph1ebon3 WHEN v(PH1EB)='0.9*vdd' FALL=1 TD={t0+4*tper-0.25*tper}
.meas tran gap12_3 PARAM='(ph2eon3-ph1off3)*1e9'
.meas tran gap12b_3 PARAM='(ph2ebon3-ph1boff3)*1e9'
.meas tran gap21_3 PARAM='(ph1eon3-ph2off3)*1e9'
.meas tran gap21b_3 PARAM='(ph1ebon3-ph2boff3)*1e9'
.meas tran ph1off4 WHEN v(PH1)='0.1*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ph2eon4 WHEN v(PH2E)='0.1*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran ph1boff4 WHEN v(PH1B)='0.9*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran ph2ebon4 WHEN v(PH2EB)='0.9*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ph2off4 WHEN v(PH2)='0.1*vdd' FALL=1 TD={t0+5*tper-0.25*tper}
.meas tran ph1eon4 WHEN v(NPH1E)='0.1*vdd' RISE=1 TD={t0+5*tper-0.25*tper}
.meas tran ph2boff4 WHEN v(PH2B)='0.9*vdd' RISE=1 TD={t0+5*tper-0.25*tper}
.meas tran ph1ebon4 WHEN v(PH1EB)='0.9*vdd' FALL=1 TD={t0+5*tper-0.25*tper}
.meas tran gap12_4 PARAM='(ph2eon4-ph1off4)*1e9'
.meas tran gap12b_4 PARAM='(ph2ebon4-ph1boff4)*1e9'
.meas tran gap21_4 PARAM='(ph1eon4-ph2off4)*1e9'
.meas tran gap21b_4 PARAM='(ph1ebon4-ph2boff4)*1e9'
.meas tran nonoverlap_ph1_ph2_ns PARAM='min(min(gap12_2,gap12_3),gap12_4)'
.meas tran nonoverlap_ph1b_ph2b_ns PARAM='min(min(gap12b_2,gap12b_3),gap12b_4)'
.meas tran nonoverlap_ph2_ph1_ns PARAM='min(min(gap21_2,gap21_3),gap21_4)'
.meas tran nonoverlap_ph2b_ph1b_ns PARAM='min(min(gap21b_2,gap21b_3),gap21b_4)'

* early fall, 50 % to 50 %
.meas tran ph1efall2 WHEN v(NPH1E)='vdd/2' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ph1fall2 WHEN v(PH1)='vdd/2' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ph2efall2 WHEN v(PH2E)='vdd/2' FALL=1 TD={t0+3*tper-0.25*tper}
.meas tran ph2fall2 WHEN v(PH2)='vdd/2' FALL=1 TD={t0+3*tper-0.25*tper}
.meas tran early1_2 PARAM='(ph1fall2-ph1efall2)*1e9'
.meas tran early2_2 PARAM='(ph2fall2-ph2efall2)*1e9'
.meas tran ph1efall3 WHEN v(NPH1E)='vdd/2' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ph1fall3 WHEN v(PH1)='vdd/2' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ph2efall3 WHEN v(PH2E)='vdd/2' FALL=1 TD={t0+4*tper-0.25*tper}
.meas tran ph2fall3 WHEN v(PH2)='vdd/2' FALL=1 TD={t0+4*tper-0.25*tper}
.meas tran early1_3 PARAM='(ph1fall3-ph1efall3)*1e9'
.meas tran early2_3 PARAM='(ph2fall3-ph2efall3)*1e9'
.meas tran ph1efall4 WHEN v(NPH1E)='vdd/2' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ph1fall4 WHEN v(PH1)='vdd/2' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ph2efall4 WHEN v(PH2E)='vdd/2' FALL=1 TD={t0+5*tper-0.25*tper}
.meas tran ph2fall4 WHEN v(PH2)='vdd/2' FALL=1 TD={t0+5*tper-0.25*tper}
.meas tran early1_4 PARAM='(ph1fall4-ph1efall4)*1e9'
.meas tran early2_4 PARAM='(ph2fall4-ph2efall4)*1e9'
.meas tran early_ph1_min_ns PARAM='min(min(early1_2,early1_3),early1_4)'
.meas tran early_ph1_max_ns PARAM='max(max(early1_2,early1_3),early1_4)'
.meas tran early_ph2_min_ns PARAM='min(min(early2_2,early2_3),early2_4)'
.meas tran early_ph2_max_ns PARAM='max(max(early2_2,early2_3),early2_4)'

* ph1 and ph2 widths at 50 %, period 3
.meas tran ph1_width_s TRIG v(PH1) VAL='vdd/2' RISE=1 TD={t0+3*tper-0.25*tper} TARG v(PH1) VAL='vdd/2' FALL=1 TD={t0+3*tper-0.25*tper}
.meas tran ph2_width_s TRIG v(PH2) VAL='vdd/2' RISE=1 TD={t0+3*tper+0.25*tper} TARG v(PH2) VAL='vdd/2' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ph1_width_ns PARAM='ph1_width_s*1e9'
.meas tran ph2_width_ns PARAM='ph2_width_s*1e9'

* Chopper flip after ph1 of periods 2 to 4. Either phase can be the one that falls, and a measure
* on the other one finds its edge a period later, so the earlier of the two is the flip.
.meas tran ph1elow2 WHEN v(NPH1E)='0.1*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran aleave2 WHEN v(NCA)='0.9*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran bleave2 WHEN v(NCB)='0.9*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran aoff2 WHEN v(NCA)='0.1*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran boff2 WHEN v(NCB)='0.1*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran aon2 WHEN v(NCA)='0.1*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran bon2 WHEN v(NCB)='0.1*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran aarrive2 WHEN v(NCA)='0.9*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran barrive2 WHEN v(NCB)='0.9*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran aboff2 WHEN v(CAB)='0.9*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran bboff2 WHEN v(CBB)='0.9*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran abon2 WHEN v(CAB)='0.9*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran bbon2 WHEN v(CBB)='0.9*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ph2on2 WHEN v(PH2)='0.1*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran chopafter2 PARAM='(min(aleave2,bleave2)-ph1elow2)*1e9'
.meas tran chopbefore2 PARAM='(ph2on2-min(aarrive2,barrive2))*1e9'
.meas tran chopgap2 PARAM='(min(aon2,bon2)-min(aoff2,boff2))*1e9'
.meas tran chopgapb2 PARAM='(min(abon2,bbon2)-min(aboff2,bboff2))*1e9'
.meas tran ph1elow3 WHEN v(NPH1E)='0.1*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran aleave3 WHEN v(NCA)='0.9*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran bleave3 WHEN v(NCB)='0.9*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran aoff3 WHEN v(NCA)='0.1*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran boff3 WHEN v(NCB)='0.1*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran aon3 WHEN v(NCA)='0.1*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran bon3 WHEN v(NCB)='0.1*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran aarrive3 WHEN v(NCA)='0.9*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran barrive3 WHEN v(NCB)='0.9*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran aboff3 WHEN v(CAB)='0.9*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran bboff3 WHEN v(CBB)='0.9*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran abon3 WHEN v(CAB)='0.9*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran bbon3 WHEN v(CBB)='0.9*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ph2on3 WHEN v(PH2)='0.1*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran chopafter3 PARAM='(min(aleave3,bleave3)-ph1elow3)*1e9'
.meas tran chopbefore3 PARAM='(ph2on3-min(aarrive3,barrive3))*1e9'
.meas tran chopgap3 PARAM='(min(aon3,bon3)-min(aoff3,boff3))*1e9'
.meas tran chopgapb3 PARAM='(min(abon3,bbon3)-min(aboff3,bboff3))*1e9'
.meas tran ph1elow4 WHEN v(NPH1E)='0.1*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran aleave4 WHEN v(NCA)='0.9*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran bleave4 WHEN v(NCB)='0.9*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran aoff4 WHEN v(NCA)='0.1*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran boff4 WHEN v(NCB)='0.1*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran aon4 WHEN v(NCA)='0.1*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran bon4 WHEN v(NCB)='0.1*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran aarrive4 WHEN v(NCA)='0.9*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran barrive4 WHEN v(NCB)='0.9*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran aboff4 WHEN v(CAB)='0.9*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran bboff4 WHEN v(CBB)='0.9*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran abon4 WHEN v(CAB)='0.9*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran bbon4 WHEN v(CBB)='0.9*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ph2on4 WHEN v(PH2)='0.1*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran chopafter4 PARAM='(min(aleave4,bleave4)-ph1elow4)*1e9'
.meas tran chopbefore4 PARAM='(ph2on4-min(aarrive4,barrive4))*1e9'
.meas tran chopgap4 PARAM='(min(aon4,bon4)-min(aoff4,boff4))*1e9'
.meas tran chopgapb4 PARAM='(min(abon4,bbon4)-min(aboff4,bboff4))*1e9'
.meas tran chop_after_ph1e_ns PARAM='min(min(chopafter2,chopafter3),chopafter4)'
.meas tran chop_before_ph2_ns PARAM='min(min(chopbefore2,chopbefore3),chopbefore4)'
.meas tran nonoverlap_ca_cb_ns PARAM='min(min(chopgap2,chopgap3),chopgap4)'
.meas tran nonoverlap_cab_cbb_ns PARAM='min(min(chopgapb2,chopgapb3),chopgapb4)'

* Output chopper against the input chopper: its break lags the input break (50 % crossings,
* true phases and complements) and both remake before PH2E rises. Earlier of the two edges, as above.
.meas tran ihalf2 WHEN v(NCA)='vdd/2' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran jhalf2 WHEN v(NCB)='vdd/2' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ohalf2 WHEN v(CAO)='vdd/2' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran qhalf2 WHEN v(CBO)='vdd/2' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ibhalf2 WHEN v(CAB)='vdd/2' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran jbhalf2 WHEN v(CBB)='vdd/2' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran obhalf2 WHEN v(CAOB)='vdd/2' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran qbhalf2 WHEN v(CBOB)='vdd/2' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran lag2 PARAM='(min(ohalf2,qhalf2)-min(ihalf2,jhalf2))*1e9'
.meas tran lagb2 PARAM='(min(obhalf2,qbhalf2)-min(ibhalf2,jbhalf2))*1e9'
.meas tran oarrive2 WHEN v(CAO)='0.9*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran qarrive2 WHEN v(CBO)='0.9*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran obarrive2 WHEN v(CAOB)='0.1*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran qbarrive2 WHEN v(CBOB)='0.1*vdd' FALL=1 TD={t0+2*tper+0.25*tper}
.meas tran ph2eup2 WHEN v(PH2E)='0.1*vdd' RISE=1 TD={t0+2*tper+0.25*tper}
.meas tran inbefore2 PARAM='(ph2eup2-min(aarrive2,barrive2))*1e9'
.meas tran outbefore2 PARAM='(ph2eup2-max(min(oarrive2,qarrive2),min(obarrive2,qbarrive2)))*1e9'
.meas tran ihalf3 WHEN v(NCA)='vdd/2' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran jhalf3 WHEN v(NCB)='vdd/2' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ohalf3 WHEN v(CAO)='vdd/2' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran qhalf3 WHEN v(CBO)='vdd/2' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ibhalf3 WHEN v(CAB)='vdd/2' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran jbhalf3 WHEN v(CBB)='vdd/2' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran obhalf3 WHEN v(CAOB)='vdd/2' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran qbhalf3 WHEN v(CBOB)='vdd/2' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran lag3 PARAM='(min(ohalf3,qhalf3)-min(ihalf3,jhalf3))*1e9'
.meas tran lagb3 PARAM='(min(obhalf3,qbhalf3)-min(ibhalf3,jbhalf3))*1e9'
.meas tran oarrive3 WHEN v(CAO)='0.9*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran qarrive3 WHEN v(CBO)='0.9*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran obarrive3 WHEN v(CAOB)='0.1*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran qbarrive3 WHEN v(CBOB)='0.1*vdd' FALL=1 TD={t0+3*tper+0.25*tper}
.meas tran ph2eup3 WHEN v(PH2E)='0.1*vdd' RISE=1 TD={t0+3*tper+0.25*tper}
.meas tran inbefore3 PARAM='(ph2eup3-min(aarrive3,barrive3))*1e9'
.meas tran outbefore3 PARAM='(ph2eup3-max(min(oarrive3,qarrive3),min(obarrive3,qbarrive3)))*1e9'
.meas tran ihalf4 WHEN v(NCA)='vdd/2' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran jhalf4 WHEN v(NCB)='vdd/2' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ohalf4 WHEN v(CAO)='vdd/2' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran qhalf4 WHEN v(CBO)='vdd/2' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ibhalf4 WHEN v(CAB)='vdd/2' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran jbhalf4 WHEN v(CBB)='vdd/2' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran obhalf4 WHEN v(CAOB)='vdd/2' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran qbhalf4 WHEN v(CBOB)='vdd/2' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran lag4 PARAM='(min(ohalf4,qhalf4)-min(ihalf4,jhalf4))*1e9'
.meas tran lagb4 PARAM='(min(obhalf4,qbhalf4)-min(ibhalf4,jbhalf4))*1e9'
.meas tran oarrive4 WHEN v(CAO)='0.9*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran qarrive4 WHEN v(CBO)='0.9*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran obarrive4 WHEN v(CAOB)='0.1*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran qbarrive4 WHEN v(CBOB)='0.1*vdd' FALL=1 TD={t0+4*tper+0.25*tper}
.meas tran ph2eup4 WHEN v(PH2E)='0.1*vdd' RISE=1 TD={t0+4*tper+0.25*tper}
.meas tran inbefore4 PARAM='(ph2eup4-min(aarrive4,barrive4))*1e9'
.meas tran outbefore4 PARAM='(ph2eup4-max(min(oarrive4,qarrive4),min(obarrive4,qbarrive4)))*1e9'
.meas tran output_lag_min_ns PARAM='min(min(min(lag2,lag3),lag4),min(min(lagb2,lagb3),lagb4))'
.meas tran output_lag_max_ns PARAM='max(max(max(lag2,lag3),lag4),max(max(lagb2,lagb3),lagb4))'
.meas tran chop_before_ph2e_ns PARAM='min(min(inbefore2,inbefore3),inbefore4)'
.meas tran output_chop_before_ph2e_ns PARAM='min(min(outbefore2,outbefore3),outbefore4)'

* Divider master node, which floats while LATE1 is low: its change over most of the float in
* periods 3 and 4, one with it high and one low. At the hot corners this is the leakage run.
.meas tran hold3_early FIND v(XDUT.HOLD) AT={t0+3.5*tper+10n}
.meas tran hold3_late FIND v(XDUT.HOLD) AT={t0+4*tper-2n}
.meas tran hold4_early FIND v(XDUT.HOLD) AT={t0+4.5*tper+10n}
.meas tran hold4_late FIND v(XDUT.HOLD) AT={t0+5*tper-2n}
.meas tran hold_droop_mv PARAM='max(abs(hold3_late-hold3_early),abs(hold4_late-hold4_early))*1e3'

* chopper state in ph2 of periods 2 to 5, which must alternate
.meas tran ca2_v FIND v(NCA) AT={t0+2*tper+0.75*tper}
.meas tran cb2_v FIND v(NCB) AT={t0+2*tper+0.75*tper}
.meas tran ca3_v FIND v(NCA) AT={t0+3*tper+0.75*tper}
.meas tran cb3_v FIND v(NCB) AT={t0+3*tper+0.75*tper}
.meas tran ca4_v FIND v(NCA) AT={t0+4*tper+0.75*tper}
.meas tran cb4_v FIND v(NCB) AT={t0+4*tper+0.75*tper}
.meas tran ca5_v FIND v(NCA) AT={t0+5*tper+0.75*tper}
.meas tran cb5_v FIND v(NCB) AT={t0+5*tper+0.75*tper}

* DAC select in ph2 of periods 2 to 4, where BIT is 0, 1, 0
.meas tran bit2_v FIND v(BIT) AT={t0+2*tper+0.75*tper}
.meas tran dacp2_v FIND v(DACP) AT={t0+2*tper+0.75*tper}
.meas tran dacn2_v FIND v(DACN) AT={t0+2*tper+0.75*tper}
.meas tran dacpb2_v FIND v(DACPB) AT={t0+2*tper+0.75*tper}
.meas tran dacnb2_v FIND v(DACNB) AT={t0+2*tper+0.75*tper}
.meas tran bit3_v FIND v(BIT) AT={t0+3*tper+0.75*tper}
.meas tran dacp3_v FIND v(DACP) AT={t0+3*tper+0.75*tper}
.meas tran dacn3_v FIND v(DACN) AT={t0+3*tper+0.75*tper}
.meas tran dacpb3_v FIND v(DACPB) AT={t0+3*tper+0.75*tper}
.meas tran dacnb3_v FIND v(DACNB) AT={t0+3*tper+0.75*tper}
.meas tran bit4_v FIND v(BIT) AT={t0+4*tper+0.75*tper}
.meas tran dacp4_v FIND v(DACP) AT={t0+4*tper+0.75*tper}
.meas tran dacn4_v FIND v(DACN) AT={t0+4*tper+0.75*tper}
.meas tran dacpb4_v FIND v(DACPB) AT={t0+4*tper+0.75*tper}
.meas tran dacnb4_v FIND v(DACNB) AT={t0+4*tper+0.75*tper}
.meas tran dacp_rise WHEN v(DACP)='vdd/2' RISE=1 TD={t0+3.25*tper}
.meas tran ph2_rise3 WHEN v(PH2)='vdd/2' RISE=1 TD={t0+3.25*tper}
.meas tran dacp_after_ph2_ns PARAM='(dacp_rise-ph2_rise3)*1e9'

* DCLK after the level shifter against PH2, and BIT around the DCLK rise of period 3
.meas tran dclk_rise3 WHEN v(DCLKD)='vddd/2' RISE=1 TD={t0+3.25*tper}
.meas tran dclk_after_ph2_ns PARAM='(dclk_rise3-ph2_rise3)*1e9'
.meas tran bit_rise3 WHEN v(BITD)='vddd/2' RISE=1 TD={t0+2.9*tper}
.meas tran bit_fall4 WHEN v(BITD)='vddd/2' FALL=1 TD={t0+3.9*tper}
.meas tran bit_setup_ns PARAM='(dclk_rise3-bit_rise3)*1e9'
.meas tran bit_hold_ns PARAM='(bit_fall4-dclk_rise3)*1e9'
.meas tran strobe_rise3 WHEN v(STROBE)='vdd/2' RISE=1 TD={t0+2.9*tper}
.meas tran clk_rise3 WHEN v(CLK)='vdd/2' RISE=1 TD={t0+2.9*tper}
.meas tran strobe_after_clk_ns PARAM='(strobe_rise3-clk_rise3)*1e9'
.meas tran flop3_v FIND v(FLOPQ) AT={t0+4.1*tper}

* AVDD current over four whole periods, clock generator with its loads, and comparator with level shifter
.meas tran iclk_a AVG i(VAVDDCLK) FROM={t0+2*tper} TO={t0+6*tper}
.meas tran iavdd_clkgen_ua PARAM='-iclk_a*1e6'
.meas tran icmp_a AVG i(VAVDD) FROM={t0+2*tper} TO={t0+6*tper}
.meas tran iavdd_comparator_ua PARAM='-icmp_a*1e6'

* Waveforms of the phases for the edge times, which benches/clock_edges.py reads after the run.
* The control block runs the .tran and quits, since ngspice -b would otherwise run it again.
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata clkgen_phases.dat v(vgate) v(vchop) v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(dacp) v(dacpb) v(dacn) v(dacnb) v(ca) v(cab) v(cb) v(cbb) v(cao) v(caob) v(cbo) v(cbob)
quit
.endc

.end
