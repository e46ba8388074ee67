reference_charge: charge that integ1 draws from each reference pin in one cycle, for u = +/-0.5 and y = +/-1

* trapezoidal steps at reltol=3e-4 with KLU, as in the modulator bench, since gear at 1e-4
* stopped with "timestep too small" early in ph2
.options method=trap reltol=3e-4 klu
.param ramp=1u
.param start=1.5u
.param period=195.3125n

* supply without a source resistance, as in the modulator bench
VAVDD avdd 0 PWL(0 0 {ramp} {vdd})

IBIAS avdd ibias PWL(0 0 {ramp} 10u)
RBIAS avdd ibias 10Meg
CBIAS avdd ibias 1p
XBIAS avdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo bias
XGATERAIL avdd 0 vbp vcmi vgate vchop gaterail

* clock after the ramp, CLK high is ph1
VCLK clk_src 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_src clk 100

* Breakpoints only, as in the modulator bench: each source drives its own resistor, and its
* corners 0.5 to 11.5 ns after each clock edge keep the steps short over the phase edges.
VMARKEARLY markearly 0 PULSE(0 1 {start+0.5n} 1n 1n 1n {period/2})
RMARKEARLY markearly 0 1k
VMARKMIDDLE markmiddle 0 PULSE(0 1 {start+4.5n} 1n 1n 1n {period/2})
RMARKMIDDLE markmiddle 0 1k
VMARKLATE marklate 0 PULSE(0 1 {start+8.5n} 1n 1n 1n {period/2})
RMARKLATE marklate 0 1k

* Three copies, each with its own reference and input sources as the port table gives them, so
* that the pins of one copy carry only its own charge: u = +0.5 on copies A and B, -0.5 on C.
* The reference sources overdrive their 10 ohm during the ramp, so that the 100 nF follows it.
* A plain ramp leaves it a time constant (1 us) behind, still moving by tens of mV a cycle.
VREFPA refpa_src 0 PWL(0 0 1n 2.15 {ramp} 4.3 {ramp+1n} 2.15)
RREFPA refpa_src refpa 10
CREFPA refpa 0 100n
VREFNA refna_src 0 PWL(0 0 1n 1.15 {ramp} 2.3 {ramp+1n} 1.15)
RREFNA refna_src refna 10
CREFNA refna 0 100n
VINPA vinpa_src 0 PWL(0 0 {ramp} 1.9)
RINPA vinpa_src vinpa 100
CINPA vinpa 0 1n
VINNA vinna_src 0 PWL(0 0 {ramp} 1.4)
RINNA vinna_src vinna 100
CINNA vinna 0 1n

VREFPB refpb_src 0 PWL(0 0 1n 2.15 {ramp} 4.3 {ramp+1n} 2.15)
RREFPB refpb_src refpb 10
CREFPB refpb 0 100n
VREFNB refnb_src 0 PWL(0 0 1n 1.15 {ramp} 2.3 {ramp+1n} 1.15)
RREFNB refnb_src refnb 10
CREFNB refnb 0 100n
VINPB vinpb_src 0 PWL(0 0 {ramp} 1.9)
RINPB vinpb_src vinpb 100
CINPB vinpb 0 1n
VINNB vinnb_src 0 PWL(0 0 {ramp} 1.4)
RINNB vinnb_src vinnb 100
CINNB vinnb 0 1n

VREFPC refpc_src 0 PWL(0 0 1n 2.15 {ramp} 4.3 {ramp+1n} 2.15)
RREFPC refpc_src refpc 10
CREFPC refpc 0 100n
VREFNC refnc_src 0 PWL(0 0 1n 1.15 {ramp} 2.3 {ramp+1n} 1.15)
RREFNC refnc_src refnc 10
CREFNC refnc 0 100n
VINPC vinpc_src 0 PWL(0 0 {ramp} 1.4)
RINPC vinpc_src vinpc 100
CINPC vinpc 0 1n
VINNC vinnc_src 0 PWL(0 0 {ramp} 1.9)
RINNC vinnc_src vinnc 100
CINNC vinnc 0 1n

* current sense at integ1's pins, so that integ2's share of the same pins is left out
VSREFPA refpa refpa_pin 0
VSREFNA refna refna_pin 0
VSINPA vinpa vinpa_pin 0
VSREFPB refpb refpb_pin 0
VSREFNB refnb refnb_pin 0
VSINPB vinpb vinpb_pin 0
VSREFPC refpc refpc_pin 0
VSREFNC refnc refnc_pin 0
VSINPC vinpc vinpc_pin 0

* Forced decisions with the copy's own mean, so that x1 stays within +/-0.4 V, and all three
* cases in cycle 8: A has y = +1, +1, +1, -1 from cycle 0, B -1, +1, +1, +1 and C +1, -1, -1, -1.
* All copies share one history of the summing nodes' common mode, which settles by about a
* fifth a cycle after the clock starts. BIT moves 20 ns into each ph1.
VBITA bita_src 0 PULSE(0 {vdd} {start+20n} 1n 1n {3*period-1n} {4*period})
RBITA bita_src bita 200
VBITB bitb_src 0 PULSE(0 {vdd} {start+period+20n} 1n 1n {3*period-1n} {4*period})
RBITB bitb_src bitb 200
VBITC bitc_src 0 PULSE(0 {vdd} {start+20n} 1n 1n {period-1n} {4*period})
RBITC bitc_src bitc 200

* x2 = 0 into integ1
RX2PA vcmo x2pa 200
RX2NA vcmo x2na 200
RX2PB vcmo x2pb 200
RX2NB vcmo x2nb 200
RX2PC vcmo x2pc 200
RX2NC vcmo x2nc 200

* each copy: clkgen, integ1, and integ2 as its load
XCLKA avdd 0 clk bita ph1a ph1ba ph1ea ph1eba ph2a ph2ba ph2ea ph2eba caa caba cba cbba caoa caoba cboa cboba
+ dacpa dacpba dacna dacnba strobea dclka vgate vchop clkgen
XINTEG1A avdd 0 vinpa_pin vinna refpa_pin refna_pin x2pa x2na x1pa x1na vcmi vcmo vbp vbpc vbn vbnc
+ ph1a ph1ba ph1ea ph1eba ph2a ph2ba ph2ea ph2eba dacpa dacpba dacna dacnba caa caba cba cbba caoa caoba cboa cboba integ1
XINTEG2A avdd 0 x1pa x1na refpa refna loadx2pa loadx2na vcmi vcmo vbp vbpc vbn vbnc
+ ph1a ph1ba ph1ea ph1eba ph2a ph2ba ph2ea ph2eba dacpa dacpba dacna dacnba integ2

XCLKB avdd 0 clk bitb ph1b ph1bb ph1eb ph1ebb ph2b ph2bb ph2eb ph2ebb cab cabb cbb cbbb caob caobb cbob cbobb
+ dacpb dacpbb dacnb dacnbb strobeb dclkb vgate vchop clkgen
XINTEG1B avdd 0 vinpb_pin vinnb refpb_pin refnb_pin x2pb x2nb x1pb x1nb vcmi vcmo vbp vbpc vbn vbnc
+ ph1b ph1bb ph1eb ph1ebb ph2b ph2bb ph2eb ph2ebb dacpb dacpbb dacnb dacnbb cab cabb cbb cbbb caob caobb cbob cbobb integ1
XINTEG2B avdd 0 x1pb x1nb refpb refnb loadx2pb loadx2nb vcmi vcmo vbp vbpc vbn vbnc
+ ph1b ph1bb ph1eb ph1ebb ph2b ph2bb ph2eb ph2ebb dacpb dacpbb dacnb dacnbb integ2

XCLKC avdd 0 clk bitc ph1c ph1bc ph1ec ph1ebc ph2c ph2bc ph2ec ph2ebc cac cabc cbc cbbc caoc caobc cboc cbobc
+ dacpc dacpbc dacnc dacnbc strobec dclkc vgate vchop clkgen
XINTEG1C avdd 0 vinpc_pin vinnc refpc_pin refnc_pin x2pc x2nc x1pc x1nc vcmi vcmo vbp vbpc vbn vbnc
+ ph1c ph1bc ph1ec ph1ebc ph2c ph2bc ph2ec ph2ebc dacpc dacpbc dacnc dacnbc cac cabc cbc cbbc caoc caobc cboc cbobc integ1
XINTEG2C avdd 0 x1pc x1nc refpc refnc loadx2pc loadx2nc vcmi vcmo vbp vbpc vbn vbnc
+ ph1c ph1bc ph1ec ph1ebc ph2c ph2bc ph2ec ph2ebc dacpc dacpbc dacnc dacnbc integ2

.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include ../spice/gaterail.spice
.include ../spice/integ1.spice
.include ../spice/integ2.spice
.include ../spice/ota2.spice

.tran 0.1n {start+10*period} 0 1n
.save v(x1pa) v(x1na) v(x1pb) v(x1nb) v(x1pc) v(x1nc) i(vsrefpa) i(vsrefna) i(vsinpa) i(vsrefpb) i(vsrefnb)
+ i(vsinpb) i(vsrefpc) i(vsrefnc) i(vsinpc)

* The reference charge of cycle 8 flows in its ph2, and is integrated from the middle of its ph1
* to the middle of the next. The input charge that follows the decision flows in the next ph1.
.param q8={start+8*period+period/4} q9={start+9*period+period/4}
.param p8={start+8*period+3*period/4} p9={start+9*period+3*period/4}

* u = +0.5 with y = +1
.meas tran refp_up_yp INTEG i(vsrefpa) FROM={q8} TO={q9}
.meas tran refn_up_yp INTEG i(vsrefna) FROM={q8} TO={q9}
.meas tran vinp_up_yp INTEG i(vsinpa) FROM={p8} TO={p9}
.meas tran x1a_end FIND par('v(x1pa)-v(x1na)') AT={q9}

* u = +0.5 with y = -1
.meas tran refp_up_yn INTEG i(vsrefpb) FROM={q8} TO={q9}
.meas tran refn_up_yn INTEG i(vsrefnb) FROM={q8} TO={q9}
.meas tran vinp_up_yn INTEG i(vsinpb) FROM={p8} TO={p9}
.meas tran x1b_end FIND par('v(x1pb)-v(x1nb)') AT={q9}

* u = -0.5 with y = +1
.meas tran refp_un_yp INTEG i(vsrefpc) FROM={q8} TO={q9}
.meas tran refn_un_yp INTEG i(vsrefnc) FROM={q8} TO={q9}
.meas tran vinp_un_yp INTEG i(vsinpc) FROM={p8} TO={p9}
.meas tran x1c_end FIND par('v(x1pc)-v(x1nc)') AT={q9}

* figures in pC, and the spread of each pin's charge over the three cases
.meas tran refp_up_yp_pc PARAM='refp_up_yp*1e12'
.meas tran refp_up_yn_pc PARAM='refp_up_yn*1e12'
.meas tran refp_un_yp_pc PARAM='refp_un_yp*1e12'
.meas tran refn_up_yp_pc PARAM='refn_up_yp*1e12'
.meas tran refn_up_yn_pc PARAM='refn_up_yn*1e12'
.meas tran refn_un_yp_pc PARAM='refn_un_yp*1e12'
.meas tran vinp_up_yp_pc PARAM='vinp_up_yp*1e12'
.meas tran vinp_up_yn_pc PARAM='vinp_up_yn*1e12'
.meas tran vinp_un_yp_pc PARAM='vinp_un_yp*1e12'
.meas tran refp_spread_pc PARAM='(max(max(refp_up_yp,refp_up_yn),refp_un_yp)-min(min(refp_up_yp,refp_up_yn),refp_un_yp))*1e12'
.meas tran refn_spread_pc PARAM='(max(max(refn_up_yp,refn_up_yn),refn_un_yp)-min(min(refn_up_yp,refn_up_yn),refn_un_yp))*1e12'

.end
