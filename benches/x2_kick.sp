x2_kick: the comparator's reset and strobe on x2, and OTA2's output headroom against them

.options reltol=1e-4
.param ramp=1u
.param start=1.5u
.param period=195.3125n

* supplies
VAVDD avdd_src 0 PWL(0 0 {ramp} {vdd})
RAVDD avdd_src avdd 0.5
CAVDD avdd 0 100n
VDVDD dvdd_src 0 PWL(0 0 {ramp} {vddd})
RDVDD dvdd_src dvdd 0.5
VVSS vss 0 0

* reference, 10 ohm a pin and 100 nF on the board
VREFP refp_src 0 PWL(0 0 {ramp} 2.15)
RREFP refp_src refp 10
CREFP refp 0 100n
VREFN refn_src 0 PWL(0 0 {ramp} 1.15)
RREFN refn_src refn 10
CREFN refn 0 100n

* bias current, 10 uA into the pin
IBIAS vss ibias PWL(0 0 {ramp} 10u)
RIBIAS ibias vss 10Meg
CIBIAS ibias vss 1p

* clock after the ramp, 1 ns edges behind 100 ohm
VCLK clk_src 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_src clk 100

* x1 in place of integ1, around AVDD/2 behind 100 ohm, moved in the middle of ph2 where integ2
* does not sample it. With the DAC in the loop integ2 and the comparator make a first-order
* loop. x1 = 0 toggles the bit for eight cycles, 0.85 V (the plan's largest x1) then walks x2
* up for four, 0.5 V holds it (a2 x1 then equals b2), -0.85 V walks it down for seven and
* -0.5 V holds it again, at about +0.48 V and -0.64 V differential.
.param c8={start+7.75*period} c12={start+11.75*period} c15={start+14.75*period} c22={start+21.75*period}
.param mid={vdd/2}
VX1P x1p_src 0 PWL(0 0 {ramp} {mid} {c8} {mid} {c8+1n} {mid+0.425} {c12} {mid+0.425} {c12+1n} {mid+0.25}
+ {c15} {mid+0.25} {c15+1n} {mid-0.425} {c22} {mid-0.425} {c22+1n} {mid-0.25})
VX1N x1n_src 0 PWL(0 0 {ramp} {mid} {c8} {mid} {c8+1n} {mid-0.425} {c12} {mid-0.425} {c12+1n} {mid-0.25}
+ {c15} {mid-0.25} {c15+1n} {mid+0.425} {c22} {mid+0.425} {c22+1n} {mid+0.25})
RX1P x1p_src x1p 100
RX1N x1n_src x1n 100

.include ../spice/integ2.spice

XBIAS avdd vss ibias vbp vbpc vbn vbnc vcmi vcmo bias
XGATERAIL avdd vss vbp vcmi vgate vchop gaterail
XINTEG2 avdd vss x1p x1n refp refn x2p x2n vcmi vcmo vbp vbpc vbn vbnc
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb dacp dacpb dacn dacnb integ2
XCOMPARATOR avdd vss x2p x2n strobe q qb comparator
XCLKGEN avdd vss clk q ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ca cab cb cbb cao caob cbo cbob
+ dacp dacpb dacn dacnb strobe dclka vgate vchop clkgen
XLEVELSHIFT avdd dvdd vss q dclka bit dclk levelshift

* x2's wires to the comparator and to Cg in integ1
CWX2P x2p vss 30f
CWX2N x2n vss 30f

* integ1's switch gates and the wires of the modulator, on the phases that drive them
CPH1 ph1 vss 300f
CPH1B ph1b vss 300f
CPH1E ph1e vss 300f
CPH1EB ph1eb vss 300f
CPH2 ph2 vss 300f
CPH2B ph2b vss 300f
CPH2E ph2e vss 300f
CPH2EB ph2eb vss 300f
CCA ca vss 30f
CCAB cab vss 30f
CCB cb vss 30f
CCBB cbb vss 30f
CCAO cao vss 120f
CCAOB caob vss 120f
CCBO cbo vss 120f
CCBOB cbob vss 120f
CDACP dacp vss 150f
CDACPB dacpb vss 150f
CDACN dacn vss 150f
CDACNB dacnb vss 150f
CSTROBE strobe vss 10f
CQ q vss 15f
CBIT bit vss 20f
CDCLK dclk vss 20f

.control
set num_threads=1
save v(x2p) v(x2n) v(vcmo) v(ph1) v(ph2) v(strobe) v(q)
+ @n.xinteg2.xota.xmcaspp.nsg13_hv_pmos[vds] @n.xinteg2.xota.xmcaspp.nsg13_hv_pmos[vdss]
+ @n.xinteg2.xota.xmcaspn.nsg13_hv_pmos[vds] @n.xinteg2.xota.xmcaspn.nsg13_hv_pmos[vdss]
+ @n.xinteg2.xota.xmcasnp.nsg13_hv_nmos[vds] @n.xinteg2.xota.xmcasnp.nsg13_hv_nmos[vdss]
+ @n.xinteg2.xota.xmcasnn.nsg13_hv_nmos[vds] @n.xinteg2.xota.xmcasnn.nsg13_hv_nmos[vdss]
tran 0.1n 6.4u 0 0.5n
let period = 195.3125n
let from = 1.5u+4*period
let until = 6.4u

* single-ended excursions and the common mode against VCMO
let x2p = v(x2p)
let x2n = v(x2n)
let common = (v(x2p)+v(x2n))/2-v(vcmo)
let differential = v(x2p)-v(x2n)
meas tran x2p_max max x2p from=$&from to=$&until
meas tran x2n_max max x2n from=$&from to=$&until
meas tran x2p_min min x2p from=$&from to=$&until
meas tran x2n_min min x2n from=$&from to=$&until
meas tran kick_max max common from=$&from to=$&until
meas tran kick_min min common from=$&from to=$&until
meas tran differential_max max differential from=$&from to=$&until
meas tran differential_min min differential from=$&from to=$&until
meas tran vcmo_v avg v(vcmo) from=$&from to=$&until
let x2_high_v = max(x2p_max, x2n_max)
let x2_low_v = min(x2p_min, x2n_min)
let kick_up_v = kick_max
let kick_down_v = kick_min
let x2_differential_max_v = differential_max
let x2_differential_min_v = differential_min
echo "x2_high_v = $&x2_high_v"
echo "x2_low_v = $&x2_low_v"
echo "kick_up_v = $&kick_up_v"
echo "kick_down_v = $&kick_down_v"
echo "x2_differential_max_v = $&x2_differential_max_v"
echo "x2_differential_min_v = $&x2_differential_min_v"
echo "vcmo_v = $&vcmo_v"

* x2 held at the ends of the two holds, just before the strobe
let held_plus = 1.5u+15*period-3n
let held_minus = 1.5u+25*period-3n
meas tran x2_held_plus_v find differential at=$&held_plus
meas tran x2_held_minus_v find differential at=$&held_minus

* Headroom of OTA2's output cascodes: how far each stays beyond its saturation voltage. A
* negative figure is an output device in its linear region.
let marginpp = abs(@n.xinteg2.xota.xmcaspp.nsg13_hv_pmos[vds])-abs(@n.xinteg2.xota.xmcaspp.nsg13_hv_pmos[vdss])
let marginpn = abs(@n.xinteg2.xota.xmcaspn.nsg13_hv_pmos[vds])-abs(@n.xinteg2.xota.xmcaspn.nsg13_hv_pmos[vdss])
let marginnp = @n.xinteg2.xota.xmcasnp.nsg13_hv_nmos[vds]-@n.xinteg2.xota.xmcasnp.nsg13_hv_nmos[vdss]
let marginnn = @n.xinteg2.xota.xmcasnn.nsg13_hv_nmos[vds]-@n.xinteg2.xota.xmcasnn.nsg13_hv_nmos[vdss]
meas tran pp_min min marginpp from=$&from to=$&until
meas tran pn_min min marginpn from=$&from to=$&until
meas tran np_min min marginnp from=$&from to=$&until
meas tran nn_min min marginnn from=$&from to=$&until
let headroom_pmos_mv = 1e3*min(pp_min, pn_min)
let headroom_nmos_mv = 1e3*min(np_min, nn_min)
echo "headroom_pmos_mv = $&headroom_pmos_mv"
echo "headroom_nmos_mv = $&headroom_nmos_mv"
wrdata kick.dat x2p x2n common v(ph1) v(ph2) v(strobe) v(q) marginpp marginpn marginnp marginnn
.endc

.end
