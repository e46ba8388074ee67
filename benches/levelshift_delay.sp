levelshift_delay: bit and clock channels from AVDD to DVDD, loaded by a decimator flop

.options reltol=1e-4
.param tper=195.3n

* supplies
VAVDD AVDD_SRC 0 {vdd}
RAVDD AVDD_SRC AVDD 0.5
VDVDD DVDD_SRC 0 {vddd}
RDVDD DVDD_SRC DVDD 0.5
VVSS VSS 0 0

* inputs at AVDD levels, timed as in the modulator: BIT_IN moves 15 ns into ph1, DCLK_IN rises at ph2
VBITIN BIT_SRC VSS PULSE(0 {vdd} {tper+15n} 1n 1n {2*tper-1n} {8*tper})
RBITIN BIT_SRC BIT_IN 200
VDCLKIN DCLK_SRC VSS PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
RDCLKIN DCLK_SRC DCLK_IN 200

XDUT AVDD DVDD VSS BIT_IN DCLK_IN BIT DCLK levelshift

* decimator flop as the load
XFLOP FLOPQ FLOPQN DCLK BIT DVDD DVDD VSS sg13g2_dfrbp_1
CWBIT BIT VSS 10f
CWDCLK DCLK VSS 10f

.tran 0.2n {5.5*tper}
.save v(BIT_IN) v(DCLK_IN) v(BIT) v(DCLK) v(FLOPQ) i(VDVDD) i(VAVDD)

* delays, 50 % to 50 %, after the first period so the start is forgotten
.meas tran bitin_rise WHEN v(BIT_IN)='vdd/2' RISE=1
.meas tran bit_rise WHEN v(BIT)='vddd/2' RISE=1
.meas tran bitin_fall WHEN v(BIT_IN)='vdd/2' FALL=1
.meas tran bit_fall WHEN v(BIT)='vddd/2' FALL=1
.meas tran dclkin_rise WHEN v(DCLK_IN)='vdd/2' RISE=3
.meas tran dclk_rise WHEN v(DCLK)='vddd/2' RISE=3
.meas tran dclkin_fall WHEN v(DCLK_IN)='vdd/2' FALL=3
.meas tran dclk_fall WHEN v(DCLK)='vddd/2' FALL=3
.meas tran bit_rise_delay_ns PARAM='(bit_rise-bitin_rise)*1e9'
.meas tran bit_fall_delay_ns PARAM='(bit_fall-bitin_fall)*1e9'
.meas tran dclk_rise_delay_ns PARAM='(dclk_rise-dclkin_rise)*1e9'
.meas tran dclk_fall_delay_ns PARAM='(dclk_fall-dclkin_fall)*1e9'

* levels in the middle of a half period
.meas tran bit_high_v FIND v(BIT) AT={2*tper}
.meas tran bit_low_v FIND v(BIT) AT={4*tper}
.meas tran dclk_high_v FIND v(DCLK) AT={2.75*tper}
.meas tran dclk_low_v FIND v(DCLK) AT={3.25*tper}

* the flop must take BIT at every DCLK rise: a one after the rises at 1.5 and 2.5 periods, a zero after 3.5
.meas tran flop_one_v FIND v(FLOPQ) AT={3.25*tper}
.meas tran flop_zero_v FIND v(FLOPQ) AT={5.4*tper}

* supply currents over whole periods
.meas tran idvdd_ua AVG i(VDVDD) FROM={tper} TO={5*tper}
.meas tran iavdd_ua AVG i(VAVDD) FROM={tper} TO={5*tper}
.meas tran idvdd_avg_ua PARAM='-idvdd_ua*1e6'
.meas tran iavdd_avg_ua PARAM='-iavdd_ua*1e6'

.end
