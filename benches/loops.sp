gulchop loops: loop gains of OTA1, OTA2 and the VCMI regulator, integrating (ph2) and holding

.include ph2_hold.inc

.include integ1_core.inc

* OTA2 with Ci2 around it and x2's loads, the comparator and integ1's Cg gates
.subckt loops_integ2_core AVDD VSS SUMP SUMN OTAINP OTAINN X2P X2N
+ VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B REF
XOTA AVDD VSS OTAINP OTAINN X2P X2N VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B ota2
XCI2P1 SUMP X2P integ2_unit
XCI2P2 SUMP X2P integ2_unit
XCI2P3 SUMP X2P integ2_unit
XCI2P4 SUMP X2P integ2_unit
XCI2N1 SUMN X2N integ2_unit
XCI2N2 SUMN X2N integ2_unit
XCI2N3 SUMN X2N integ2_unit
XCI2N4 SUMN X2N integ2_unit
XCOMP AVDD VSS X2P X2N PH1 Q QB comparator
CQ Q VSS 10f
CQB QB VSS 10f
XSGP X2P GLEFTP PH1 PH1B AVDD VSS integ1_tgate_small
XSGN X2N GLEFTN PH1 PH1B AVDD VSS integ1_tgate_small
XCGP REF GLEFTP cap_cmim w=2.015u l=2.015u
XCGN REF GLEFTN cap_cmim w=2.015u l=2.015u
* integ2's wire estimates
CWSUMP SUMP VSS 5f
CWSUMN SUMN VSS 5f
CWX2P X2P VSS 15f
CWX2N X2N VSS 15f
.ends loops_integ2_core

* OTA1 integrating: ph2 gates as in integ1, Cs1 to REFP and REFN, Cg plates shorted
XI1 avdd 0 sum1p sum1n chin1p chin1n in1p in1n out1p out1n x1p x1n vbp vbpc vbn vbnc vcmo
+ ph1 ph1b ph2 ph2b ca cab cb cbb cao caob cbo cbob ref bench_integ1_core
* integ1's summing-node switch width
XMSUMP right1p ph2 sum1p 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMSUMN right1n ph2 sum1n 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMCMP right1p ph1 vcmi 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMCMN right1n ph1 vcmi 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XCS1P right1p left1p bench_cs1_side
XCS1N right1n left1n bench_cs1_side
XSINP left1p ref ph1 ph1b avdd 0 integ1_tgate_plate
XSINN left1n ref ph1 ph1b avdd 0 integ1_tgate_plate
XSDACPP left1p refp ph2 ph2b avdd 0 integ1_tgate_plate
XSDACPN left1n refn ph2 ph2b avdd 0 integ1_tgate_plate
XSDACNP left1p refn ph1 ph1b avdd 0 integ1_tgate_plate
XSDACNN left1n refp ph1 ph1b avdd 0 integ1_tgate_plate
XSGP1 gleft1p ref ph1 ph1b avdd 0 integ1_tgate_small
XSGN1 gleft1n ref ph1 ph1b avdd 0 integ1_tgate_small
XSGSHORT1 gleft1p gleft1n ph2 ph2b avdd 0 integ1_tgate_small
XCGP1 right1n gleft1p cap_cmim w=2.015u l=2.015u
XCGN1 right1p gleft1n cap_cmim w=2.015u l=2.015u
CWLEFT1P left1p 0 15f
CWLEFT1N left1n 0 15f
CWRIGHT1P right1p 0 10f
CWRIGHT1N right1n 0 10f
* noise probe: the differential voltage across Cs1, which is the charge that ph2 leaves on it
ECS1 cs1_across 0 vol='v(right1p)-v(left1p)-v(right1n)+v(left1n)'

* OTA1 holding, in the gap between the phases: Ci1 alone, every sampling switch open. In ph1
* integ2's Cs2 also loads x1, so the gap is the harder of the two holding states.
XH1 avdd 0 hsum1p hsum1n hchin1p hchin1n hin1p hin1n hout1p hout1n hx1p hx1n vbp vbpc vbn vbnc vcmo
+ ph1 ph1b ph1 ph1b ca cab cb cbb cao caob cbo cbob ref bench_integ1_core
XHMSUMP vcmi ph1 hsum1p 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XHMSUMN vcmi ph1 hsum1n 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* OTA2 integrating, with integ2's ph2 gates
XI2 avdd 0 sum2p sum2n in2p in2n x2p x2n vbp vbpc vbn vbnc vcmo ph1 ph1b ph2 ph2b ref loops_integ2_core
XMSUM2P right2p ph2 sum2p 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUM2N right2n ph2 sum2n 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCM2P right2p ph1 vcmi 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCM2N right2n ph1 vcmi 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCS2P right2p left2p integ2_unit
XCS2N right2n left2n integ2_unit
XSIN2P left2p ref ph1 ph1b avdd 0 integ2_tgate
XSIN2N left2n ref ph1 ph1b avdd 0 integ2_tgate
XSSHORT2 left2p left2n ph2 ph2b avdd 0 integ2_tgate
XCD2P right2p dleft2p cap_cmim w=12.86u l=12.86u
XCD2N right2n dleft2n cap_cmim w=12.86u l=12.86u
XSDSHORT2 dleft2p dleft2n ph1 ph1b avdd 0 integ2_tgate
XSDACPP2 dleft2p refp ph2 ph2b avdd 0 integ2_tgate
XSDACPN2 dleft2n refn ph2 ph2b avdd 0 integ2_tgate
XSDACNP2 dleft2p refn ph1 ph1b avdd 0 integ2_tgate
XSDACNN2 dleft2n refp ph1 ph1b avdd 0 integ2_tgate
CWLEFT2P left2p 0 10f
CWLEFT2N left2n 0 10f
CWDLEFT2P dleft2p 0 10f
CWDLEFT2N dleft2n 0 10f
CWRIGHT2P right2p 0 5f
CWRIGHT2N right2n 0 5f
* noise probe: the charge across Cs2 and Cd2 in units of Cs2 (Cd2 is half of Cs2)
ECS2 cs2_across 0 vol='v(right2p)-v(left2p)-v(right2n)+v(left2n)+0.5*(v(right2p)-v(dleft2p)-v(right2n)+v(dleft2n))'

* OTA2 holding, in the gap
XH2 avdd 0 hsum2p hsum2n hin2p hin2n hx2p hx2n vbp vbpc vbn vbnc vcmo ph1 ph1b ph1 ph1b ref loops_integ2_core
XHMSUM2P vcmi ph1 hsum2p 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHMSUM2N vcmi ph1 hsum2n 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The drawn integ1 cannot be broken open at OTA1's gates, so OTA1 is its schematic here
.include ../spice/ota1.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice

* Differential breaks at the OTA gates. Each is a series source and a shunt current source,
* and the two runs of each loop give its gain by Middlebrook's double injection. In integ1
* the direct chopper state takes SUMP to the OTA's INN.
VINJ1P in1p chin1p dc 0 ac 0
VINJ1N in1n chin1n dc 0 ac 0
IINJ1P 0 in1p dc 0 ac 0
IINJ1N 0 in1n dc 0 ac 0
VINJH1P hin1p hchin1p dc 0 ac 0
VINJH1N hin1n hchin1n dc 0 ac 0
IINJH1P 0 hin1p dc 0 ac 0
IINJH1N 0 hin1n dc 0 ac 0
VINJ2P in2p sum2n dc 0 ac 0
VINJ2N in2n sum2p dc 0 ac 0
IINJ2P 0 in2p dc 0 ac 0
IINJ2N 0 in2n dc 0 ac 0
VINJH2P hin2p hsum2n dc 0 ac 0
VINJH2N hin2n hsum2p dc 0 ac 0
IINJH2P 0 hin2p dc 0 ac 0
IINJH2N 0 hin2n dc 0 ac 0

* CM breaks at the series resistor between each CMFB's capacitors and its trim gates, and the
* VCMI regulator's break at the one between its error amplifier and the follower gate.
* A current source across that resistor is its Norton twin of a series voltage source,
* and a replica resistor gives the value that converts one into the other.
IVCM1 xi1.xota.cmsense xi1.xota.cmc dc 0 ac 0
IICM1 0 xi1.xota.cmsense dc 0 ac 0
IVCMH1 xh1.xota.cmsense xh1.xota.cmc dc 0 ac 0
IICMH1 0 xh1.xota.cmsense dc 0 ac 0
IVCM2 xi2.xota.cmsense xi2.xota.cmc dc 0 ac 0
IICM2 0 xi2.xota.cmsense dc 0 ac 0
IVCMH2 xh2.xota.cmsense xh2.xota.cmc dc 0 ac 0
IICMH2 0 xh2.xota.cmsense dc 0 ac 0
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
EDC1P dc1p 0 vol='v(vcmi)+0.5*(v(x1p)-v(x1n)-v(target))'
EDC1N dc1n 0 vol='v(vcmi)-0.5*(v(x1p)-v(x1n)-v(target))'
LDC1P dc1p sum1p 1G
LDC1N dc1n sum1n 1G
EDCH1P dch1p 0 vol='v(vcmi)+0.5*(v(hx1p)-v(hx1n)-v(target))'
EDCH1N dch1n 0 vol='v(vcmi)-0.5*(v(hx1p)-v(hx1n)-v(target))'
LDCH1P dch1p hsum1p 1G
LDCH1N dch1n hsum1n 1G
EDC2P dc2p 0 vol='v(vcmi)+0.5*(v(x2p)-v(x2n)-v(target))'
EDC2N dc2n 0 vol='v(vcmi)-0.5*(v(x2p)-v(x2n)-v(target))'
LDC2P dc2p sum2p 1G
LDC2N dc2n sum2n 1G
EDCH2P dch2p 0 vol='v(vcmi)+0.5*(v(hx2p)-v(hx2n)-v(target))'
EDCH2N dch2n 0 vol='v(vcmi)-0.5*(v(hx2p)-v(hx2n)-v(target))'
LDCH2P dch2p hsum2p 1G
LDCH2N dch2n hsum2n 1G
EDCCM1 dccm1 0 vol='v(xi1.xota.cmref)+0.5*(v(out1p)+v(out1n))-v(vcmo)'
LDCCM1 dccm1 xi1.xota.cmsense 1G
EDCCMH1 dccmh1 0 vol='v(xh1.xota.cmref)+0.5*(v(hout1p)+v(hout1n))-v(vcmo)'
LDCCMH1 dccmh1 xh1.xota.cmsense 1G
EDCCM2 dccm2 0 vol='v(xi2.xota.cmref)+0.5*(v(x2p)+v(x2n))-v(vcmo)'
LDCCM2 dccm2 xi2.xota.cmsense 1G
EDCCMH2 dccmh2 0 vol='v(xh2.xota.cmref)+0.5*(v(hx2p)+v(hx2n))-v(vcmo)'
LDCCMH2 dccmh2 xh2.xota.cmsense 1G
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(hout1p)={vdd/2} v(hout1n)={vdd/2}
.nodeset v(x2p)={vdd/2} v(x2n)={vdd/2} v(hx2p)={vdd/2} v(hx2n)={vdd/2}
.nodeset v(xi1.xota.cmsense)=0.9 v(xh1.xota.cmsense)=0.9 v(xi2.xota.cmsense)=0.9 v(xh2.xota.cmsense)=0.9

* DC load on VCMI, swept for the regulator's load shift
ILOADCMI 0 vcmi dc 0

* The sampling capacitors' floating plates and the open CMFB sets of the holding OTAs have no
* DC path, so every node gets 1e12 ohm to ground for the operating point.
.options rshunt=1e12

* output shorts, 1 aF except in the gm run
VSHORT1P out1p short1p 0
VSHORT1N out1n short1n 0
CSHORT1P short1p 0 1e-18
CSHORT1N short1n 0 1e-18
VSHORT2P x2p short2p 0
VSHORT2N x2n short2n 0
CSHORT2P short2p 0 1e-18
CSHORT2N short2n 0 1e-18

.control
set num_threads=1
save vcmi in1p in1n chin1p chin1n out1p out1n x1p x1n hin1p hchin1p in2p in2n sum2n x2p x2n hin2p hsum2n
+ xi1.xota.cmsense xi1.xota.cmc xh1.xota.cmsense xh1.xota.cmc xi2.xota.cmsense xi2.xota.cmc
+ xh2.xota.cmsense xh2.xota.cmc xbias.eaout xbias.followgate replica
+ i(vinj1p) i(vinjh1p) i(vinj2p) i(vinjh2p) i(vshort1p) i(vshort1n) i(vshort2p) i(vshort2n)

* differential, voltage then current injection, all four loops at once
alter vinj1p acmag=0.5
alter vinj1n acmag=-0.5
alter vinjh1p acmag=0.5
alter vinjh1n acmag=-0.5
alter vinj2p acmag=0.5
alter vinj2n acmag=-0.5
alter vinjh2p acmag=0.5
alter vinjh2n acmag=-0.5
ac dec 20 10 10G
let tv1 = -v(chin1p)/v(in1p)
let tvh1 = -v(hchin1p)/v(hin1p)
let tv2 = -v(sum2n)/v(in2p)
let tvh2 = -v(hsum2n)/v(hin2p)
let gain1 = (v(out1p)-v(out1n))/(v(in1p)-v(in1n))
let gain2 = (v(x2p)-v(x2n))/(v(in2p)-v(in2n))
alter vinj1p acmag=0
alter vinj1n acmag=0
alter vinjh1p acmag=0
alter vinjh1n acmag=0
alter vinj2p acmag=0
alter vinj2n acmag=0
alter vinjh2p acmag=0
alter vinjh2n acmag=0
alter iinj1p acmag=0.5
alter iinj1n acmag=-0.5
alter iinjh1p acmag=0.5
alter iinjh1n acmag=-0.5
alter iinj2p acmag=0.5
alter iinj2n acmag=-0.5
alter iinjh2p acmag=0.5
alter iinjh2n acmag=-0.5
ac dec 20 10 10G
let ti1 = i(vinj1p)/(0.5-i(vinj1p))
let tih1 = i(vinjh1p)/(0.5-i(vinjh1p))
let ti2 = i(vinj2p)/(0.5-i(vinj2p))
let tih2 = i(vinjh2p)/(0.5-i(vinjh2p))
alter iinj1p acmag=0
alter iinj1n acmag=0
alter iinjh1p acmag=0
alter iinjh1n acmag=0
alter iinj2p acmag=0
alter iinj2n acmag=0
alter iinjh2p acmag=0
alter iinjh2n acmag=0

* common mode, voltage then current injection
alter ivcm1 acmag=1
alter ivcmh1 acmag=1
alter ivcm2 acmag=1
alter ivcmh2 acmag=1
ac dec 20 10 10G
let tvcm1 = -v(xi1.xota.cmsense)/(v(xi1.xota.cmsense)+v(replica))
let tvcmh1 = -v(xh1.xota.cmsense)/(v(xh1.xota.cmsense)+v(replica))
let tvcm2 = -v(xi2.xota.cmsense)/(v(xi2.xota.cmsense)+v(replica))
let tvcmh2 = -v(xh2.xota.cmsense)/(v(xh2.xota.cmsense)+v(replica))
alter ivcm1 acmag=0
alter ivcmh1 acmag=0
alter ivcm2 acmag=0
alter ivcmh2 acmag=0
alter iicm1 acmag=1
alter iicmh1 acmag=1
alter iicm2 acmag=1
alter iicmh2 acmag=1
ac dec 20 10 10G
let ix1 = (v(xi1.xota.cmsense)-v(xi1.xota.cmc))/v(replica)
let ixh1 = (v(xh1.xota.cmsense)-v(xh1.xota.cmc))/v(replica)
let ix2 = (v(xi2.xota.cmsense)-v(xi2.xota.cmc))/v(replica)
let ixh2 = (v(xh2.xota.cmsense)-v(xh2.xota.cmc))/v(replica)
let ticm1 = (1-ix1)/ix1
let ticmh1 = (1-ixh1)/ixh1
let ticm2 = (1-ix2)/ix2
let ticmh2 = (1-ixh2)/ixh2
alter iicm1 acmag=0
alter iicmh1 acmag=0
alter iicm2 acmag=0
alter iicmh2 acmag=0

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

* transconductance with the integrating outputs shorted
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
alter cshort1p c=1e-18
alter cshort1n c=1e-18
alter cshort2p c=1e-18
alter cshort2n c=1e-18
alter vinj1p acmag=0
alter vinj1n acmag=0
alter vinj2p acmag=0
alter vinj2n acmag=0

* DC gain over 0.25 V per side around VCMO, swept out from the balanced point in two halves.
* A sweep that starts at -0.5 V settled at ss_hot on a second solution of the DC loops for its
* first five points (OTA1's input 0.25 V off), so each half starts where the loops are balanced.
dc vtarget 0 0.5 0.02
let vod1 = v(out1p)-v(out1n)
let vod2 = v(x2p)-v(x2n)
let dcgain1_db = db(deriv(vod1)/deriv(v(in1p)-v(in1n)))
let dcgain2_db = db(deriv(vod2)/deriv(v(in2p)-v(in2n)))
let upper1 = vecmin(dcgain1_db)
let upper2 = vecmin(dcgain2_db)
set upper1 = $&upper1
set upper2 = $&upper2
set wr_singlescale
set wr_vecnames
wrdata loops_dcgain.dat vod1 dcgain1_db vod2 dcgain2_db
dc vtarget 0 -0.5 -0.02
let vod1 = v(out1p)-v(out1n)
let vod2 = v(x2p)-v(x2n)
let dcgain1_db = db(deriv(vod1)/deriv(v(in1p)-v(in1n)))
let dcgain2_db = db(deriv(vod2)/deriv(v(in2p)-v(in2n)))
let mingain1 = vecmin(dcgain1_db)
let mingain2 = vecmin(dcgain2_db)
if $upper1 < mingain1
  let mingain1 = $upper1
end
if $upper2 < mingain2
  let mingain2 = $upper2
end
echo "ota1_min_gain_db = $&mingain1"
echo "ota2_min_gain_db = $&mingain2"
unset wr_vecnames
set appendwrite
wrdata loops_dcgain.dat vod1 dcgain1_db vod2 dcgain2_db
unset appendwrite

* VCMI shift for 15 uA sunk
dc iloadcmi 0 15u 1u
meas dc vcmi_unloaded find v(vcmi) at=0
meas dc vcmi_loaded find v(vcmi) at=15u
let vcmi_shift = (vcmi_loaded-vcmi_unloaded)*1e3
echo "vcmi_15ua_shift_mv = $&vcmi_shift"

* combine the injections, in the plot of the last AC run
setplot ac7
let t1 = (ac1.tv1*ac2.ti1-1)/(ac1.tv1+ac2.ti1+2)
let th1 = (ac1.tvh1*ac2.tih1-1)/(ac1.tvh1+ac2.tih1+2)
let t2 = (ac1.tv2*ac2.ti2-1)/(ac1.tv2+ac2.ti2+2)
let th2 = (ac1.tvh2*ac2.tih2-1)/(ac1.tvh2+ac2.tih2+2)
let tcm1 = (ac3.tvcm1*ac4.ticm1-1)/(ac3.tvcm1+ac4.ticm1+2)
let tcmh1 = (ac3.tvcmh1*ac4.ticmh1-1)/(ac3.tvcmh1+ac4.ticmh1+2)
let tcm2 = (ac3.tvcm2*ac4.ticm2-1)/(ac3.tvcm2+ac4.ticm2+2)
let tcmh2 = (ac3.tvcmh2*ac4.ticmh2-1)/(ac3.tvcmh2+ac4.ticmh2+2)
let tcmi = (ac5.tvcmi*ac6.ticmi-1)/(ac5.tvcmi+ac6.ticmi+2)
let t1_db = db(t1)
let th1_db = db(th1)
let t2_db = db(t2)
let th2_db = db(th2)
let tcm1_db = db(tcm1)
let tcmh1_db = db(tcmh1)
let tcm2_db = db(tcm2)
let tcmh2_db = db(tcmh2)
let tcmi_db = db(tcmi)
let t1_deg = 180/pi*cph(t1)
let th1_deg = 180/pi*cph(th1)
let t2_deg = 180/pi*cph(t2)
let th2_deg = 180/pi*cph(th2)
let tcm1_deg = 180/pi*cph(tcm1)
let tcmh1_deg = 180/pi*cph(tcmh1)
let tcm2_deg = 180/pi*cph(tcm2)
let tcmh2_deg = 180/pi*cph(tcmh2)
let tcmi_deg = 180/pi*cph(tcmi)
let gain1_db = db(ac1.gain1)
let gain2_db = db(ac1.gain2)

meas ac ugf1 when t1_db=0 fall=1
meas ac ugfh1 when th1_db=0 fall=1
meas ac ugf2 when t2_db=0 fall=1
meas ac ugfh2 when th2_db=0 fall=1
meas ac ugfcm1 when tcm1_db=0 fall=1
meas ac ugfcmh1 when tcmh1_db=0 fall=1
meas ac ugfcm2 when tcm2_db=0 fall=1
meas ac ugfcmh2 when tcmh2_db=0 fall=1
meas ac ugfcmi when tcmi_db=0 fall=1
meas ac phase1 find t1_deg at=ugf1
meas ac phaseh1 find th1_deg at=ugfh1
meas ac phase2 find t2_deg at=ugf2
meas ac phaseh2 find th2_deg at=ugfh2
meas ac phasecm1 find tcm1_deg at=ugfcm1
meas ac phasecmh1 find tcmh1_deg at=ugfcmh1
meas ac phasecm2 find tcm2_deg at=ugfcm2
meas ac phasecmh2 find tcmh2_deg at=ugfcmh2
meas ac phasecmi find tcmi_deg at=ugfcmi
meas ac dccmi find tcmi_db at=100
meas ac dcgain1 find gain1_db at=100
meas ac dcgain2 find gain2_db at=100
meas ac gmota1 find gm1 at=100k
meas ac gmota2 find gm2 at=100k

let ota1_ph2_pm = 180+phase1
let ota1_hold_pm = 180+phaseh1
let ota2_ph2_pm = 180+phase2
let ota2_hold_pm = 180+phaseh2
let ota1_cm_ph2_pm = 180+phasecm1
let ota1_cm_hold_pm = 180+phasecmh1
let ota2_cm_ph2_pm = 180+phasecm2
let ota2_cm_hold_pm = 180+phasecmh2
let ota1_pm = ota1_ph2_pm
if ota1_hold_pm < ota1_pm
  let ota1_pm = ota1_hold_pm
end
let ota2_pm = ota2_ph2_pm
if ota2_hold_pm < ota2_pm
  let ota2_pm = ota2_hold_pm
end
let ota1_cm_pm = ota1_cm_ph2_pm
if ota1_cm_hold_pm < ota1_cm_pm
  let ota1_cm_pm = ota1_cm_hold_pm
end
let ota2_cm_pm = ota2_cm_ph2_pm
if ota2_cm_hold_pm < ota2_cm_pm
  let ota2_cm_pm = ota2_cm_hold_pm
end
let vcmi_pm = 180+phasecmi
let vcmi_ugf = ugfcmi/1e3
let ota1_ugf = ugf1/1e6
let ota1_hold_ugf = ugfh1/1e6
let ota2_ugf = ugf2/1e6
let ota2_hold_ugf = ugfh2/1e6
let ota1_cm_ugf = ugfcm1/1e6
let ota2_cm_ugf = ugfcm2/1e6
let ota1_gm = gmota1*1e3
let ota2_gm = gmota2*1e3
echo "ota1_pm_deg = $&ota1_pm"
echo "ota1_ph2_pm_deg = $&ota1_ph2_pm"
echo "ota1_hold_pm_deg = $&ota1_hold_pm"
echo "ota1_cm_pm_deg = $&ota1_cm_pm"
echo "ota1_cm_ph2_pm_deg = $&ota1_cm_ph2_pm"
echo "ota1_cm_hold_pm_deg = $&ota1_cm_hold_pm"
echo "ota2_pm_deg = $&ota2_pm"
echo "ota2_ph2_pm_deg = $&ota2_ph2_pm"
echo "ota2_hold_pm_deg = $&ota2_hold_pm"
echo "ota2_cm_pm_deg = $&ota2_cm_pm"
echo "ota2_cm_ph2_pm_deg = $&ota2_cm_ph2_pm"
echo "ota2_cm_hold_pm_deg = $&ota2_cm_hold_pm"
echo "ota1_ugf_mhz = $&ota1_ugf"
echo "ota1_hold_ugf_mhz = $&ota1_hold_ugf"
echo "ota1_cm_ugf_mhz = $&ota1_cm_ugf"
echo "ota2_ugf_mhz = $&ota2_ugf"
echo "ota2_hold_ugf_mhz = $&ota2_hold_ugf"
echo "ota2_cm_ugf_mhz = $&ota2_cm_ugf"
echo "ota1_dc_gain_db = $&dcgain1"
echo "ota2_dc_gain_db = $&dcgain2"
echo "ota1_gm_ms = $&ota1_gm"
echo "ota2_gm_ms = $&ota2_gm"
echo "vcmi_pm_deg = $&vcmi_pm"
echo "vcmi_ugf_khz = $&vcmi_ugf"
echo "vcmi_loop_dc_db = $&dccmi"

* ph2 noise across Cs1 and Cs2, switches and OTAs together, for the model's noise estimate
save all
noise v(cs1_across) vinj1p dec 20 1 10G
setplot previous
wrdata loops_noise.dat onoise_spectrum
noise v(cs2_across) vinj2p dec 20 1 10G
setplot previous
wrdata loops_noise2.dat onoise_spectrum
.endc

.end
