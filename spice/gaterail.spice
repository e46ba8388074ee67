* Gate rails for the nMOS switches whose sources sit at VCMI

.subckt gaterail AVDD VSS VBP VCMI VGATE VCHOP

* Each rail sits one replica Vgs above VCMI, where the switches' sources sit, so their overdrive
* and channel charge grow less with AVDD than on a gate driven to AVDD. At the slow corners the
* source runs out of headroom and the rail stays 0.2 to 0.3 V under AVDD.

* VGATE for the ph1e reset switches, 2.6 to 3.0 V with clkgen's load
XMSRC VGATE VBP AVDD AVDD sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMREP VGATE VGATE VCMI VSS sg13_hv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCDEC VGATE VSS cap_cmim w=57.7u l=57.7u

* VCHOP for the input chopper, higher than VGATE, because the chopper's resistance with OTA1's
* input capacitance sets OTA1's margin between the phases
XMSRCC VCHOP VBP AVDD AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMREPC VCHOP VCHOP VCMI VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCDECC VCHOP VSS cap_cmim w=40u l=40u

* wire estimates
CWVGATE VGATE VSS 50f
CWVCHOP VCHOP VSS 30f

.ends gaterail
