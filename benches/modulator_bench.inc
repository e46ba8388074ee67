* Whole modulator from a supply ramp: 32 cycles of settling, then 256 counted

* The kit's MOS models stop with "timestep too small" near the first strobes at the default
* reltol, and with trapezoidal steps. Gear with a looser truncation tolerance runs about
* 1.4 times faster than at the default trtol.
.options method=gear reltol=1e-4 trtol=30

.param ramp=1u
.param start=1.5u
.param period=195.3125n
.param first={start+32*period}
.param last={start+288*period}

* supplies, ramped together with the reference and the input
VAVDD avdd_src 0 PWL(0 0 {ramp} {vdd})
RAVDD avdd_src avdd 0.5
CAVDD avdd 0 10n
VDVDD dvdd_src 0 PWL(0 0 {ramp} {vddd})
RDVDD dvdd_src dvdd 0.5
CDVDD dvdd 0 10n

* reference, 10 ohm a pin and 100 nF on the board
VREFP refp_src 0 PWL(0 0 {ramp} 2.15)
RREFP refp_src refp 10
CREFP refp 0 100n
VREFN refn_src 0 PWL(0 0 {ramp} 1.15)
RREFN refn_src refn 10
CREFN refn 0 100n

* input, u of full scale around 1.65 V, behind a 100 ohm and 1 nF filter
VINP vinp_src 0 PWL(0 0 {ramp} {1.65+u/2})
RINP vinp_src vinp 100
CINP vinp 0 1n
VINN vinn_src 0 PWL(0 0 {ramp} {1.65-u/2})
RINN vinn_src vinn 100
CINN vinn 0 1n

* bias current from AVDD, 10 Meg and 1 pF across it
IBIAS avdd_src ibias PWL(0 0 {ramp} 10u)
RBIAS avdd_src ibias 10Meg
CBIAS avdd_src ibias 1p

* clock after the ramp, 1 ns edges behind 100 ohm
VCLK clk_src 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_src clk 100

Xdut avdd dvdd 0 vinp vinn refp refn ibias clk bit dclk modulator

* decimator inputs on DVDD, with their wires
Xbitload bitbuf bit dvdd 0 sg13g2_buf_1
Xdclkload dclkbuf dclk dvdd 0 sg13g2_buf_1
Cwbit bit 0 20f
Cwdclk dclk 0 20f

* Analog power over the counted cycles, AVDD (with the bias current) and the reference.
* The sources are flat by then, so each power is its voltage times its mean current.
.meas tran i_avdd avg i(vavdd) from={first} to={last}
.meas tran i_refp avg i(vrefp) from={first} to={last}
.meas tran i_refn avg i(vrefn) from={first} to={last}
.meas tran power_mw param='(-vdd*i_avdd+abs(2.15*i_refp)+abs(1.15*i_refn))*1e3'

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dclk) v(bit) v(xdut.ph1e) v(xdut.ph2e) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmo) i(vavdd) i(vrefp) i(vrefn)
tran 5n 58u 0 5n
let clk = v(clk)
let dclk = v(dclk)
let bit = v(bit)
let ph1e = v(xdut.ph1e)
let ph2e = v(xdut.ph2e)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vcmo = v(xdut.vcmo)
wrdata modulator.dat clk dclk bit ph1e ph2e x1p x1n x2p x2n vcmo
.endc
