* Whole modulator from a supply ramp: 32 cycles of settling, then 256 counted

* The kit's MOS models stop with "timestep too small" at the start of a phase at the default
* reltol, with trapezoidal steps, and now and then with trtol=30. Gear at reltol=1e-4 and the
* default trtol ran through in every run made so far.
.options method=gear reltol=1e-4

.param ramp=1u
.param start=1.5u
.param period=195.3125n

* Supplies, ramped together with the reference and the input. AVDD is stiff: behind 0.5 ohm
* ngspice stopped with "timestep too small" on node avdd within the first 50 cycles.
VAVDD avdd 0 PWL(0 0 {ramp} {vdd})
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
IBIAS avdd ibias PWL(0 0 {ramp} 10u)
RBIAS avdd ibias 10Meg
CBIAS avdd ibias 1p

* clock after the ramp, 1 ns edges behind 100 ohm
VCLK clk_src 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_src clk 100

Xdut avdd dvdd 0 vinp vinn refp refn ibias clk bit dclk modulator

* decimator inputs on DVDD, with their wires
Xbitload bitbuf bit dvdd 0 sg13g2_buf_1
Xdclkload dclkbuf dclk dvdd 0 sg13g2_buf_1
Cwbit bit 0 20f
Cwdclk dclk 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dclk) v(bit) v(xdut.ph1e) v(xdut.ph2e) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.vcmo) v(avdd) v(refp_src) v(refn_src) i(vavdd) i(vrefp) i(vrefn)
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

* power delivered by each source, averaged over the counted cycles by model/post.py
let pavdd = -v(avdd)*i(vavdd)
let prefp = -v(refp_src)*i(vrefp)
let prefn = -v(refn_src)*i(vrefn)
wrdata modulator.dat clk dclk bit ph1e ph2e x1p x1n x2p x2n vcmo pavdd prefp prefn
.endc
