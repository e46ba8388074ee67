* Level shifter from AVDD down to DVDD, bit and clock channels

.subckt levelshift AVDD DVDD VSS BIT_IN DCLK_IN BIT DCLK
XBIT AVDD DVDD VSS BIT_IN BIT levelshift_channel
XDCLK AVDD DVDD VSS DCLK_IN DCLK levelshift_channel
.ends levelshift

* One channel. The input swings to AVDD, so only hv gates see it. The hv pull-downs get the
* full AVDD gate drive and overpower the small lv pMOS pair, which keeps DVDD out of the hv side.
.subckt levelshift_channel AVDD DVDD VSS IN OUT

* complement pair on AVDD
XMINVN1 INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMINVP1 INB IN AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMINVN2 INBB INB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMINVP2 INBB INB AVDD AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hv pull-downs
XMPULLA SETB INBB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPULLB SET INB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled lv loads on DVDD
XMLOADA SETB SET DVDD DVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLOADB SET SETB DVDD DVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output inverter on DVDD, with an equal one on SET so both latch nodes carry the same load
XMOUTN OUT SETB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOUTP OUT SETB DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBALN BAL SET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBALP BAL SET DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire estimates
CWOUT OUT VSS 10f
CWINB INB VSS 2f
CWINBB INBB VSS 2f

.ends levelshift_channel
