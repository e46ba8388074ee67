* StrongARM comparator with a NAND set-reset latch

.subckt comparator AVDD VSS INP INN STROBE Q QB

* strobe buffer, so the clock line sees one small gate
XMSTBN1 STB1 STROBE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSTBP1 STB1 STROBE AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSTBN2 CLKC STB1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMSTBP2 CLKC STB1 AVDD AVDD sg13_hv_pmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* tail switch
XMTAIL TAIL CLKC VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* Input pair, 38 um2 a side for 1.6 mV of Vt mismatch (1 sigma) between the two. Its offset
* reaches the modulator's input as 3.2e-3 of itself through the resonator, unchopped.
XMINP DIFP INP TAIL VSS sg13_hv_nmos w=32u l=1.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMINN DIFN INN TAIL VSS sg13_hv_nmos w=32u l=1.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* Regenerative pair. SETB sits over INP and falls when INP is above INN. Long devices, because
* the latch's mismatch reaches the input divided only by the pair's gain before regeneration.
XMLATNP SETB RSTB DIFP VSS sg13_hv_nmos w=8u l=0.9u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMLATNN RSTB SETB DIFN VSS sg13_hv_nmos w=8u l=0.9u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMLATPP SETB RSTB AVDD AVDD sg13_hv_pmos w=4u l=0.9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLATPN RSTB SETB AVDD AVDD sg13_hv_pmos w=4u l=0.9u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* precharge of outputs and input-pair drains while STROBE is low
XMRSTSET SETB CLKC AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSTRST RSTB CLKC AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSTDP DIFP CLKC AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRSTDN DIFN CLKC AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Buffers between the StrongARM and the latch. The NAND inputs load SETB and RSTB unequally
* depending on the held bit, which gave a memory of several mV, so both sides see one equal
* inverter instead.
XMBSN1 SET SETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBSP1 SET SETB AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBRN1 RST RSTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBRP1 RST RSTB AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBSN2 SETN SET VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBSP2 SETN SET AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBRN2 RSTN RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBRP2 RSTN RST AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NAND latch, Q = NAND(SETN, QB) and QB = NAND(RSTN, Q)
XMQN1 Q SETN QS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQN2 QS QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP1 Q SETN AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQP2 Q QB AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQBN1 QB RSTN QBS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQBN2 QBS Q VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQBP1 QB RSTN AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMQBP2 QB Q AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
CWSETB SETB VSS 3f
CWRSTB RSTB VSS 3f
CWCLKC CLKC VSS 5f
CWQ Q VSS 10f
CWQB QB VSS 5f

.ends comparator
