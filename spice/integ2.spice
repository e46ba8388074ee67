* integ2: second integrator, x2 <- x2 + a2 x1 - b2 y

* transmission gate on a Cs2 or Cd2 left plate
.subckt integ2_tgate A B EN ENB AVDD VSS
XMN A EN B VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP A ENB B AVDD sg13_hv_pmos w=4.5u l=0.45u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u
.ends integ2_tgate

* 0.5 pF unit, as in integ1
.subckt integ2_unit PLUS MINUS
XC PLUS MINUS cap_cmim w=18.2u l=18.2u
.ends integ2_unit

.subckt integ2 AVDD VSS X1P X1N REFP REFN X2P X2N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB

* Cs2 left plates: x1 in ph1, shorted together in ph2
XSINP LEFTP X1P PH1 PH1B AVDD VSS integ2_tgate
XSINN LEFTN X1N PH1 PH1B AVDD VSS integ2_tgate
XSSHORT LEFTP LEFTN PH2 PH2B AVDD VSS integ2_tgate
XCS2P RIGHTP LEFTP integ2_unit
XCS2N RIGHTN LEFTN integ2_unit

* Cd2 left plates: shorted in ph1, REFP on the p side for y = +1 in ph2
XSDSHORT DLEFTP DLEFTN PH1 PH1B AVDD VSS integ2_tgate
XSDACPP DLEFTP REFP DACP DACPB AVDD VSS integ2_tgate
XSDACPN DLEFTN REFN DACP DACPB AVDD VSS integ2_tgate
XSDACNP DLEFTP REFN DACN DACNB AVDD VSS integ2_tgate
XSDACNN DLEFTN REFP DACN DACNB AVDD VSS integ2_tgate
* 0.25 pF
XCD2P RIGHTP DLEFTP cap_cmim w=12.86u l=12.86u
XCD2N RIGHTN DLEFTN cap_cmim w=12.86u l=12.86u

* summing-node switches shared by Cs2 and Cd2, 1.6 ns RC with their 0.75 pF, opened early at both ends
XMCMP RIGHTP PH1E VCMI VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCMN RIGHTN PH1E VCMI VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUMP RIGHTP PH2E SUMP VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUMN RIGHTN PH2E SUMN VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Ci2, 4 units a side
XCI2P1 SUMP X2P integ2_unit
XCI2P2 SUMP X2P integ2_unit
XCI2P3 SUMP X2P integ2_unit
XCI2P4 SUMP X2P integ2_unit
XCI2N1 SUMN X2N integ2_unit
XCI2N2 SUMN X2N integ2_unit
XCI2N3 SUMN X2N integ2_unit
XCI2N4 SUMN X2N integ2_unit

XOTA AVDD VSS SUMN SUMP X2P X2N VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B ota2

* wire estimates
CWLEFTP LEFTP VSS 10f
CWLEFTN LEFTN VSS 10f
CWDLEFTP DLEFTP VSS 10f
CWDLEFTN DLEFTN VSS 10f
CWRIGHTP RIGHTP VSS 5f
CWRIGHTN RIGHTN VSS 5f
CWSUMP SUMP VSS 5f
CWSUMN SUMN VSS 5f
CWX2P X2P VSS 15f
CWX2N X2N VSS 15f

.ends integ2
