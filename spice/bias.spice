* Bias: mirrors from IBIAS, wide-swing cascode gate biases, VCMI and VCMO

.subckt bias AVDD VSS IBIAS VBP VBPC VBN VBNC VCMI VCMO

* input diode, 10 uA
XMIN IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VBP: cascoded pMOS diode, density and degeneration of the OTA tails and sources. Every
* device on VBP has 30 kohm times 5u over its width in its source, about 0.3 V.
XMVBPSINK VBP IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVBPCAS VBP VBPC PMIDP AVDD sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMVBPSRC PMIDP VBP VBPDEG AVDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRVBPDEG AVDD VBPDEG VSS rppd w=1u l=115u

* VBN: cascoded nMOS diode, density of the folding sinks
XMVBNSRC PMIDN VBP VBNSRCDEG AVDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRVBNSRCDEG AVDD VBNSRCDEG VSS rppd w=1u l=115u
XMVBNCASP VBN VBPC PMIDN AVDD sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMVBNCAS VBN VBNC NMIDN VSS sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMVBNDIODE NMIDN VBN VBNDEG VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 9.6 times the degeneration of OTA1's fixed sinks, which carry 96 uA, 9.6 times this diode's
XRVBNDEG VBNDEG VSS VSS rppd w=2u l=256u

* VBNC: weak nMOS diode over the sinks' degeneration, so that the folding nodes follow what
* the degenerated sinks need over the corners
XMVBNCSRC PMIDC VBP VBNCSRCDEG AVDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRVBNCSRCDEG AVDD VBNCSRCDEG VSS rppd w=1u l=115u
XMVBNCCASP VBNC VBPC PMIDC AVDD sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMVBNCDIODE VBNC VBNC VBNCDEG VSS sg13_hv_nmos w=1u l=2.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRVBNCDEG VBNCDEG VSS VSS rppd w=2u l=256u

* VBPC: weak pMOS diode under the sources' degeneration, for the same reason
XMVBPCSINK VBPC IBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMVBPCDIODE VBPC VBPC VBPCDEG AVDD sg13_hv_pmos w=2u l=1.6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRVBPCDEG AVDD VBPCDEG VSS rppd w=1u l=115u

* VCMO (AVDD/2) and the VCMI reference CMIREF (0.3 AVDD) from one string of ten equal units
XRSTRING1 AVDD STRING1 VSS rhigh w=0.5u l=22u
XRSTRING2 STRING1 STRING2 VSS rhigh w=0.5u l=22u
XRSTRING3 STRING2 STRING3 VSS rhigh w=0.5u l=22u
XRSTRING4 STRING3 STRING4 VSS rhigh w=0.5u l=22u
XRSTRING5 STRING4 VCMO VSS rhigh w=0.5u l=22u
XRSTRING6 VCMO STRING6 VSS rhigh w=0.5u l=22u
XRSTRING7 STRING6 CMIREF VSS rhigh w=0.5u l=22u
XRSTRING8 CMIREF STRING8 VSS rhigh w=0.5u l=22u
XRSTRING9 STRING8 STRING9 VSS rhigh w=0.5u l=22u
XRSTRING10 STRING9 VSS VSS rhigh w=0.5u l=22u
XCVCMOTOP AVDD VCMO cap_cmim w=26u l=26u
XCVCMOBOT VCMO VSS cap_cmim w=26u l=26u
XCCMIREF CMIREF VSS cap_cmim w=26u l=26u

* VCMI: the pMOS follower sinks the sampling current and its spikes, and a slow error
* amplifier trims the follower gate to CMIREF so that the DC load moves VCMI by a few mV.
* The 4 pF on the amplifier output sets the dominant pole far below the follower's own.
* Note that VCMI then settles to CMIREF on average, so the quiet level between spikes sits
* a little lower.
XMEATAIL EATAIL VBP AVDD AVDD sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEAREF EAMIRROR CMIREF EATAIL EATAIL sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEASENSE EAOUT VCMI EATAIL EATAIL sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEALOADD EAMIRROR EAMIRROR VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMEALOAD EAOUT EAMIRROR VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCEAOUT EAOUT VSS cap_cmim w=51.6u l=51.6u
* series resistor, the loops testbench's break point
XRFOLLOWGATE EAOUT FOLLOWGATE VSS rppd w=1u l=1u
* The pull-up and the amplifier's tail are long rather than degenerated. With 15 kohm under
* the pull-up the loops testbench's DC sweep found a state with VCMI below ground.
XMPULLSRC PMIDF VBP AVDD AVDD sg13_hv_pmos w=10u l=4.2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPULLCAS VCMI VBPC PMIDF AVDD sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMFOLLOW VSS FOLLOWGATE VCMI VCMI sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XCVCMI VCMI VSS cap_cmim w=58u l=58u
CWVCMI VCMI VSS 20f
CWEAOUT EAOUT VSS 5f

* bias line decoupling
XCVBP AVDD VBP cap_cmim w=26u l=26u
XCVBPC AVDD VBPC cap_cmim w=18u l=18u
XCVBN VBN VSS cap_cmim w=26u l=26u
XCVBNC VBNC VSS cap_cmim w=18u l=18u

.ends bias
