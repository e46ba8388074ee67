* Clock generator for the modulator

.subckt clkgen AVDD VSS CLK BIT PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB CA CAB CB CBB CAO CAOB CBO CBOB DACP DACPB DACN DACNB STROBE DCLK VGATE VCHOP

XCLKB AVDD VSS CLK CLKB clkgen_inv wn=1u wp=2u

* Non-overlap. A phase starts only after the other phase's complement has risen and its ON
* flag has fallen. The long nMOS of the ON inverter pulls the flag down slowly and sets the gap.
XSTART1 AVDD VSS CLKB ON2 EARLY1 clkgen_nor2 wn=1u wp=4u
XSTART2 AVDD VSS CLK ON1 EARLY2 clkgen_nor2 wn=1u wp=4u
XON1 AVDD VSS PH1B ON1 clkgen_slowinv wn=0.3u lnmos=14u wp=1u lpmos=0.45u
XON2 AVDD VSS PH2B ON2 clkgen_slowinv wn=0.3u lnmos=14u wp=1u lpmos=0.45u

* Early phases. The complement is driven one stage ahead of the true phase, so its pMOS
* switches turn off before the nMOS ones.
XDRV1EB AVDD VSS EARLY1 PH1EB clkgen_driver wn=4u wp=8u
XPRE1E AVDD VSS EARLY1 PRE1E clkgen_inv wn=1.5u wp=3u
* PH1E, CA and CB drive only nMOS gates whose sources sit at VCMI, so their drivers run from the
* gate rails, which limit the channel charge of those switches at high AVDD. Every gate in here
* takes an AVDD-level copy instead. PH2E stays on AVDD: with it on VGATE, settle read 185.5 uV
* at ss_hot with 9 uA of IBIAS, against 105.0 uV with it on AVDD and the chopper on VCHOP.
XDRV1E VGATE VSS PRE1E PH1E clkgen_driver wn=4u wp=8u
XCOPY1E AVDD VSS PRE1E PH1EL clkgen_inv wn=1u wp=2u
XDRV2EB AVDD VSS EARLY2 PH2EB clkgen_driver wn=4u wp=8u
XPRE2E AVDD VSS EARLY2 PRE2E clkgen_inv wn=1.5u wp=3u
XDRV2E AVDD VSS PRE2E PH2E clkgen_driver wn=4u wp=8u

* Late phases, tapped from the loaded early net. The weak pMOS delays only the falling edge,
* which gives the early fall of PH1E and PH2E.
XSLOW1 AVDD VSS PH1EL SLOW1 clkgen_slowinv wn=1u lnmos=0.45u wp=0.5u lpmos=4u
XLATE1 AVDD VSS SLOW1 LATE1 clkgen_inv wn=2u wp=4u
XDRV1B AVDD VSS LATE1 PH1B clkgen_driver wn=4u wp=8u
XPRE1 AVDD VSS LATE1 PRE1 clkgen_inv wn=2u wp=4u
XDRV1 AVDD VSS PRE1 PH1 clkgen_driver wn=4u wp=8u
XSLOW2 AVDD VSS PH2E SLOW2 clkgen_slowinv wn=1u lnmos=0.45u wp=0.5u lpmos=4u
XLATE2 AVDD VSS SLOW2 LATE2 clkgen_inv wn=2u wp=4u
XDRV2B AVDD VSS LATE2 PH2B clkgen_driver wn=4u wp=8u
XPRE2 AVDD VSS LATE2 PRE2 clkgen_inv wn=2u wp=4u
XDRV2 AVDD VSS PRE2 PH2 clkgen_driver wn=4u wp=8u

* comparator strobe with ph1, level-shifter clock with ph2
XSTROBE AVDD VSS PRE1 STROBE clkgen_inv wn=1u wp=2u
XDCLK AVDD VSS PRE2 DCLK clkgen_inv wn=1u wp=2u

* DAC select, the complements one stage ahead like the phases
XBITN AVDD VSS BIT BITN clkgen_inv wn=1u wp=2u
XBITP AVDD VSS BITN BITP clkgen_inv wn=1u wp=2u
XDACP AVDD VSS PRE2 BITN DACP clkgen_nor2 wn=2u wp=6u
XDACPB AVDD VSS LATE2 BITP DACPB clkgen_nand2 wn=4u wp=3u
XDACN AVDD VSS PRE2 BITP DACN clkgen_nor2 wn=2u wp=6u
XDACNB AVDD VSS LATE2 BITN DACNB clkgen_nand2 wn=4u wp=3u

* Divide-by-two, open in ph1 (master) and after LATE1 falls (slave), which is about when PH1
* falls and well after PH1E. Both pMOS halves conduct between the fall of LATE1 and the rise
* of PRE1, but a race round the loop takes three transitions, far longer than that window.
XMASTER AVDD VSS STATEB HOLD LATE1 PRE1 clkgen_cinv
XSLAVE AVDD VSS HOLD STATE PRE1 LATE1 clkgen_cinv
XSTATEB AVDD VSS STATE STATEB clkgen_inv wn=1u wp=2u

* Weak keeper, so the state stays static through ph1. The slave overwrites it once a period,
* which also clears a balanced start without a reset.
XKEEP AVDD VSS STATEB STATE clkgen_slowinv wn=0.3u lnmos=2u wp=0.6u lpmos=2u

* Chopper phases. The weak series pMOS of each NOR delay the turn-on after the other phase
* has fallen.
XGATEA AVDD VSS STATEB CBL GATEA clkgen_nor2 wn=1u wp=0.5u lp=0.8u
XGATEB AVDD VSS STATE CAL GATEB clkgen_nor2 wn=1u wp=0.5u lp=0.8u
XDRVCAB AVDD VSS GATEA CAB clkgen_inv wn=2u wp=4u
XPRECA AVDD VSS GATEA PRECA clkgen_inv wn=1u wp=2u
XDRVCA VCHOP VSS PRECA CA clkgen_inv wn=2u wp=4u
XCOPYCA AVDD VSS PRECA CAL clkgen_inv wn=2u wp=4u
XDRVCBB AVDD VSS GATEB CBB clkgen_inv wn=2u wp=4u
XPRECB AVDD VSS GATEB PRECB clkgen_inv wn=1u wp=2u
XDRVCB VCHOP VSS PRECB CB clkgen_inv wn=2u wp=4u
XCOPYCB AVDD VSS PRECB CBL clkgen_inv wn=2u wp=4u

* Output chopper phases, two stages behind the input chopper's, so the output gates break
* 0.5 to 1 ns after the input gates and remake after them too. The first stage is long to
* give that lag.
XPRECAO AVDD VSS CAL CAON clkgen_slowinv wn=0.5u lnmos=1u wp=1u lpmos=1u
XDRVCAO AVDD VSS CAON CAO clkgen_inv wn=2u wp=4u
XPRECAOB AVDD VSS CAB CABN clkgen_slowinv wn=0.5u lnmos=1u wp=1u lpmos=1u
XDRVCAOB AVDD VSS CABN CAOB clkgen_inv wn=2u wp=4u
XPRECBO AVDD VSS CBL CBON clkgen_slowinv wn=0.5u lnmos=1u wp=1u lpmos=1u
XDRVCBO AVDD VSS CBON CBO clkgen_inv wn=2u wp=4u
XPRECBOB AVDD VSS CBB CBBN clkgen_slowinv wn=0.5u lnmos=1u wp=1u lpmos=1u
XDRVCBOB AVDD VSS CBBN CBOB clkgen_inv wn=2u wp=4u

* wire estimates
CWPH1 PH1 VSS 20f
CWPH1B PH1B VSS 20f
CWPH1E PH1E VSS 20f
CWPH1EL PH1EL VSS 5f
CWPH1EB PH1EB VSS 20f
CWPH2 PH2 VSS 20f
CWPH2B PH2B VSS 20f
CWPH2E PH2E VSS 20f
CWPH2EB PH2EB VSS 20f
CWCA CA VSS 10f
CWCAL CAL VSS 5f
CWCAB CAB VSS 10f
CWCB CB VSS 10f
CWCBL CBL VSS 5f
CWCBB CBB VSS 10f
CWCAO CAO VSS 10f
CWCAOB CAOB VSS 10f
CWCBO CBO VSS 10f
CWCBOB CBOB VSS 10f
CWDACP DACP VSS 10f
CWDACPB DACPB VSS 10f
CWDACN DACN VSS 10f
CWDACNB DACNB VSS 10f
CWSTROBE STROBE VSS 10f
CWDCLK DCLK VSS 10f
CWLATE1 LATE1 VSS 5f
CWLATE2 LATE2 VSS 5f
CWPRE1 PRE1 VSS 5f
CWPRE2 PRE2 VSS 5f

.ends clkgen

.subckt clkgen_inv AVDD VSS A Y wn=1u wp=2u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP Y A AVDD AVDD sg13_hv_pmos w={wp} l=0.45u ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clkgen_inv

* inverter with its own channel lengths
.subckt clkgen_slowinv AVDD VSS A Y wn=0.5u lnmos=0.45u wp=1u lpmos=0.45u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l={lnmos} ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMP Y A AVDD AVDD sg13_hv_pmos w={wp} l={lpmos} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clkgen_slowinv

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

.subckt clkgen_nor2 AVDD VSS A B Y wn=1u wp=2u lp=0.45u
XMNA Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMNB Y B VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1 as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
XMPA MID A AVDD AVDD sg13_hv_pmos w={wp} l={lp} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
XMPB Y B MID AVDD sg13_hv_pmos w={wp} l={lp} ng=1 as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends clkgen_nor2

* clocked inverter, drives Y from A while EN is high and ENB low
.subckt clkgen_cinv AVDD VSS A Y EN ENB
XMNA NS A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNE Y EN NS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPA PS A AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPE Y ENB PS AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clkgen_cinv
