* OTA1: fully differential folded cascode, pMOS input, switched-capacitor CMFB

.subckt ota1 AVDD VSS INP INN OUTP OUTN VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B

* Tail, 19.2 times the 10 uA bias diode, with its degeneration. It was 16 times, which left
* slewing so much of the 80 ns that 9 uA of IBIAS (the reference's -10 %) missed the settle row at
* ss_hot; the sources and sinks rose with it by the same 1.2, since the slew current a side is
* the smaller of tail/2 and what the sources and sinks leave (doc/bias_tolerance.md)
XMTAIL TAIL VBP DEGTAIL AVDD sg13_hv_pmos w=96u l=1u ng=2 as=32.64p ad=18.24p ps=193.36u pd=96.76u
XRDEGTAIL AVDD DEGTAIL VSS rppd w=2.4u l=14.2u

* input pair, wide and short for gm/Id near 12 at 80 uA (sized when the tail was 160 uA)
XMINP FOLDN INP TAIL TAIL sg13_hv_pmos w=160u l=0.5u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u
XMINN FOLDP INN TAIL TAIL sg13_hv_pmos w=160u l=0.5u ng=8 as=36.4p ad=30.4p ps=203.64u pd=163.04u

* Folding sinks, 192 uA a side, half fixed and half steered by the CMFB. The fixed halves
* stand on 3.5 kohm each (0.33 V at 96 uA), which cuts their noise current to about 0.4 of
* the plain devices', and the VBN diode carries 9.6 times the resistance. The CMFB halves
* go straight to VSS, because degeneration would divide the common-mode loop gain by 1 + gm R.
XMSINKP FOLDP VBN DEGP VSS sg13_hv_nmos w=38.4u l=2u ng=2 as=13.056p ad=7.296p ps=78.16u pd=39.16u
XMSINKN FOLDN VBN DEGN VSS sg13_hv_nmos w=38.4u l=2u ng=2 as=13.056p ad=7.296p ps=78.16u pd=39.16u
XMTRIMP FOLDP CMC VSS VSS sg13_hv_nmos w=38.4u l=2u ng=2 as=13.056p ad=7.296p ps=78.16u pd=39.16u
XMTRIMN FOLDN CMC VSS VSS sg13_hv_nmos w=38.4u l=2u ng=2 as=13.056p ad=7.296p ps=78.16u pd=39.16u
XRDEGP DEGP VSS VSS rppd w=1.2u l=16u
XRDEGN DEGN VSS VSS rppd w=1.2u l=16u

* CMFB reference, 20 uA into a plain diode at the CMFB halves' density. VBN sits 0.33 V
* above what the undegenerated halves need, so the refresh capacitors charge to CMREF.
* The source has the mirrors' degeneration for its width, four units of 3.8 kohm (15 kohm).
XMREFSRC REFMID VBP REFDEG1 AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRREFDEG1 REFDEG2 REFDEG1 VSS rppd w=1u l=14.2u
XRREFDEG2 REFDEG3 REFDEG2 VSS rppd w=1u l=14.2u
XRREFDEG3 REFDEG4 REFDEG3 VSS rppd w=1u l=14.2u
XRREFDEG4 AVDD REFDEG4 VSS rppd w=1u l=14.2u
XMREFCAS CMREF VBPC REFMID AVDD sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMREFDIODE CMREF CMREF VSS VSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* nMOS cascodes, 1 um for intrinsic gain, wide for swing above the raised folding nodes
XMCASNP OUTP VBNC FOLDP VSS sg13_hv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XMCASNN OUTN VBNC FOLDN VSS sg13_hv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* pMOS cascodes
XMCASPP OUTP VBPC UPP AVDD sg13_hv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u
XMCASPN OUTN VBPC UPN AVDD sg13_hv_pmos w=40u l=0.5u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* pMOS sources, 96 uA, same density as the tail, over 3.2 kohm for the same reason; one finger
* each, for fewer extracted devices, since their larger drains sit at the cascodes' low-impedance
* sources
XMSRCP UPP VBP SRCDEGP AVDD sg13_hv_pmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMSRCN UPN VBP SRCDEGN AVDD sg13_hv_pmos w=48u l=1u ng=1 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XRSRCDEGP AVDD SRCDEGP VSS rppd w=1.2u l=14.2u
XRSRCDEGN AVDD SRCDEGN VSS rppd w=1.2u l=14.2u

* CMFB sensing capacitors, twice the refresh capacitors
XCSENSEP OUTP CMSENSE cap_cmim w=11.5u l=11.5u
XCSENSEN OUTN CMSENSE cap_cmim w=11.5u l=11.5u

* trim gates behind a small series resistor, the loops testbench's break point
XRCMC CMSENSE CMC VSS rppd w=1u l=1u

* refresh set charged in ph1 and shared in ph2
XCSHARE2P SHARE2_TOPP SHARE2_BOTP cap_cmim w=8.2u l=8.2u
XCSHARE2N SHARE2_TOPN SHARE2_BOTN cap_cmim w=8.2u l=8.2u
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
XCSHARE1P SHARE1_TOPP SHARE1_BOTP cap_cmim w=8.2u l=8.2u
XCSHARE1N SHARE1_TOPN SHARE1_BOTN cap_cmim w=8.2u l=8.2u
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

* Output lead network, 0.5 pF in series with 2 kohm a side. Between the phases Ci1 alone
* closes the loop, and integ1's 2 um input chopper gates with the input pair's gate
* capacitance put a pole near 200 MHz, which left 49 degrees of margin at ss_hot. The
* network's zero near 200 MHz restored it at the cost of a fifth of the ph2 bandwidth. It was
* 0.4 pF until the tail rose to 19.2 times the bias: the larger gm took that margin at ss_hot
* from 65.2 to 62.9 degrees, and 0.5 pF gives 67.0.
XCLEADP OUTP LEADP cap_cmim w=18.2u l=18.2u
XCLEADN OUTN LEADN cap_cmim w=18.2u l=18.2u
XRLEADP LEADP VSS VSS rppd w=1u l=7.5u
XRLEADN LEADN VSS VSS rppd w=1u l=7.5u

.ends ota1
