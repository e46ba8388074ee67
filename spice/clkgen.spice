* Clock generator: non-overlapping phases, chopper divider, DAC select, strobe and DCLK

.subckt clkgen AVDD VSS CLK BIT PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CA CAB CB CBB DACP DACPB DACN DACNB STROBE DCLK

* clock input
XCLKIN1 AVDD VSS CLK CLKN clkgen_inv wn=1u wp=2u
XCLKIN2 AVDD VSS CLKN CLKP clkgen_inv wn=1u wp=2u

* ph1 chain. GO1 starts only once PH2 is off, the first two delays set the non-overlap
* and the last two the early fall of PH1E ahead of PH1.
XGATE1 AVDD VSS CLKP PH2OFF GO1B clkgen_nand2 wn=1u wp=1u
XGO1 AVDD VSS GO1B GO1 clkgen_inv wn=1u wp=2u
XDELAY1A AVDD VSS GO1 GAP1 clkgen_delay
XDELAY1B AVDD VSS GAP1 EARLYS1 clkgen_delay
XDELAY1C AVDD VSS EARLYS1 EARLYD1 clkgen_delay
XDELAY1D AVDD VSS EARLYD1 LATES1 clkgen_delay
XBUFE1A AVDD VSS EARLYS1 EARLYN1 clkgen_inv wn=1u wp=2u
XBUFE1B AVDD VSS EARLYN1 EARLY1 clkgen_inv wn=3u wp=6u
XBUFL1A AVDD VSS LATES1 LATEN1 clkgen_inv wn=1u wp=2u
XBUFL1B AVDD VSS LATEN1 LATE1 clkgen_inv wn=3u wp=6u
XOFF1 AVDD VSS PH1 PH1OFF clkgen_inv wn=1u wp=2u

* ph2 chain
XGATE2 AVDD VSS CLKN PH1OFF GO2B clkgen_nand2 wn=1u wp=1u
XGO2 AVDD VSS GO2B GO2 clkgen_inv wn=1u wp=2u
XDELAY2A AVDD VSS GO2 GAP2 clkgen_delay
XDELAY2B AVDD VSS GAP2 EARLYS2 clkgen_delay
XDELAY2C AVDD VSS EARLYS2 EARLYD2 clkgen_delay
XDELAY2D AVDD VSS EARLYD2 LATES2 clkgen_delay
XBUFE2A AVDD VSS EARLYS2 EARLYN2 clkgen_inv wn=1u wp=2u
XBUFE2B AVDD VSS EARLYN2 EARLY2 clkgen_inv wn=3u wp=6u
XBUFL2A AVDD VSS LATES2 LATEN2 clkgen_inv wn=1u wp=2u
XBUFL2B AVDD VSS LATEN2 LATE2 clkgen_inv wn=3u wp=6u
XOFF2 AVDD VSS PH2 PH2OFF clkgen_inv wn=1u wp=2u

* Phase drivers. The complement is one stage ahead of the true phase, so on both edges the
* pMOS of a gate moves first and the non-overlap feedback from the true phase covers both.
XDRV1EB AVDD VSS EARLY1 PH1EB clkgen_driver wn=4u wp=8u
XPRE1E AVDD VSS EARLY1 PRE1E clkgen_inv wn=1.5u wp=3u
XDRV1E AVDD VSS PRE1E PH1E clkgen_driver wn=4u wp=8u
XDRV1B AVDD VSS LATE1 PH1B clkgen_driver wn=4u wp=8u
XPRE1 AVDD VSS LATE1 PRE1 clkgen_inv wn=1.5u wp=3u
XDRV1 AVDD VSS PRE1 PH1 clkgen_driver wn=4u wp=8u
XDRV2EB AVDD VSS EARLY2 PH2EB clkgen_driver wn=4u wp=8u
XPRE2E AVDD VSS EARLY2 PRE2E clkgen_inv wn=1.5u wp=3u
XDRV2E AVDD VSS PRE2E PH2E clkgen_driver wn=4u wp=8u
XDRV2B AVDD VSS LATE2 PH2B clkgen_driver wn=4u wp=8u
XPRE2 AVDD VSS LATE2 PRE2 clkgen_inv wn=1.5u wp=3u
XDRV2 AVDD VSS PRE2 PH2 clkgen_driver wn=4u wp=8u

* comparator strobe with ph1, level-shifter clock with ph2
XSTB1 AVDD VSS LATE1 STBN clkgen_inv wn=1u wp=2u
XSTB2 AVDD VSS STBN STROBE clkgen_inv wn=1u wp=2u
XDCLK1 AVDD VSS LATE2 DCLKN clkgen_inv wn=1u wp=2u
XDCLK2 AVDD VSS DCLKN DCLK clkgen_inv wn=1u wp=2u

* DAC select, timed by LATE2 like PH2 and with the complement one stage ahead
XBIT1 AVDD VSS BIT BITN clkgen_inv wn=1u wp=2u
XBIT2 AVDD VSS BITN BITP clkgen_inv wn=1u wp=2u
XSELP AVDD VSS LATE2 BITP SELPB clkgen_nand2 wn=1u wp=1u
XDRVDACP AVDD VSS SELPB DACP clkgen_inv wn=2u wp=4u
XDRVDACPB AVDD VSS LATE2 BITP DACPB clkgen_nand2 wn=4u wp=4u
XSELN AVDD VSS LATE2 BITN SELNB clkgen_nand2 wn=1u wp=1u
XDRVDACN AVDD VSS SELNB DACN clkgen_inv wn=2u wp=4u
XDRVDACNB AVDD VSS LATE2 BITN DACNB clkgen_nand2 wn=4u wp=4u

* Divide-by-two on the fall of PH1E. The divider is clocked from the loaded PH1E net itself,
* so the chopper state never moves before the ph1e switches are off.
XCK1 AVDD VSS PH1E DIVCKB clkgen_inv wn=1u wp=2u
XCK2 AVDD VSS DIVCKB DIVCK clkgen_inv wn=1u wp=2u
XMASTER AVDD VSS STATE HOLD DIVCK DIVCKB clkgen_cinv
XMASTERI AVDD VSS HOLD HOLDB clkgen_inv wn=1u wp=2u
XMASTERK AVDD VSS HOLDB HOLD DIVCKB DIVCK clkgen_cinv
XSLAVE AVDD VSS HOLDB STATE DIVCKB DIVCK clkgen_cinv
XSLAVEK AVDD VSS STATEB STATE DIVCK DIVCKB clkgen_cinv

* There is no reset, and a failed operating point can leave this latch balanced. The keeper
* inverter is skewed to move its trip point away from that of the clocked inverters, so that
* a clock edge tips a balanced start.
XSLAVEI AVDD VSS STATE STATEB clkgen_inv wn=0.5u wp=3u

* chopper phases, non-overlapping through the delayed feedback of the other phase
XCHOPA AVDD VSS STATEB CBLATE GOAB clkgen_nor2 wn=1u wp=2u
XCHOPB AVDD VSS STATE CALATE GOBB clkgen_nor2 wn=1u wp=2u
XFBA1 AVDD VSS CA CAFB1 clkgen_slowinv
XFBA2 AVDD VSS CAFB1 CALATE clkgen_slowinv
XFBB1 AVDD VSS CB CBFB1 clkgen_slowinv
XFBB2 AVDD VSS CBFB1 CBLATE clkgen_slowinv
XDRVCAB AVDD VSS GOAB CAB clkgen_inv wn=2u wp=4u
XPRECA AVDD VSS GOAB PRECA clkgen_inv wn=1u wp=2u
XDRVCA AVDD VSS PRECA CA clkgen_inv wn=2u wp=4u
XDRVCBB AVDD VSS GOBB CBB clkgen_inv wn=2u wp=4u
XPRECB AVDD VSS GOBB PRECB clkgen_inv wn=1u wp=2u
XDRVCB AVDD VSS PRECB CB clkgen_inv wn=2u wp=4u

* wire estimates
CWPH1 PH1 VSS 20f
CWPH1B PH1B VSS 20f
CWPH1E PH1E VSS 20f
CWPH1EB PH1EB VSS 20f
CWPH2 PH2 VSS 20f
CWPH2B PH2B VSS 20f
CWPH2E PH2E VSS 20f
CWPH2EB PH2EB VSS 20f
CWCA CA VSS 10f
CWCAB CAB VSS 10f
CWCB CB VSS 10f
CWCBB CBB VSS 10f
CWDACP DACP VSS 10f
CWDACPB DACPB VSS 10f
CWDACN DACN VSS 10f
CWDACNB DACNB VSS 10f
CWSTROBE STROBE VSS 10f
CWDCLK DCLK VSS 10f
CWLATE1 LATE1 VSS 5f
CWLATE2 LATE2 VSS 5f
CWEARLY1 EARLY1 VSS 5f
CWEARLY2 EARLY2 VSS 5f

.ends clkgen

* inverter, one finger
.subckt clkgen_inv AVDD VSS A Y wn=1u wp=2u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP Y A AVDD AVDD sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clkgen_inv

* phase driver, two fingers with a shared drain
.subckt clkgen_driver AVDD VSS A Y wn=4u wp=8u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=2 as={wn*0.34e-6} ad={wn*0.19e-6} ps={2*wn+1.36e-6} pd={wn+0.76e-6}
XMP Y A AVDD AVDD sg13_hv_pmos w={wp} l=0.45u ng=2 as={wp*0.34e-6} ad={wp*0.19e-6} ps={2*wp+1.36e-6} pd={wp+0.76e-6}
.ends clkgen_driver

.subckt clkgen_nand2 AVDD VSS A B Y wn=1u wp=1u
XMNA Y A MID VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB MID B VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMPA Y A AVDD AVDD sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B AVDD AVDD sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clkgen_nand2

.subckt clkgen_nor2 AVDD VSS A B Y wn=1u wp=2u
XMNA Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB Y B VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMPA MID A AVDD AVDD sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B MID AVDD sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clkgen_nor2

* clocked inverter, drives Y from A while EN is high
.subckt clkgen_cinv AVDD VSS A Y EN ENB
XMNA NS A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNE Y EN NS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA PS A AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE Y ENB PS AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clkgen_cinv

* Non-inverting delay of about 2 ns at tt. A long-channel inverter charges a MIM load and a
* minimum inverter squares the edge up again. The squaring inverter is kept small because it
* conducts through the whole slow edge, and a larger one doubled the clock generator's current.
.subckt clkgen_delay AVDD VSS A Y
XMN SLOW A VSS VSS sg13_hv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP SLOW A AVDD AVDD sg13_hv_pmos w=1.5u l=3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XC SLOW VSS cap_cmim w=4u l=4u
XOUT AVDD VSS SLOW Y clkgen_inv wn=0.5u wp=1u
.ends clkgen_delay

* slow inverter for the chopper non-overlap
.subckt clkgen_slowinv AVDD VSS A Y
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP Y A AVDD AVDD sg13_hv_pmos w=1u l=1.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends clkgen_slowinv
