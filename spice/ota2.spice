* OTA2: OTA1's topology at about a third of its current

.subckt ota2 AVDD VSS INP INN OUTP OUTN VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B

* tail, 5 times the 10 uA bias diode, degenerated as every device on VBP
XMTAIL TAIL VBP DEGTAIL AVDD sg13_hv_pmos w=25u l=1u ng=3 as=6p ad=6p ps=34.77u pd=34.77u
XRDEGTAIL AVDD DEGTAIL VSS rppd w=1u l=22.8u

* input pair, same density as OTA1's
XMINP FOLDN INP TAIL TAIL sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XMINN FOLDP INN TAIL TAIL sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* folding sinks, 50 uA a side, half fixed and half steered by the CMFB, as in OTA1: the
* fixed halves over 0.33 V of degeneration, 2.5 times the VBN diode's current
XMSINKP FOLDP VBN DEGP VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMSINKN FOLDN VBN DEGN VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMTRIMP FOLDP CMC VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMTRIMN FOLDN CMC VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRDEGP DEGP VSS VSS rppd w=1u l=51.2u
XRDEGN DEGN VSS VSS rppd w=1u l=51.2u

* CMFB reference, 10 uA into a plain diode at the CMFB halves' density, as in OTA1
XMREFSRC REFMID VBP REFDEG AVDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRREFDEG AVDD REFDEG VSS rppd w=1u l=115u
XMREFCAS CMREF VBPC REFMID AVDD sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMREFDIODE CMREF CMREF VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nMOS cascodes, 1 um for intrinsic gain, at OTA1's density
XMCASNP OUTP VBNC FOLDP VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMCASNN OUTN VBNC FOLDN VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* pMOS cascodes
XMCASPP OUTP VBPC UPP AVDD sg13_hv_pmos w=12.5u l=0.5u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
XMCASPN OUTN VBPC UPN AVDD sg13_hv_pmos w=12.5u l=0.5u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u

* pMOS sources, 25 uA, same density as the tail
XMSRCP UPP VBP SRCDEGP AVDD sg13_hv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
XMSRCN UPN VBP SRCDEGN AVDD sg13_hv_pmos w=12.5u l=1u ng=2 as=4.25p ad=2.375p ps=26.36u pd=13.26u
XRSRCDEGP AVDD SRCDEGP VSS rppd w=1u l=45.8u
XRSRCDEGN AVDD SRCDEGN VSS rppd w=1u l=45.8u

* CMFB sensing capacitors, twice the refresh capacitors
XCSENSEP OUTP CMSENSE cap_cmim w=8.2u l=8.2u
XCSENSEN OUTN CMSENSE cap_cmim w=8.2u l=8.2u

* trim gates behind a small series resistor, the loops testbench's break point
XRCMC CMSENSE CMC VSS rppd w=1u l=1u

* refresh set charged in ph1 and shared in ph2
XCSHARE2P SHARE2_TOPP SHARE2_BOTP cap_cmim w=5.8u l=5.8u
XCSHARE2N SHARE2_TOPN SHARE2_BOTN cap_cmim w=5.8u l=5.8u
XMS2TPN1 SHARE2_TOPP PH1 VCMO VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2TPP1 SHARE2_TOPP PH1B VCMO AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2TNN1 SHARE2_TOPN PH1 VCMO VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2TNP1 SHARE2_TOPN PH1B VCMO AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2BP1 SHARE2_BOTP PH1 CMREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2BN1 SHARE2_BOTN PH1 CMREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2TPN2 SHARE2_TOPP PH2 OUTP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2TPP2 SHARE2_TOPP PH2B OUTP AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2TNN2 SHARE2_TOPN PH2 OUTN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2TNP2 SHARE2_TOPN PH2B OUTN AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS2BP2 SHARE2_BOTP PH2 CMSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2BN2 SHARE2_BOTN PH2 CMSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* refresh set charged in ph2 and shared in ph1
XCSHARE1P SHARE1_TOPP SHARE1_BOTP cap_cmim w=5.8u l=5.8u
XCSHARE1N SHARE1_TOPN SHARE1_BOTN cap_cmim w=5.8u l=5.8u
XMS1TPN2 SHARE1_TOPP PH2 VCMO VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1TPP2 SHARE1_TOPP PH2B VCMO AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1TNN2 SHARE1_TOPN PH2 VCMO VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1TNP2 SHARE1_TOPN PH2B VCMO AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1BP2 SHARE1_BOTP PH2 CMREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1BN2 SHARE1_BOTN PH2 CMREF VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1TPN1 SHARE1_TOPP PH1 OUTP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1TPP1 SHARE1_TOPP PH1B OUTP AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1TNN1 SHARE1_TOPN PH1 OUTN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1TNP1 SHARE1_TOPN PH1B OUTN AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1BP1 SHARE1_BOTP PH1 CMSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1BN1 SHARE1_BOTN PH1 CMSENSE VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
CWOUTP OUTP VSS 10f
CWOUTN OUTN VSS 10f
CWFOLDP FOLDP VSS 10f
CWFOLDN FOLDN VSS 10f
CWTAIL TAIL VSS 10f
CWCMC CMSENSE VSS 10f

.ends ota2
