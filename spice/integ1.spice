* integ1: chopped first integrator, x1 <- x1 + a1 (u - y) - g x2

* transmission gate on a sampling capacitor's left plate
.subckt integ1_tgate_plate A B EN ENB AVDD VSS
* roughly 0.5 kohm from 1.15 to 2.15 V, because this resistance adds to the ph2 settling
* one finger each, as drawn: every finger is a device of its own in the extraction
XMN A EN B VSS sg13_hv_nmos w=6u l=0.45u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP A ENB B AVDD sg13_hv_pmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
.ends integ1_tgate_plate

* transmission gate between a summing node and an OTA input
.subckt integ1_tgate_chopin A B EN ENB AVDD VSS
* near VCMI only the nMOS conducts, the pMOS is there to cancel clock feedthrough. 1.5 um, because
* the mismatch of each gate's area sets an offset of its own that grows with the width (2 um: 13 uV
* for one sigma of length on one gate), while the pole of the gates with OTA1's inputs takes OTA1's
* margin between the phases at ss_hot from 69.8 degrees (2 um) to 66.5 (1.5 um) and 60.9 (1 um)
XMN A EN B VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP A ENB B AVDD sg13_hv_pmos w=1.5u l=0.45u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends integ1_tgate_chopin

* transmission gate between an OTA output and an integrator output
.subckt integ1_tgate_chopout A B EN ENB AVDD VSS
* wide, so that over the 0.9 to 2.4 V output range it stays small against the OTA's output time constant
* the pMOS in two fingers with the integrator output outside, the nMOS in one
XMN A EN B VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP A ENB B AVDD sg13_hv_pmos w=24u l=0.45u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
.ends integ1_tgate_chopout

* transmission gate on a Cg left plate
.subckt integ1_tgate_small A B EN ENB AVDD VSS
XMN A EN B VSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP A ENB B AVDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
.ends integ1_tgate_small

* 0.5 pF unit, 1.5 fF/um2 plus 40 aF/um of edge
.subckt integ1_unit PLUS MINUS
XC PLUS MINUS cap_cmim w=18.2u l=18.2u
.ends integ1_unit

.subckt integ1 AVDD VSS VINP VINN REFP REFN X2P X2N X1P X1N VCMI VCMO VBP VBPC VBN VBNC
+ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB DACP DACPB DACN DACNB CA CAB CB CBB CAO CAOB CBO CBOB

* Cs1 left plates: input in ph1, reference in ph2
XSINP LEFTP VINP PH1 PH1B AVDD VSS integ1_tgate_plate
XSINN LEFTN VINN PH1 PH1B AVDD VSS integ1_tgate_plate
XSDACPP LEFTP REFP DACP DACPB AVDD VSS integ1_tgate_plate
XSDACPN LEFTN REFN DACP DACPB AVDD VSS integ1_tgate_plate
XSDACNP LEFTP REFN DACN DACNB AVDD VSS integ1_tgate_plate
XSDACNN LEFTN REFP DACN DACNB AVDD VSS integ1_tgate_plate

* Cs1, 4 units a side
XCS1P1 RIGHTP LEFTP integ1_unit
XCS1P2 RIGHTP LEFTP integ1_unit
XCS1P3 RIGHTP LEFTP integ1_unit
XCS1P4 RIGHTP LEFTP integ1_unit
XCS1N1 RIGHTN LEFTN integ1_unit
XCS1N2 RIGHTN LEFTN integ1_unit
XCS1N3 RIGHTN LEFTN integ1_unit
XCS1N4 RIGHTN LEFTN integ1_unit

* Cd left plates: crossed input in ph1, reference in ph2 as Cs1's
* With Cs1 each reference pin then gives 2 Cs1 (VREF - Vcm) a cycle whatever u and y are, where Cs1
* alone gives Cs1 (1 - u y) / 2 and the 10 ohm source droops with the signal. The top plates sit on
* VSS, so Cd moves no charge into the integrator and its kT/C stays out of it.
XSDINP CDLEFTP VINN PH1 PH1B AVDD VSS integ1_tgate_plate
XSDINN CDLEFTN VINP PH1 PH1B AVDD VSS integ1_tgate_plate
XSDDACPP CDLEFTP REFP DACP DACPB AVDD VSS integ1_tgate_plate
XSDDACPN CDLEFTN REFN DACP DACPB AVDD VSS integ1_tgate_plate
XSDDACNP CDLEFTP REFN DACN DACNB AVDD VSS integ1_tgate_plate
XSDDACNN CDLEFTN REFP DACN DACNB AVDD VSS integ1_tgate_plate

* Cd, 4 units a side, bottom plates on the switches as Cs1's
XCDP1 VSS CDLEFTP integ1_unit
XCDP2 VSS CDLEFTP integ1_unit
XCDP3 VSS CDLEFTP integ1_unit
XCDP4 VSS CDLEFTP integ1_unit
XCDN1 VSS CDLEFTN integ1_unit
XCDN2 VSS CDLEFTN integ1_unit
XCDN3 VSS CDLEFTN integ1_unit
XCDN4 VSS CDLEFTN integ1_unit

* summing-node switches
* The ph2e switches open ahead of the DAC switches, so that the DAC injection, which depends
* on REFP and REFN, stays on the floating right plates and is cleared in ph1. They are 3.6 um
* (about 1.2 ns with Cs1), because at 1.8 um the right plate recharged too slowly after the ph2
* feedthrough step and settle missed at ss_hot. The ph1e reset switches only need to settle
* within ph1 (about twelve time constants at ss by hand estimate) and are 1.2 um, because their
* injection on the right plates is integrated in ph2 as offset that the chopper does not remove,
* and its mismatch grows with the width.
XMCMP RIGHTP PH1E VCMI VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMCMN RIGHTN PH1E VCMI VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMSUMP RIGHTP PH2E SUMP VSS sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u
XMSUMN RIGHTN PH2E SUMN VSS sg13_hv_nmos w=3.6u l=0.45u ng=1 as=1.224p ad=1.224p ps=7.88u pd=7.88u

* resonator Cg, 6.4 fF, right plates crossed onto Cs1's
* Left plates sample x2 in ph1 and are shorted in ph2, so only the differential charge moves.
XSGP GLEFTP X2P PH1 PH1B AVDD VSS integ1_tgate_small
XSGN GLEFTN X2N PH1 PH1B AVDD VSS integ1_tgate_small
XSGSHORT GLEFTP GLEFTN PH2 PH2B AVDD VSS integ1_tgate_small
XCGP RIGHTN GLEFTP cap_cmim w=2.015u l=2.015u
XCGN RIGHTP GLEFTN cap_cmim w=2.015u l=2.015u

* Ci1, 16 units a side, outside both choppers
XCI1P1 SUMP X1P integ1_unit
XCI1P2 SUMP X1P integ1_unit
XCI1P3 SUMP X1P integ1_unit
XCI1P4 SUMP X1P integ1_unit
XCI1P5 SUMP X1P integ1_unit
XCI1P6 SUMP X1P integ1_unit
XCI1P7 SUMP X1P integ1_unit
XCI1P8 SUMP X1P integ1_unit
XCI1P9 SUMP X1P integ1_unit
XCI1P10 SUMP X1P integ1_unit
XCI1P11 SUMP X1P integ1_unit
XCI1P12 SUMP X1P integ1_unit
XCI1P13 SUMP X1P integ1_unit
XCI1P14 SUMP X1P integ1_unit
XCI1P15 SUMP X1P integ1_unit
XCI1P16 SUMP X1P integ1_unit
XCI1N1 SUMN X1N integ1_unit
XCI1N2 SUMN X1N integ1_unit
XCI1N3 SUMN X1N integ1_unit
XCI1N4 SUMN X1N integ1_unit
XCI1N5 SUMN X1N integ1_unit
XCI1N6 SUMN X1N integ1_unit
XCI1N7 SUMN X1N integ1_unit
XCI1N8 SUMN X1N integ1_unit
XCI1N9 SUMN X1N integ1_unit
XCI1N10 SUMN X1N integ1_unit
XCI1N11 SUMN X1N integ1_unit
XCI1N12 SUMN X1N integ1_unit
XCI1N13 SUMN X1N integ1_unit
XCI1N14 SUMN X1N integ1_unit
XCI1N15 SUMN X1N integ1_unit
XCI1N16 SUMN X1N integ1_unit

* input chopper, CA straight (SUMP to INN), CB crossed
XCHIAP SUMP OTAINN CA CAB AVDD VSS integ1_tgate_chopin
XCHIAN SUMN OTAINP CA CAB AVDD VSS integ1_tgate_chopin
XCHIBP SUMP OTAINP CB CBB AVDD VSS integ1_tgate_chopin
XCHIBN SUMN OTAINN CB CBB AVDD VSS integ1_tgate_chopin

XOTA AVDD VSS OTAINP OTAINN OTAOUTP OTAOUTN VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B ota1

* Output chopper, on its own phases that break after the input chopper's. Opened first, these
* gates leave their signal-dependent channel charge on X1P and X1N while the summing nodes still
* reach OTA1's inputs, and the reversal integrates it as a leak of about 2e-3 of x1.
XCHOAP OTAOUTP X1P CAO CAOB AVDD VSS integ1_tgate_chopout
XCHOAN OTAOUTN X1N CAO CAOB AVDD VSS integ1_tgate_chopout
XCHOBP OTAOUTP X1N CBO CBOB AVDD VSS integ1_tgate_chopout
XCHOBN OTAOUTN X1P CBO CBOB AVDD VSS integ1_tgate_chopout

.ends integ1
