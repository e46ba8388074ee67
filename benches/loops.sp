gulchop loops: loop gains of OTA1, OTA2 and the VCMI regulator in the ph2 configuration

* supplies and bias current
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
IBIAS 0 ibias 10u
RIBIAS ibias 0 10Meg
CIBIAS ibias 0 1p

* phases held in ph2
VPH1 ph1_source 0 0
VPH1B ph1b_source 0 {vdd}
VPH2 ph2_source 0 {vdd}
VPH2B ph2b_source 0 0
RPH1 ph1_source ph1 100
RPH1B ph1b_source ph1b 100
RPH2 ph2_source ph2 100
RPH2B ph2b_source ph2b 100

* reference levels, AC ground for the sampling capacitors
VREF ref_source 0 1.65
RREF ref_source ref 100

XBIAS avdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo bias

* OTA1 with integ1's ph2 loads, chopper held in its direct state. Cs2 of integ2 loads
* the outputs in ph1 only and is left out.
XOTA1 avdd 0 in1p in1n out1p out1n vbp vbpc vbn vbnc vcmo ph1 ph1b ph2 ph2b ota1
XCHOPINPN sum1p avdd chop1p 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCHOPINPP sum1p 0 chop1p avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XCHOPINNN sum1n avdd chop1n 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCHOPINNP sum1n 0 chop1n avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XCHOPOUTPN out1p avdd x1p 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCHOPOUTPP out1p 0 x1p avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XCHOPOUTNN out1n avdd x1n 0 sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCHOPOUTNP out1n 0 x1n avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XCI1P x1p sum1n cap_cmim w=73.03u l=73.03u
XCI1N x1n sum1p cap_cmim w=73.03u l=73.03u
XCS1P sum1p cs1p cap_cmim w=36.51u l=36.51u
XCS1N sum1n cs1n cap_cmim w=36.51u l=36.51u
XRCS1P cs1p ref 0 rppd w=1u l=3.6u
XRCS1N cs1n ref 0 rppd w=1u l=3.6u
XCG1P sum1p ref cap_cmim w=2.07u l=2.07u
XCG1N sum1n ref cap_cmim w=2.07u l=2.07u
CWSUM1P sum1p 0 20f
CWSUM1N sum1n 0 20f
CWX1P x1p 0 20f
CWX1N x1n 0 20f

* OTA2 with integ2's ph2 loads and the comparator input
XOTA2 avdd 0 in2p in2n out2p out2n vbp vbpc vbn vbnc vcmo ph1 ph1b ph2 ph2b ota2
XCI2P out2p sum2n cap_cmim w=36.51u l=36.51u
XCI2N out2n sum2p cap_cmim w=36.51u l=36.51u
XCS2P sum2p cs2p cap_cmim w=18.26u l=18.26u
XCS2N sum2n cs2n cap_cmim w=18.26u l=18.26u
XRCS2P cs2p ref 0 rppd w=1u l=3.6u
XRCS2N cs2n ref 0 rppd w=1u l=3.6u
XCD2P sum2p cd2p cap_cmim w=12.91u l=12.91u
XCD2N sum2n cd2n cap_cmim w=12.91u l=12.91u
XRCD2P cd2p ref 0 rppd w=1u l=3.6u
XRCD2N cd2n ref 0 rppd w=1u l=3.6u
XCCOMPP out2p 0 cap_cmim w=4.47u l=4.47u
XCCOMPN out2n 0 cap_cmim w=4.47u l=4.47u
XCG2P out2p 0 cap_cmim w=2.07u l=2.07u
XCG2N out2n 0 cap_cmim w=2.07u l=2.07u
CWSUM2P sum2p 0 10f
CWSUM2N sum2n 0 10f

* Differential breaks at the OTA gates. Each is a series source and a shunt current source,
* and the two runs of each loop give its gain by Middlebrook's double injection.
VINJ1P in1p chop1p dc 0 ac 0
VINJ1N in1n chop1n dc 0 ac 0
IINJ1P 0 in1p dc 0 ac 0
IINJ1N 0 in1n dc 0 ac 0
VINJ2P in2p sum2p dc 0 ac 0
VINJ2N in2n sum2n dc 0 ac 0
IINJ2P 0 in2p dc 0 ac 0
IINJ2N 0 in2n dc 0 ac 0

* CM breaks at the series resistor between each CMFB's capacitors and its trim gates, and the
* VCMI regulator's break at the one between its error amplifier and the follower gate.
* A current source across that resistor is its Norton twin of a series voltage source,
* and a replica resistor gives the value that converts one into the other.
IVCM1 xota1.cmsense xota1.cmc dc 0 ac 0
IICM1 0 xota1.cmsense dc 0 ac 0
IVCM2 xota2.cmsense xota2.cmc dc 0 ac 0
IICM2 0 xota2.cmsense dc 0 ac 0
IVCMI xbias.eaout xbias.followgate dc 0 ac 0
IICMI 0 xbias.eaout dc 0 ac 0
VREPLICA replica_low 0 0.9
XRREPLICA replica replica_low 0 rppd w=1u l=1u
IREPLICA 0 replica dc 0 ac 1

* Operating point only: the loops are closed at DC through 1 GH chokes, differential from
* a bench-side copy of the switched-capacitor action and CM as the SC CMFB settles,
* so the AC runs see the same bias as the clocked circuit. VTARGET sets the differential
* output for the DC gain sweep.
VTARGET target 0 dc 0
EDC1P dc1p 0 vol='v(vcmi)-0.5*(v(out1p)-v(out1n)-v(target))'
EDC1N dc1n 0 vol='v(vcmi)+0.5*(v(out1p)-v(out1n)-v(target))'
LDC1P dc1p sum1p 1G
LDC1N dc1n sum1n 1G
EDC2P dc2p 0 vol='v(vcmi)-0.5*(v(out2p)-v(out2n)-v(target))'
EDC2N dc2n 0 vol='v(vcmi)+0.5*(v(out2p)-v(out2n)-v(target))'
LDC2P dc2p sum2p 1G
LDC2N dc2n sum2n 1G
EDCCM1 dccm1 0 vol='v(vbn)+0.5*(v(out1p)+v(out1n))-v(vcmo)'
LDCCM1 dccm1 xota1.cmsense 1G
EDCCM2 dccm2 0 vol='v(vbn)+0.5*(v(out2p)+v(out2n))-v(vcmo)'
LDCCM2 dccm2 xota2.cmsense 1G
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(out2p)={vdd/2} v(out2n)={vdd/2}
.nodeset v(xota1.cmsense)=0.9 v(xota2.cmsense)=0.9

* DC load on VCMI, swept for the regulator's load shift
ILOADCMI 0 vcmi dc 0

* output shorts, 1 aF except in the gm run
VSHORT1P out1p short1p 0
VSHORT1N out1n short1n 0
CSHORT1P short1p 0 1e-18
CSHORT1N short1n 0 1e-18
VSHORT2P out2p short2p 0
VSHORT2N out2n short2n 0
CSHORT2P short2p 0 1e-18
CSHORT2N short2n 0 1e-18

.control
set num_threads=1
save vcmi in1p in1n chop1p out1p out1n in2p in2n sum2p out2p out2n xota1.cmsense xota1.cmc xota2.cmsense xota2.cmc xbias.eaout xbias.followgate replica i(vinj1p) i(vinj2p) i(vshort1p) i(vshort1n) i(vshort2p) i(vshort2n)

* differential, voltage then current injection
alter vinj1p acmag=0.5
alter vinj1n acmag=-0.5
alter vinj2p acmag=0.5
alter vinj2n acmag=-0.5
ac dec 20 10 10G
let tv1 = -v(chop1p)/v(in1p)
let tv2 = -v(sum2p)/v(in2p)
let gain1 = (v(out1p)-v(out1n))/(v(in1p)-v(in1n))
let gain2 = (v(out2p)-v(out2n))/(v(in2p)-v(in2n))
alter vinj1p acmag=0
alter vinj1n acmag=0
alter vinj2p acmag=0
alter vinj2n acmag=0
alter iinj1p acmag=0.5
alter iinj1n acmag=-0.5
alter iinj2p acmag=0.5
alter iinj2n acmag=-0.5
ac dec 20 10 10G
let ti1 = i(vinj1p)/(0.5-i(vinj1p))
let ti2 = i(vinj2p)/(0.5-i(vinj2p))
alter iinj1p acmag=0
alter iinj1n acmag=0
alter iinj2p acmag=0
alter iinj2n acmag=0

* common mode, voltage then current injection
alter ivcm1 acmag=1
alter ivcm2 acmag=1
ac dec 20 10 10G
let tvcm1 = -v(xota1.cmsense)/(v(xota1.cmsense)+v(replica))
let tvcm2 = -v(xota2.cmsense)/(v(xota2.cmsense)+v(replica))
alter ivcm1 acmag=0
alter ivcm2 acmag=0
alter iicm1 acmag=1
alter iicm2 acmag=1
ac dec 20 10 10G
let ix1 = (v(xota1.cmsense)-v(xota1.cmc))/v(replica)
let ix2 = (v(xota2.cmsense)-v(xota2.cmc))/v(replica)
let ticm1 = (1-ix1)/ix1
let ticm2 = (1-ix2)/ix2
alter iicm1 acmag=0
alter iicm2 acmag=0

* VCMI regulator, voltage then current injection
alter ivcmi acmag=1
ac dec 20 10 10G
let tvcmi = -v(xbias.eaout)/(v(xbias.eaout)+v(replica))
alter ivcmi acmag=0
alter iicmi acmag=1
ac dec 20 10 10G
let ixcmi = (v(xbias.eaout)-v(xbias.followgate))/v(replica)
let ticmi = (1-ixcmi)/ixcmi
alter iicmi acmag=0

* transconductance with the outputs shorted
alter cshort1p c=1
alter cshort1n c=1
alter cshort2p c=1
alter cshort2n c=1
alter vinj1p acmag=0.5
alter vinj1n acmag=-0.5
alter vinj2p acmag=0.5
alter vinj2n acmag=-0.5
ac dec 20 10 10G
let gm1 = mag((i(vshort1p)-i(vshort1n))/(v(in1p)-v(in1n)))
let gm2 = mag((i(vshort2p)-i(vshort2n))/(v(in2p)-v(in2n)))

* DC gain over 0.25 V per side around VCMO
dc vtarget -0.5 0.5 0.02
let vod1 = v(out1p)-v(out1n)
let vod2 = v(out2p)-v(out2n)
let dcgain1_db = db(deriv(vod1)/deriv(v(in1p)-v(in1n)))
let dcgain2_db = db(deriv(vod2)/deriv(v(in2p)-v(in2n)))
meas dc mingain1 min dcgain1_db from=-0.5 to=0.5
meas dc mingain2 min dcgain2_db from=-0.5 to=0.5
echo "ota1_min_gain_db = $&mingain1"
echo "ota2_min_gain_db = $&mingain2"

* VCMI shift for 15 uA sunk
dc iloadcmi 0 15u 1u
meas dc vcmi_unloaded find v(vcmi) at=0
meas dc vcmi_loaded find v(vcmi) at=15u
let vcmi_shift = (vcmi_loaded-vcmi_unloaded)*1e3
echo "vcmi_15ua_shift_mv = $&vcmi_shift"

* combine the injections, in the plot of the last AC run
setplot ac7
let t1 = (ac1.tv1*ac2.ti1-1)/(ac1.tv1+ac2.ti1+2)
let t2 = (ac1.tv2*ac2.ti2-1)/(ac1.tv2+ac2.ti2+2)
let tcm1 = (ac3.tvcm1*ac4.ticm1-1)/(ac3.tvcm1+ac4.ticm1+2)
let tcm2 = (ac3.tvcm2*ac4.ticm2-1)/(ac3.tvcm2+ac4.ticm2+2)
let tcmi = (ac5.tvcmi*ac6.ticmi-1)/(ac5.tvcmi+ac6.ticmi+2)
let t1_db = db(t1)
let t2_db = db(t2)
let tcm1_db = db(tcm1)
let tcm2_db = db(tcm2)
let tcmi_db = db(tcmi)
let t1_deg = 180/pi*cph(t1)
let t2_deg = 180/pi*cph(t2)
let tcm1_deg = 180/pi*cph(tcm1)
let tcm2_deg = 180/pi*cph(tcm2)
let tcmi_deg = 180/pi*cph(tcmi)
let gain1_db = db(ac1.gain1)
let gain2_db = db(ac1.gain2)

meas ac ugf1 when t1_db=0 fall=1
meas ac ugf2 when t2_db=0 fall=1
meas ac ugfcm1 when tcm1_db=0 fall=1
meas ac ugfcm2 when tcm2_db=0 fall=1
meas ac ugfcmi when tcmi_db=0 fall=1
meas ac phase1 find t1_deg at=ugf1
meas ac phase2 find t2_deg at=ugf2
meas ac phasecm1 find tcm1_deg at=ugfcm1
meas ac phasecm2 find tcm2_deg at=ugfcm2
meas ac phasecmi find tcmi_deg at=ugfcmi
meas ac dccmi find tcmi_db at=100
meas ac dcgain1 find gain1_db at=100
meas ac dcgain2 find gain2_db at=100
meas ac gmota1 find gm1 at=100k
meas ac gmota2 find gm2 at=100k

let ota1_pm = 180+phase1
let ota2_pm = 180+phase2
let ota1_cm_pm = 180+phasecm1
let ota2_cm_pm = 180+phasecm2
let vcmi_pm = 180+phasecmi
let vcmi_ugf = ugfcmi/1e3
let ota1_ugf = ugf1/1e6
let ota2_ugf = ugf2/1e6
let ota1_cm_ugf = ugfcm1/1e6
let ota2_cm_ugf = ugfcm2/1e6
let ota1_gm = gmota1*1e3
let ota2_gm = gmota2*1e3
echo "ota1_pm_deg = $&ota1_pm"
echo "ota1_cm_pm_deg = $&ota1_cm_pm"
echo "ota2_pm_deg = $&ota2_pm"
echo "ota2_cm_pm_deg = $&ota2_cm_pm"
echo "ota1_ugf_mhz = $&ota1_ugf"
echo "ota1_cm_ugf_mhz = $&ota1_cm_ugf"
echo "ota2_ugf_mhz = $&ota2_ugf"
echo "ota2_cm_ugf_mhz = $&ota2_cm_ugf"
echo "ota1_dc_gain_db = $&dcgain1"
echo "ota2_dc_gain_db = $&dcgain2"
echo "ota1_gm_ms = $&ota1_gm"
echo "vcmi_pm_deg = $&vcmi_pm"
echo "vcmi_ugf_khz = $&vcmi_ugf"
echo "vcmi_loop_dc_db = $&dccmi"
echo "ota2_gm_ms = $&ota2_gm"
.endc

.end
