* OTA1 in integ1's chopper, Ci1 around it
.subckt bench_integ1_core AVDD VSS SUMP SUMN CHINP CHINN OTAINP OTAINN OTAOUTP OTAOUTN X1P X1N
+ VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B CA CAB CB CBB CAO CAOB CBO CBOB REF
XCHIAP SUMP CHINN CA CAB AVDD VSS integ1_tgate_chopin
XCHIAN SUMN CHINP CA CAB AVDD VSS integ1_tgate_chopin
XCHIBP SUMP CHINP CB CBB AVDD VSS integ1_tgate_chopin
XCHIBN SUMN CHINN CB CBB AVDD VSS integ1_tgate_chopin
XOTA AVDD VSS OTAINP OTAINN OTAOUTP OTAOUTN VBP VBPC VBN VBNC VCMO PH1 PH1B PH2 PH2B ota1
XCHOAP OTAOUTP X1P CAO CAOB AVDD VSS integ1_tgate_chopout
XCHOAN OTAOUTN X1N CAO CAOB AVDD VSS integ1_tgate_chopout
XCHOBP OTAOUTP X1N CBO CBOB AVDD VSS integ1_tgate_chopout
XCHOBN OTAOUTN X1P CBO CBOB AVDD VSS integ1_tgate_chopout
XCI1P SUMP X1P bench_ci1_side
XCI1N SUMN X1N bench_ci1_side
* integ2's Cs2 input gates, open in both configurations
XCS2INP X1P REF PH1 PH1B AVDD VSS integ2_tgate
XCS2INN X1N REF PH1 PH1B AVDD VSS integ2_tgate
* integ1's wire estimates
CWSUMP SUMP VSS 10f
CWSUMN SUMN VSS 10f
CWOTAINP OTAINP VSS 5f
CWOTAINN OTAINN VSS 5f
CWOTAOUTP OTAOUTP VSS 10f
CWOTAOUTN OTAOUTN VSS 10f
CWX1P X1P VSS 20f
CWX1N X1N VSS 20f
.ends bench_integ1_core

.subckt bench_ci1_side SUM X
XU1 SUM X integ1_unit
XU2 SUM X integ1_unit
XU3 SUM X integ1_unit
XU4 SUM X integ1_unit
XU5 SUM X integ1_unit
XU6 SUM X integ1_unit
XU7 SUM X integ1_unit
XU8 SUM X integ1_unit
XU9 SUM X integ1_unit
XU10 SUM X integ1_unit
XU11 SUM X integ1_unit
XU12 SUM X integ1_unit
XU13 SUM X integ1_unit
XU14 SUM X integ1_unit
XU15 SUM X integ1_unit
XU16 SUM X integ1_unit
.ends bench_ci1_side

.subckt bench_cs1_side RIGHT LEFT
XU1 RIGHT LEFT integ1_unit
XU2 RIGHT LEFT integ1_unit
XU3 RIGHT LEFT integ1_unit
XU4 RIGHT LEFT integ1_unit
.ends bench_cs1_side
