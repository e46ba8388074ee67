paths: path weights a1, g, a2 and b2 from the charge each path moves in one cycle

.options method=gear reltol=1e-4
.param ramp=1u
.param start=1.5u
.param period=195.3125n

* supplies and reference as in the modulator bench, ramped together
VAVDD avdd 0 PWL(0 0 {ramp} {vdd})
VREFP refp_src 0 PWL(0 0 {ramp} 2.15)
RREFP refp_src refp 10
CREFP refp 0 100n
VREFN refn_src 0 PWL(0 0 {ramp} 1.15)
RREFN refn_src refn 10
CREFN refn 0 100n

* u = 0
VIN in_src 0 PWL(0 0 {ramp} 1.65)
RINP in_src vinp 100
CINP vinp 0 1n
RINN in_src vinn 100
CINN vinn 0 1n

IBIAS avdd ibias PWL(0 0 {ramp} 10u)
RBIAS avdd ibias 10Meg
CBIAS avdd ibias 1p
XBIAS avdd 0 ibias vbp vbpc vbn vbnc vcmi vcmo bias
XGATERAIL avdd 0 vbp vcmi vgate vchop gaterail

* clock after the ramp, CLK high is ph1
VCLK clk_src 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_src clk 100

* Forced decisions, y = +1, -1, +1, ... from cycle 0. BIT moves 20 ns into each ph1, after the
* comparator would have decided, and holds through the ph2 that uses it.
VBIT bit_src 0 PULSE(0 {vdd} {start+20n-period} 1n 1n {period-1n} {2*period})
RBIT bit_src bit 200

* Known x2 into integ1, +0.5 V on copy A and -0.5 V on copy B, through an OTA-like 200 ohm
EX2AP x2a_srcp 0 vol='v(vcmo)+0.25'
EX2AN x2a_srcn 0 vol='v(vcmo)-0.25'
EX2BP x2b_srcp 0 vol='v(vcmo)-0.25'
EX2BN x2b_srcn 0 vol='v(vcmo)+0.25'
RX2AP x2a_srcp x2ap 200
RX2AN x2a_srcn x2an 200
RX2BP x2b_srcp x2bp 200
RX2BN x2b_srcn x2bn 200

* Known x1 into integ2, +0.2 V on copy C and -0.2 V on copy D
EX1CP x1c_srcp 0 vol='v(vcmo)+0.1'
EX1CN x1c_srcn 0 vol='v(vcmo)-0.1'
EX1DP x1d_srcp 0 vol='v(vcmo)-0.1'
EX1DN x1d_srcn 0 vol='v(vcmo)+0.1'
RX1CP x1c_srcp x1cp 200
RX1CN x1c_srcn x1cn 200
RX1DP x1d_srcp x1dp 200
RX1DN x1d_srcn x1dn 200

* Copy A: clkgen, integ1, and integ2 with the comparator as integ1's load
XCLKA avdd 0 clk bit ph1a ph1ba ph1ea ph1eba ph2a ph2ba ph2ea ph2eba caa caba cba cbba caoa caoba cboa cboba
+ dacpa dacpba dacna dacnba strobea dclka vgate vchop clkgen
XINTEG1A avdd 0 vinp vinn refp refn x2ap x2an x1ap x1an vcmi vcmo vbp vbpc vbn vbnc
+ ph1a ph1ba ph1ea ph1eba ph2a ph2ba ph2ea ph2eba dacpa dacpba dacna dacnba caa caba cba cbba caoa caoba cboa cboba integ1
XINTEG2A avdd 0 x1ap x1an refp refn loadx2ap loadx2an vcmi vcmo vbp vbpc vbn vbnc
+ ph1a ph1ba ph1ea ph1eba ph2a ph2ba ph2ea ph2eba dacpa dacpba dacna dacnba integ2
XCOMPA avdd 0 loadx2ap loadx2an strobea qa qba comparator
CQA qa 0 20f
CQBA qba 0 5f

* Copy B, as A with the other x2
XCLKB avdd 0 clk bit ph1b ph1bb ph1eb ph1ebb ph2b ph2bb ph2eb ph2ebb cab cabb cbb cbbb caob caobb cbob cbobb
+ dacpb dacpbb dacnb dacnbb strobeb dclkb vgate vchop clkgen
XINTEG1B avdd 0 vinp vinn refp refn x2bp x2bn x1bp x1bn vcmi vcmo vbp vbpc vbn vbnc
+ ph1b ph1bb ph1eb ph1ebb ph2b ph2bb ph2eb ph2ebb dacpb dacpbb dacnb dacnbb cab cabb cbb cbbb caob caobb cbob cbobb integ1
XINTEG2B avdd 0 x1bp x1bn refp refn loadx2bp loadx2bn vcmi vcmo vbp vbpc vbn vbnc
+ ph1b ph1bb ph1eb ph1ebb ph2b ph2bb ph2eb ph2ebb dacpb dacpbb dacnb dacnbb integ2
XCOMPB avdd 0 loadx2bp loadx2bn strobeb qb qbb comparator
CQB qb 0 20f
CQBB qbb 0 5f

* Copies C and D: integ2 on one clkgen, each with its comparator and integ1's Cg gates as loads
XCLKC avdd 0 clk bit ph1c ph1bc ph1ec ph1ebc ph2c ph2bc ph2ec ph2ebc cac cabc cbc cbbc caoc caobc cboc cbobc
+ dacpc dacpbc dacnc dacnbc strobec dclkc vgate vchop clkgen
XINTEG2C avdd 0 x1cp x1cn refp refn x2cp x2cn vcmi vcmo vbp vbpc vbn vbnc
+ ph1c ph1bc ph1ec ph1ebc ph2c ph2bc ph2ec ph2ebc dacpc dacpbc dacnc dacnbc integ2
XCOMPC avdd 0 x2cp x2cn strobec qc qbc comparator
CQC qc 0 20f
CQBC qbc 0 5f
XSGCP x2cp gleftcp ph1c ph1bc avdd 0 integ1_tgate_small
XSGCN x2cn gleftcn ph1c ph1bc avdd 0 integ1_tgate_small
XCGCP vcmi gleftcp cap_cmim w=2.015u l=2.015u
XCGCN vcmi gleftcn cap_cmim w=2.015u l=2.015u
XINTEG2D avdd 0 x1dp x1dn refp refn x2dp x2dn vcmi vcmo vbp vbpc vbn vbnc
+ ph1c ph1bc ph1ec ph1ebc ph2c ph2bc ph2ec ph2ebc dacpc dacpbc dacnc dacnbc integ2
XCOMPD avdd 0 x2dp x2dn strobec qd qbd comparator
CQD qd 0 20f
CQBD qbd 0 5f
XSGDP x2dp gleftdp ph1c ph1bc avdd 0 integ1_tgate_small
XSGDN x2dn gleftdn ph1c ph1bc avdd 0 integ1_tgate_small
XCGDP vcmi gleftdp cap_cmim w=2.015u l=2.015u
XCGDN vcmi gleftdn cap_cmim w=2.015u l=2.015u

.include ../spice/integ1.spice
.include ../spice/integ2.spice

.tran 0.1n {start+10*period} 0 1n
.save v(x1ap) v(x1an) v(x1bp) v(x1bn) v(x2ap) v(x2an) v(x2bp) v(x2bn) v(x1cp) v(x1cn) v(x1dp) v(x1dn)
+ v(x2cp) v(x2cn) v(x2dp) v(x2dn) v(refp) v(refn)

* Integrator outputs 6 ns before the end of the ph2 of cycles 5 and 9, four cycles with y = -1,
* +1, -1, +1, and the known inputs in the ph1 of cycle 7
.param read5={start+6*period-6n} read9={start+10*period-6n} inputs={start+7*period+period/4}
.meas tran x1a5 FIND par('v(x1ap)-v(x1an)') AT={read5}
.meas tran x1a9 FIND par('v(x1ap)-v(x1an)') AT={read9}
.meas tran x1b5 FIND par('v(x1bp)-v(x1bn)') AT={read5}
.meas tran x1b9 FIND par('v(x1bp)-v(x1bn)') AT={read9}
.meas tran x2c5 FIND par('v(x2cp)-v(x2cn)') AT={read5}
.meas tran x2c9 FIND par('v(x2cp)-v(x2cn)') AT={read9}
.meas tran x2d5 FIND par('v(x2dp)-v(x2dn)') AT={read5}
.meas tran x2d9 FIND par('v(x2dp)-v(x2dn)') AT={read9}
.meas tran x2a FIND par('v(x2ap)-v(x2an)') AT={inputs}
.meas tran x2b FIND par('v(x2bp)-v(x2bn)') AT={inputs}
.meas tran x1c FIND par('v(x1cp)-v(x1cn)') AT={inputs}
.meas tran x1d FIND par('v(x1dp)-v(x1dn)') AT={inputs}

* Cycle 6 with y = -1 and cycle 7 with y = +1, for a1 and b2. The reference behind its 100 nF
* still moves by about 1 % a cycle here, so it is read in the ph2 of each of the two cycles.
.param read6={start+7*period-6n} read7={start+8*period-6n}
.meas tran reference6 FIND par('v(refp)-v(refn)') AT={read6}
.meas tran reference7 FIND par('v(refp)-v(refn)') AT={read7}
.meas tran x1a6 FIND par('v(x1ap)-v(x1an)') AT={read6}
.meas tran x1a7 FIND par('v(x1ap)-v(x1an)') AT={read7}
.meas tran x2c6 FIND par('v(x2cp)-v(x2cn)') AT={read6}
.meas tran x2c7 FIND par('v(x2cp)-v(x2cn)') AT={read7}
.meas tran x2d6 FIND par('v(x2dp)-v(x2dn)') AT={read6}
.meas tran x2d7 FIND par('v(x2dp)-v(x2dn)') AT={read7}

* Over cycles 6 to 9 the y terms are the same in both copies and cancel in the difference.
* a1 and b2 are in units of the differential reference, from the step of a cycle with y = -1
* less that of the next cycle with y = +1, in which x1 and x2 hardly moved.
.meas tran g PARAM='-((x1a9-x1a5)-(x1b9-x1b5))/(4*(x2a-x2b))'
.meas tran a2 PARAM='((x2c9-x2c5)-(x2d9-x2d5))/(4*(x1c-x1d))'
.meas tran a1 PARAM='((x1a6-x1a5)-(x1a7-x1a6))/(reference6+reference7)'
.meas tran b2 PARAM='(((x2c6-x2c5)-(x2c7-x2c6))+((x2d6-x2d5)-(x2d7-x2d6)))/(2*(reference6+reference7))'

.end
