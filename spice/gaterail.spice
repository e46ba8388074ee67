* Gate rail for the early reset and input chopper switches

.subckt gaterail AVDD VSS VBP VCMI VGATE

* The rail sits one replica Vgs above VCMI, where the switches' sources sit, so their overdrive
* no longer grows with AVDD. At the slow corners the source runs out of headroom and the rail
* stays about 0.3 V under AVDD.
XMSRC VGATE VBP AVDD AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMREP VGATE VGATE VCMI VSS sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decoupling, 5 pF against about 0.3 pC of gate charge a period
XCDEC VGATE VSS cap_cmim w=57.7u l=57.7u
CWVGATE VGATE VSS 50f

.ends gaterail
