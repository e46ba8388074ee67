gulchop bias_op: bias levels and currents after a supply ramp, both OTAs and a sampling load on VCMI

* supplies, the bias block on its own ammeter
VAVDD avdd_source 0 PWL(0 0 1u {vdd})
RAVDD avdd_source avdd 0.5
VMETERBIAS avdd avdd_bias 0
VMETEROTA1 avdd avdd_ota1 0
VMETEROTA2 avdd avdd_ota2 0
IBIAS 0 ibias 10u
RIBIAS ibias 0 10Meg
CIBIAS ibias 0 1p

* clock phases, 5.12 MHz, 2 ns gaps
VPH1 ph1_source 0 PULSE(0 {vdd} 2n 0.5n 0.5n 94.65n 195.3n)
VPH1B ph1b_source 0 PULSE({vdd} 0 2n 0.5n 0.5n 94.65n 195.3n)
VPH2 ph2_source 0 PULSE(0 {vdd} 99.65n 0.5n 0.5n 94.65n 195.3n)
VPH2B ph2b_source 0 PULSE({vdd} 0 99.65n 0.5n 0.5n 94.65n 195.3n)
RPH1 ph1_source ph1 100
RPH1B ph1b_source ph1b 100
RPH2 ph2_source ph2 100
RPH2B ph2b_source ph2b 100

XBIAS avdd_bias 0 ibias vbp vbpc vbn vbnc vcmi vcmo bias

* both OTAs in unity differential feedback with their inputs at VCMI
XOTA1 avdd_ota1 0 in1p in1n out1p out1n vbp vbpc vbn vbnc vcmo ph1 ph1b ph2 ph2b ota1
XOTA2 avdd_ota2 0 in2p in2n out2p out2n vbp vbpc vbn vbnc vcmo ph1 ph1b ph2 ph2b ota2
* OTA1 is drawn inside integ1, so the netlist does not give it alone
.include ../spice/ota1.spice
EIN1P in1p 0 vol='v(vcmi)-0.5*(v(out1p)-v(out1n))'
EIN1N in1n 0 vol='v(vcmi)+0.5*(v(out1p)-v(out1n))'
EIN2P in2p 0 vol='v(vcmi)-0.5*(v(out2p)-v(out2n))'
EIN2N in2n 0 vol='v(vcmi)+0.5*(v(out2p)-v(out2n))'
XCLOAD1P out1p 0 cap_cmim w=25.82u l=25.82u
XCLOAD1N out1n 0 cap_cmim w=25.82u l=25.82u
XCLOAD2P out2p 0 cap_cmim w=14.14u l=14.14u
XCLOAD2N out2n 0 cap_cmim w=14.14u l=14.14u

* VCMI load: 4 uA DC and a 2 pF capacitor that brings 2.3 pC from REFP each cycle,
* about 15 uA in all with the switching spikes of the sampling network
VREFP refp_source 0 2.15
RREFP refp_source refp 100
ILOAD 0 vcmi 4u
XCSAMPLE sample 0 cap_cmim w=36.51u l=36.51u
XSWREF sample ph2 refp 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWREFB sample ph2b refp avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSWCMI sample ph1 vcmi 0 sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CWVCMI vcmi 0 20f

.options reltol=1e-4
.tran 1n 7.5u
.save v(vcmi) v(vcmo) v(vbp) v(vbpc) v(vbn) v(vbnc) v(ibias) v(out1p) v(out1n) v(out2p) v(out2n) i(vmeterbias) i(vmeterota1) i(vmeterota2) i(vavdd)

.control
set num_threads=1
run

* levels and ripple over two periods, 32 cycles after the ramp
meas tran vcmi_v avg v(vcmi) from=7.031u to=7.42u
meas tran vcmi_peak_to_peak pp v(vcmi) from=7.031u to=7.42u
meas tran vcmi_end_ph1 find v(vcmi) at=7.126u
meas tran vcmi_end_ph2 find v(vcmi) at=7.224u
meas tran vcmo_v avg v(vcmo) from=7.031u to=7.42u
meas tran vbp_v avg v(vbp) from=7.031u to=7.42u
meas tran vbpc_v avg v(vbpc) from=7.031u to=7.42u
meas tran vbn_v avg v(vbn) from=7.031u to=7.42u
meas tran vbn_peak_to_peak pp v(vbn) from=7.031u to=7.42u
meas tran vbn_end_ph1 find v(vbn) at=7.126u
meas tran vbn_end_ph2 find v(vbn) at=7.224u
meas tran vbnc_v avg v(vbnc) from=7.031u to=7.42u
meas tran ibias_v avg v(ibias) from=7.031u to=7.42u
meas tran out1p_v avg v(out1p) from=7.031u to=7.42u
meas tran out1n_v avg v(out1n) from=7.031u to=7.42u
meas tran out2p_v avg v(out2p) from=7.031u to=7.42u
meas tran out2n_v avg v(out2n) from=7.031u to=7.42u
meas tran bias_current avg i(vmeterbias) from=7.031u to=7.42u
meas tran ota1_current avg i(vmeterota1) from=7.031u to=7.42u
meas tran ota2_current avg i(vmeterota2) from=7.031u to=7.42u
meas tran total_current avg i(vavdd) from=7.031u to=7.42u

let vcmi_ripple = vcmi_peak_to_peak*1e3
let vcmi_step = (vcmi_end_ph1-vcmi_end_ph2)*1e3
let vbn_ripple = vbn_peak_to_peak*1e3
let vbn_step = (vbn_end_ph1-vbn_end_ph2)*1e3
let ota1_cm_error = ((out1p_v+out1n_v)/2-vcmo_v)*1e3
let ota2_cm_error = ((out2p_v+out2n_v)/2-vcmo_v)*1e3
let bias_ua = bias_current*1e6
let ota1_ua = ota1_current*1e6
let ota2_ua = ota2_current*1e6
let total_ua = -total_current*1e6
echo "vcmi_ripple_mv = $&vcmi_ripple"
echo "vcmi_ph1_minus_ph2_mv = $&vcmi_step"
echo "vbn_ripple_mv = $&vbn_ripple"
echo "vbn_ph1_minus_ph2_mv = $&vbn_step"
echo "ota1_cm_error_mv = $&ota1_cm_error"
echo "ota2_cm_error_mv = $&ota2_cm_error"
echo "bias_avdd_ua = $&bias_ua"
echo "ota1_avdd_ua = $&ota1_ua"
echo "ota2_avdd_ua = $&ota2_ua"
echo "analog_avdd_ua = $&total_ua"
.endc

.end
