comparator_decision: trip points after either decision by bisection, then the delay for 1 mV either side of the offset

.options reltol=1e-4
.param tper=195.3n
.param t0=5n

* differential inputs of decisions 1 to 5, each applied in the middle of the reset phase before it
.param in1=0 in2=0 in3=0 in4=0 in5=0

* supplies
VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 0.5
VDVDD DVDD_SRC 0 {vddd}
RDVDD DVDD_SRC DVDD 0.5
VVSS VSS 0 0

* strobe as ph1, from t0 on
VSTB STB_SRC VSS PULSE(0 {vdd} {t0} 1n 1n {tper/2-1n} {tper})
RSTB STB_SRC STROBE 200

* half the differential input on each side, around VCMO, through an OTA2-like output
VCM CM_SRC VSS {vdd/2}
RCM CM_SRC CM 100
VHALFP INP_SRC CM PWL(0 {in1/2} {t0+0.75*tper} {in1/2} {t0+0.75*tper+1n} {in2/2}
+ {t0+1.75*tper} {in2/2} {t0+1.75*tper+1n} {in3/2} {t0+2.75*tper} {in3/2} {t0+2.75*tper+1n} {in4/2}
+ {t0+3.75*tper} {in4/2} {t0+3.75*tper+1n} {in5/2})
VHALFN CM INN_SRC PWL(0 {in1/2} {t0+0.75*tper} {in1/2} {t0+0.75*tper+1n} {in2/2}
+ {t0+1.75*tper} {in2/2} {t0+1.75*tper+1n} {in3/2} {t0+2.75*tper} {in3/2} {t0+2.75*tper+1n} {in4/2}
+ {t0+3.75*tper} {in4/2} {t0+3.75*tper+1n} {in5/2})
RINP INP_SRC INP 5k
RINN INN_SRC INN 5k
CINP INP VSS 2p
CINN INN VSS 2p

XDUT AVDD VSS INP INN STROBE Q QB comparator

* loads: the level shifter on Q and, for the clock generator's BIT buffer, its gate estimate
XLS AVDD DVDD VSS Q VSS BITD DCLKD levelshift
CBITLOAD Q VSS 5f
CQBLOAD QB VSS 5f

.control
set num_threads=1
save v(AVDD_SRC) v(STROBE) v(Q) v(INP) v(INN) v(INP_SRC) v(INN_SRC) v(xdut.SETB) v(xdut.RSTB) i(VAVDD)
let tper = 195.3n
let t0 = 5n

* Trip point after a low and after a high decision. Decision 1 sees 60 mV to set the state,
* decision 2 sees 1 mV beyond the bracket on the same side, and decision 3 the trial input.
* The input network keeps 0.8 % of a step at the next decision, which would read as hysteresis,
* so the previous input stays within 1 mV of the trial. 14 halvings of 80 mV resolve 5 uV.
let tread = t0+2.9*tper
let tstop = t0+2.95*tper
let trips = vector(2)
let side = 0
while side < 2
  let far = -60m+side*120m
  let low = -40m
  let high = 40m
  repeat 14
    let trial = (low+high)/2
    let previous = low-1m
    if side > 0
      let previous = high+1m
    end
    alterparam in1 = $&far
    alterparam in2 = $&previous
    alterparam in3 = $&trial
    alterparam in4 = $&trial
    alterparam in5 = $&trial
    reset
    * a trial reads only which way the latch went, so its steps may grow to 2 ns between edges
    * (without a largest step ngspice takes the 0.2 ns print step as one); the delay run below
    * keeps 0.2 ns
    tran 0.2n $&tstop 0 2n
    meas tran qtrial find v(Q) at=$&tread
    let vhalf = v(AVDD_SRC)[0]/2
    if qtrial > vhalf
      let high = trial
    else
      let low = trial
    end
    destroy all
  end
  let trips[side] = (low+high)/2
  let side = side+1
end
let offset = (trips[0]+trips[1])/2
let offset_mv = offset*1e3
let hysteresis_mv = (trips[0]-trips[1])*1e3
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"

* Delays for 1 mV either side of the offset: decisions 1 to 5 see +1, +1, -1, -1, +1 mV
let plus = offset+1m
let minus = offset-1m
alterparam in1 = $&plus
alterparam in2 = $&plus
alterparam in3 = $&minus
alterparam in4 = $&minus
alterparam in5 = $&plus
reset
let tstop = t0+4.95*tper
tran 0.2n $&tstop
let vhalf = v(AVDD_SRC)[0]/2
let after2 = t0+0.9*tper
let after3 = t0+1.9*tper
let after4 = t0+2.9*tper
let after5 = t0+3.9*tper

* strobe edges of decisions 2 to 5
meas tran tstb2 when v(STROBE)=$&vhalf rise=1 td=$&after2
meas tran tstb3 when v(STROBE)=$&vhalf rise=1 td=$&after3
meas tran tstb4 when v(STROBE)=$&vhalf rise=1 td=$&after4
meas tran tstb5 when v(STROBE)=$&vhalf rise=1 td=$&after5

* the latch output that falls, and Q where it has to change
meas tran tset2 when v(xdut.SETB)=$&vhalf fall=1 td=$&after2
meas tran trst3 when v(xdut.RSTB)=$&vhalf fall=1 td=$&after3
meas tran tq3 when v(Q)=$&vhalf fall=1 td=$&after3
meas tran trst4 when v(xdut.RSTB)=$&vhalf fall=1 td=$&after4
meas tran tset5 when v(xdut.SETB)=$&vhalf fall=1 td=$&after5
meas tran tq5 when v(Q)=$&vhalf rise=1 td=$&after5

* delays in ns, from STROBE rising to the decision reaching the latch (repeat) or Q (change)
let plus_after_plus_ns = (tset2-tstb2)*1e9
let minus_after_plus_ns = (tq3-tstb3)*1e9
let minus_after_minus_ns = (trst4-tstb4)*1e9
let plus_after_minus_ns = (tq5-tstb5)*1e9
let minus_after_plus_latch_ns = (trst3-tstb3)*1e9
let plus_after_minus_latch_ns = (tset5-tstb5)*1e9
let decision_max_ns = plus_after_plus_ns
if minus_after_plus_ns > decision_max_ns
  let decision_max_ns = minus_after_plus_ns
end
if minus_after_minus_ns > decision_max_ns
  let decision_max_ns = minus_after_minus_ns
end
if plus_after_minus_ns > decision_max_ns
  let decision_max_ns = plus_after_minus_ns
end
echo "plus_after_plus_ns = $&plus_after_plus_ns"
echo "minus_after_plus_ns = $&minus_after_plus_ns"
echo "minus_after_minus_ns = $&minus_after_minus_ns"
echo "plus_after_minus_ns = $&plus_after_minus_ns"
echo "minus_after_plus_latch_ns = $&minus_after_plus_latch_ns"
echo "plus_after_minus_latch_ns = $&plus_after_minus_latch_ns"
echo "decision_max_ns = $&decision_max_ns"

* Q at the end of each decision period, which must read 1, 1, 0, 0, 1
let qread = t0+1.9*tper
meas tran q2_v find v(Q) at=$&qread
let qread = t0+2.9*tper
meas tran q3_v find v(Q) at=$&qread
let qread = t0+3.9*tper
meas tran q4_v find v(Q) at=$&qread
let qread = t0+4.9*tper
meas tran q5_v find v(Q) at=$&qread
echo "q2_v = $&q2_v"
echo "q3_v = $&q3_v"
echo "q4_v = $&q4_v"
echo "q5_v = $&q5_v"

* Kickback: peak differential and common-mode disturbance of the inputs against their sources
* over decision 3, which changes the state
let kick_diff = (v(INP)-v(INN))-(v(INP_SRC)-v(INN_SRC))
let kick_cm = (v(INP)+v(INN))/2-(v(INP_SRC)+v(INN_SRC))/2
let kick_end = tstb3+tper/2
meas tran kick_diff_max max kick_diff from=$&tstb3 to=$&kick_end
meas tran kick_diff_min min kick_diff from=$&tstb3 to=$&kick_end
meas tran kick_cm_max max kick_cm from=$&tstb3 to=$&kick_end
meas tran kick_cm_min min kick_cm from=$&tstb3 to=$&kick_end
let kickback_diff_mv = 1e3*abs(kick_diff_max)
if abs(kick_diff_min) > abs(kick_diff_max)
  let kickback_diff_mv = 1e3*abs(kick_diff_min)
end
let kickback_cm_mv = 1e3*abs(kick_cm_max)
if abs(kick_cm_min) > abs(kick_cm_max)
  let kickback_cm_mv = 1e3*abs(kick_cm_min)
end
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"

* AVDD current of comparator and bit level shifter
let iavdd_from = t0+tper
let iavdd_to = t0+4*tper
meas tran iavdd_a avg i(VAVDD) from=$&iavdd_from to=$&iavdd_to
let iavdd_ua = -iavdd_a*1e6
echo "iavdd_ua = $&iavdd_ua"
.endc

.end
