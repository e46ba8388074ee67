comparator_decision: StrongARM delay for 1 mV after either previous decision, then a slow ramp for offset and hysteresis

.options reltol=1e-4
.param tper=195.3n
.param t0=5n

* supplies
VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 0.5
VDVDD DVDD_SRC 0 {vddd}
RDVDD DVDD_SRC DVDD 0.5
VVSS VSS 0 0

* strobe as ph1, from t0 on
VSTB STB_SRC VSS PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RSTB STB_SRC STROBE 200

* Half the differential input on each side, around VCMO, through an OTA2-like output.
* Decisions 1 to 5 see +1, +1, -1, -1, +1 mV. From decision 6 the input ramps from -1 to +1 mV
* over 20 periods and back, 0.1 mV a period. Inputs move in the middle of the reset phase.
VCM CM_SRC VSS {vdd/2}
RCM CM_SRC CM 100
VHALFP INP_SRC CM PWL(0 0.5m {t0+1.75*tper} 0.5m {t0+1.75*tper+1n} -0.5m {t0+3.75*tper} -0.5m
+ {t0+3.75*tper+1n} 0.5m {t0+4.75*tper} 0.5m {t0+4.75*tper+1n} -0.5m {t0+24.75*tper} 0.5m {t0+44.75*tper} -0.5m)
VHALFN CM INN_SRC PWL(0 0.5m {t0+1.75*tper} 0.5m {t0+1.75*tper+1n} -0.5m {t0+3.75*tper} -0.5m
+ {t0+3.75*tper+1n} 0.5m {t0+4.75*tper} 0.5m {t0+4.75*tper+1n} -0.5m {t0+24.75*tper} 0.5m {t0+44.75*tper} -0.5m)
RINP INP_SRC INP 5k
RINN INN_SRC INN 5k
CINP INP VSS 2p
CINN INN VSS 2p

XDUT AVDD VSS INP INN STROBE Q QB comparator

* loads: the level shifter on Q and, for the clock generator's BIT buffer, its gate estimate
XLS AVDD DVDD VSS Q VSS BITD DCLKD levelshift
CBITLOAD Q VSS 5f
CQBLOAD QB VSS 5f

.tran 0.2n {t0+44.9*tper}
.save v(STROBE) v(Q) v(QB) v(INP_SRC) v(INN_SRC) v(xdut.SETB) v(xdut.RSTB) i(VAVDD)

* strobe edges of decisions 2 to 5
.meas tran tstb2 WHEN v(STROBE)='vdd/2' RISE=1 TD={t0+0.9*tper}
.meas tran tstb3 WHEN v(STROBE)='vdd/2' RISE=1 TD={t0+1.9*tper}
.meas tran tstb4 WHEN v(STROBE)='vdd/2' RISE=1 TD={t0+2.9*tper}
.meas tran tstb5 WHEN v(STROBE)='vdd/2' RISE=1 TD={t0+3.9*tper}

* the latch output that falls, and Q where it has to change
.meas tran tset2 WHEN v(xdut.SETB)='vdd/2' FALL=1 TD={t0+0.9*tper}
.meas tran trst3 WHEN v(xdut.RSTB)='vdd/2' FALL=1 TD={t0+1.9*tper}
.meas tran tq3 WHEN v(Q)='vdd/2' FALL=1 TD={t0+1.9*tper}
.meas tran trst4 WHEN v(xdut.RSTB)='vdd/2' FALL=1 TD={t0+2.9*tper}
.meas tran tset5 WHEN v(xdut.SETB)='vdd/2' FALL=1 TD={t0+3.9*tper}
.meas tran tq5 WHEN v(Q)='vdd/2' RISE=1 TD={t0+3.9*tper}

* delays in ns, from STROBE rising to the decision reaching the latch (repeat) or Q (change)
.meas tran plus_after_plus_ns PARAM='(tset2-tstb2)*1e9'
.meas tran minus_after_plus_ns PARAM='(tq3-tstb3)*1e9'
.meas tran minus_after_minus_ns PARAM='(trst4-tstb4)*1e9'
.meas tran plus_after_minus_ns PARAM='(tq5-tstb5)*1e9'
.meas tran minus_after_plus_latch_ns PARAM='(trst3-tstb3)*1e9'
.meas tran plus_after_minus_latch_ns PARAM='(tset5-tstb5)*1e9'
.meas tran decision_max_ns PARAM='max(max(plus_after_plus_ns,minus_after_plus_ns),max(minus_after_minus_ns,plus_after_minus_ns))'

* Q at the end of each decision period, which must read 1, 1, 0, 0, 1
.meas tran q2_v FIND v(Q) AT={t0+1.9*tper}
.meas tran q3_v FIND v(Q) AT={t0+2.9*tper}
.meas tran q4_v FIND v(Q) AT={t0+3.9*tper}
.meas tran q5_v FIND v(Q) AT={t0+4.9*tper}

* Trip points on the ramp, read from the sources because the inputs themselves carry the kickback
* at the moment Q moves. The input moves 0.1 mV a period, so each is resolved to 0.1 mV.
.meas tran trip_up_p FIND v(INP_SRC) WHEN v(Q)='vdd/2' RISE=1 TD={t0+5.5*tper}
.meas tran trip_up_n FIND v(INN_SRC) WHEN v(Q)='vdd/2' RISE=1 TD={t0+5.5*tper}
.meas tran trip_down_p FIND v(INP_SRC) WHEN v(Q)='vdd/2' FALL=1 TD={t0+25*tper}
.meas tran trip_down_n FIND v(INN_SRC) WHEN v(Q)='vdd/2' FALL=1 TD={t0+25*tper}
.meas tran offset_mv PARAM='(trip_up_p-trip_up_n+trip_down_p-trip_down_n)/2*1e3'
.meas tran hysteresis_mv PARAM='(trip_up_p-trip_up_n-trip_down_p+trip_down_n)*1e3'

* AVDD current of comparator and bit level shifter
.meas tran iavdd_a AVG i(VAVDD) FROM={t0+tper} TO={t0+5*tper}
.meas tran iavdd_ua PARAM='-iavdd_a*1e6'

.end
