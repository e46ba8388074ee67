* Supplies, bias and phases held in ph2 with the chopper direct, for the AC and noise benches

* supplies and bias current, 10 uA nominal, moved by --at ibias=...
VAVDD avdd_source 0 {vdd}
RAVDD avdd_source avdd 0.5
.param ibias=10u
IBIAS 0 ibias {ibias}
RIBIAS ibias 0 10Meg
CIBIAS ibias 0 1p

* phases held in ph2, chopper in its direct state
VPH1 ph1_source 0 0
VPH1B ph1b_source 0 {vdd}
VPH2 ph2_source 0 {vdd}
VPH2B ph2b_source 0 0
RPH1 ph1_source ph1 100
RPH1B ph1b_source ph1b 100
RPH2 ph2_source ph2 100
RPH2B ph2b_source ph2b 100
VCA ca_source 0 {vdd}
VCB cb_source 0 0
* the input chopper's nMOS gate sits on its gate rail, as its driver in clkgen holds it
RCA vchop ca 100
RCAB cb_source cab 100
RCB cb_source cb 100
RCBB ca_source cbb 100
RCAO ca_source cao 100
RCAOB cb_source caob 100
RCBO cb_source cbo 100
RCBOB ca_source cbob 100

* input and reference sources, AC grounds for the sampling capacitors
VREF ref_source 0 1.65
RREF ref_source ref 100
VREFP refp_source 0 2.15
RREFP refp_source refp 10
VREFN refn_source 0 1.15
RREFN refn_source refn 10

XBIAS avdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo bias
XGATERAIL avdd 0 vbp vcmi vgate vchop gaterail
