* gulchop modulator, top level

.subckt modulator AVDD DVDD VSS VINP VINN REFP REFN IBIAS CLK BIT DCLK

* bias and common modes
Xbias AVDD VSS IBIAS VBP VBPC VBN VBNC VCMI VCMO bias
Xgaterail AVDD VSS VBP VCMI VGATE VCHOP gaterail

* first integrator, chopped
Xinteg1 AVDD VSS VINP VINN REFP REFN X2P X2N X1P X1N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB CA CAB CB CBB CAO CAOB CBO CBOB integ1

* second integrator
Xinteg2 AVDD VSS X1P X1N REFP REFN X2P X2N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB integ2

* quantizer
Xcomparator AVDD VSS X2P X2N STROBE Q QB comparator

* phases, chopper clock and DAC select
Xclkgen AVDD VSS CLK Q PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CA CAB CB CBB CAO CAOB CBO CBOB
+ DACP DACPB DACN DACNB STROBE DCLKA VGATE VCHOP clkgen

* outputs to the DVDD domain
Xlevelshift AVDD DVDD VSS Q DCLKA BIT DCLK levelshift

* wire estimates between blocks
* x1 runs from integ1 to integ2, x2 from integ2 to the comparator and back to Cg
Cw_x1p X1P VSS 20f
Cw_x1n X1N VSS 20f
Cw_x2p X2P VSS 25f
Cw_x2n X2N VSS 25f
* phase lines cross both integrators
Cw_ph1 PH1 VSS 30f
Cw_ph1b PH1B VSS 30f
Cw_ph1e PH1E VSS 30f
Cw_ph1eb PH1EB VSS 30f
Cw_ph2 PH2 VSS 30f
Cw_ph2b PH2B VSS 30f
Cw_ph2e PH2E VSS 30f
Cw_ph2eb PH2EB VSS 30f
Cw_dacp DACP VSS 25f
Cw_dacpb DACPB VSS 25f
Cw_dacn DACN VSS 25f
Cw_dacnb DACNB VSS 25f
Cw_ca CA VSS 10f
Cw_cab CAB VSS 10f
Cw_cb CB VSS 10f
Cw_cbb CBB VSS 10f
Cw_cao CAO VSS 10f
Cw_caob CAOB VSS 10f
Cw_cbo CBO VSS 10f
Cw_cbob CBOB VSS 10f
Cw_strobe STROBE VSS 10f
Cw_q Q VSS 15f
Cw_dclka DCLKA VSS 10f
* bias lines to both OTAs
Cw_vbp VBP VSS 15f
Cw_vbpc VBPC VSS 15f
Cw_vbn VBN VSS 15f
Cw_vbnc VBNC VSS 15f
Cw_vcmi VCMI VSS 20f
Cw_vcmo VCMO VSS 20f
* gate rails from the bias corner to the clock generator
Cw_vgate VGATE VSS 15f
Cw_vchop VCHOP VSS 15f

.ends modulator
