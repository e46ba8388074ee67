gulchop ota1_noise: OTA1's noise at the summing nodes in ph2, by device group

.include ph2_hold.inc

.include integ1_core.inc

* integrating: ph2 gates, Cs1 to REFP and REFN, Cg plates shorted
XI1 avdd 0 sum1p sum1n chin1p chin1n in1p in1n out1p out1n x1p x1n vbp vbpc vbn vbnc vcmo
+ ph1 ph1b ph2 ph2b ca cab cb cbb cao caob cbo cbob ref bench_integ1_core
XMSUMP right1p ph2 sum1p 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMSUMN right1n ph2 sum1n 0 sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMCMP right1p ph1 vcmi 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMCMN right1n ph1 vcmi 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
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

* The drawn integ1 cannot be broken open at OTA1's gates, so OTA1 is its schematic here
.include ../spice/ota1.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice

* the loops testbench's break, for the same noise input
VINJ1P in1p chin1p dc 0 ac 0
VINJ1N in1n chin1n dc 0 ac 0

* Operating point only: the loops are closed at DC through 1 GH chokes, as in loops
EDC1P dc1p 0 vol='v(vcmi)+0.5*(v(x1p)-v(x1n))'
EDC1N dc1n 0 vol='v(vcmi)-0.5*(v(x1p)-v(x1n))'
LDC1P dc1p sum1p 1G
LDC1N dc1n sum1n 1G
EDCCM1 dccm1 0 vol='v(xi1.xota.cmref)+0.5*(v(out1p)+v(out1n))-v(vcmo)'
LDCCM1 dccm1 xi1.xota.cmsense 1G
.nodeset v(out1p)={vdd/2} v(out1n)={vdd/2} v(xi1.xota.cmsense)=0.9
.options rshunt=1e12

.control
set num_threads=1
set sqrnoise
noise v(sum1p,sum1n) vinj1p lin 100 2.56Meg 70Meg 1
setplot noise1
set filetype=ascii
write ota1_noise.raw
* in-band power as the model takes it: the fs/2 density up to fs/2, then the integral up to
* 70 MHz (pi/2 times the ph2 crossover at ss_hot), over the OSR of 128, in uV^2
let scale = 1e12/128
let spectrum = onoise_spectrum
let running = integ(spectrum)
let total = (spectrum[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = 0
* pair
let density = onoise_n.xi1.xota.xminp.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xminn.nsg13_hv_pmos
let running = integ(density)
let pair_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + pair_uv2
echo "noise_pair_uv2 = $&pair_uv2"
* sink
let density = onoise_n.xi1.xota.xmsinkp.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xmsinkn.nsg13_hv_nmos
let running = integ(density)
let sink_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + sink_uv2
echo "noise_sink_uv2 = $&sink_uv2"
* trim
let density = onoise_n.xi1.xota.xmtrimp.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xmtrimn.nsg13_hv_nmos
let running = integ(density)
let trim_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + trim_uv2
echo "noise_trim_uv2 = $&trim_uv2"
* sinkdeg
let density = onoise_n.xi1.xota.xrdegp.nr1
let density = density + onoise_n.xi1.xota.xrdegn.nr1
let running = integ(density)
let sinkdeg_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + sinkdeg_uv2
echo "noise_sinkdeg_uv2 = $&sinkdeg_uv2"
* source
let density = onoise_n.xi1.xota.xmsrcp.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xmsrcn.nsg13_hv_pmos
let running = integ(density)
let source_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + source_uv2
echo "noise_source_uv2 = $&source_uv2"
* sourcedeg
let density = onoise_n.xi1.xota.xrsrcdegp.nr1
let density = density + onoise_n.xi1.xota.xrsrcdegn.nr1
let running = integ(density)
let sourcedeg_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + sourcedeg_uv2
echo "noise_sourcedeg_uv2 = $&sourcedeg_uv2"
* casn
let density = onoise_n.xi1.xota.xmcasnp.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xmcasnn.nsg13_hv_nmos
let running = integ(density)
let casn_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + casn_uv2
echo "noise_casn_uv2 = $&casn_uv2"
* casp
let density = onoise_n.xi1.xota.xmcaspp.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xmcaspn.nsg13_hv_pmos
let running = integ(density)
let casp_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + casp_uv2
echo "noise_casp_uv2 = $&casp_uv2"
* tail
let density = onoise_n.xi1.xota.xmtail.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xrdegtail.nr1
let running = integ(density)
let tail_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + tail_uv2
echo "noise_tail_uv2 = $&tail_uv2"
* cmfbsw
let density = onoise_n.xi1.xota.xms1tpn1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1tpn2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1tnn1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1tnn2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1bp1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1bp2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1bn1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1bn2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms1tpp1.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xms1tpp2.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xms1tnp1.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xms1tnp2.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xms2tpn1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2tpn2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2tnn1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2tnn2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2bp1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2bp2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2bn1.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2bn2.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xms2tpp1.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xms2tpp2.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xms2tnp1.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xms2tnp2.nsg13_hv_pmos
let running = integ(density)
let cmfbsw_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + cmfbsw_uv2
echo "noise_cmfbsw_uv2 = $&cmfbsw_uv2"
* cmfbcap
let density = onoise_r.xi1.xota.xcsensep.r1
let density = density + onoise_r.xi1.xota.xcsensen.r1
let density = density + onoise_r.xi1.xota.xcshare1p.r1
let density = density + onoise_r.xi1.xota.xcshare1n.r1
let density = density + onoise_r.xi1.xota.xcshare2p.r1
let density = density + onoise_r.xi1.xota.xcshare2n.r1
let density = density + onoise_n.xi1.xota.xrcmc.nr1
let running = integ(density)
let cmfbcap_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + cmfbcap_uv2
echo "noise_cmfbcap_uv2 = $&cmfbcap_uv2"
* cmref
let density = onoise_n.xi1.xota.xmrefsrc.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xmrefcas.nsg13_hv_pmos
let density = density + onoise_n.xi1.xota.xmrefdiode.nsg13_hv_nmos
let density = density + onoise_n.xi1.xota.xrrefdeg1.nr1
let density = density + onoise_n.xi1.xota.xrrefdeg2.nr1
let density = density + onoise_n.xi1.xota.xrrefdeg3.nr1
let density = density + onoise_n.xi1.xota.xrrefdeg4.nr1
let running = integ(density)
let cmref_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + cmref_uv2
echo "noise_cmref_uv2 = $&cmref_uv2"
* lead
let density = onoise_n.xi1.xota.xrleadp.nr1
let density = density + onoise_n.xi1.xota.xrleadn.nr1
let density = density + onoise_r.xi1.xota.xcleadp.r1
let density = density + onoise_r.xi1.xota.xcleadn.r1
let running = integ(density)
let lead_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
let ota1 = ota1 + lead_uv2
echo "noise_lead_uv2 = $&lead_uv2"
* chopin
let density = onoise_n.xi1.xchiap.xmn.nsg13_hv_nmos
let density = density + onoise_n.xi1.xchiap.xmp.nsg13_hv_pmos
let density = density + onoise_n.xi1.xchian.xmn.nsg13_hv_nmos
let density = density + onoise_n.xi1.xchian.xmp.nsg13_hv_pmos
let density = density + onoise_n.xi1.xchibp.xmn.nsg13_hv_nmos
let density = density + onoise_n.xi1.xchibp.xmp.nsg13_hv_pmos
let density = density + onoise_n.xi1.xchibn.xmn.nsg13_hv_nmos
let density = density + onoise_n.xi1.xchibn.xmp.nsg13_hv_pmos
let running = integ(density)
let chopin_uv2 = (density[0]*2.56e6 + running[length(running)-1])*scale
echo "noise_chopin_uv2 = $&chopin_uv2"
let ota1_share = 100*ota1/total
let total_uv = sqrt(total)
echo "noise_ota1_uv2 = $&ota1"
echo "noise_ota1_share_pct = $&ota1_share"
echo "noise_total_uv2 = $&total"
echo "noise_total_uv = $&total_uv"
.endc

.end
