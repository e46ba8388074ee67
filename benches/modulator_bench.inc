* Whole modulator from a supply ramp: 32 cycles of settling, then 256 counted

* Trapezoidal steps at reltol=3e-4 with KLU take half the CPU time of gear at 1e-4 at tt and
* a third at ss_cold. They need the breakpoint sources below, without which the run stopped
* at ff_cold in cycle 13. Gear at 1e-3 is as fast but moves x2 by about 10 uV a cycle.
.options method=trap reltol=3e-4 klu

.param ramp=1u
.param start=1.5u
.param period=195.3125n

* supplies, ramped together with the reference and the input
VAVDD avdd_src 0 PWL(0 0 {ramp} {vdd})
RAVDD avdd_src avdd 0.5
CAVDD avdd 0 100n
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

* bias current from AVDD, 10 uA nominal (moved by --at ibias=...), 10 Meg and 1 pF across it
.param ibias=10u
IBIAS avdd ibias PWL(0 0 {ramp} {ibias})
RBIAS avdd ibias 10Meg
CBIAS avdd ibias 1p

* clock after the ramp, 1 ns edges behind 100 ohm
VCLK clk_src 0 PULSE(0 {vdd} {start} 1n 1n {period/2-1n} {period})
RCLK clk_src clk 100

* Breakpoints only. Each source drives its own resistor and nothing else. A step that runs long
* into a clock-generator transition can make the PSP model return NaN, and ngspice retries from
* that NaN iterate until "timestep too small". After each corner of a source ngspice restarts with
* a tenth of its last step, so corners 0.5 to 11.5 ns after each clock edge keep the steps short
* over the phase edges at every process corner. The ramp's corners crowd near 0.3 us, where AVDD
* passes about 1 V and gear at 1e-4 stopped at ss_cold.
VMARKRAMP markramp 0 PWL(0 0 100n 0.1 200n 0.2 250n 0.25 275n 0.275 290n 0.29 300n 0.3 305n 0.305
+ 310n 0.31 315n 0.315 320n 0.32 330n 0.33 350n 0.35 400n 0.4 500n 0.5 1u 1)
RMARKRAMP markramp 0 1k
VMARKEARLY markearly 0 PULSE(0 1 {start+0.5n} 1n 1n 1n {period/2})
RMARKEARLY markearly 0 1k
VMARKMIDDLE markmiddle 0 PULSE(0 1 {start+4.5n} 1n 1n 1n {period/2})
RMARKMIDDLE markmiddle 0 1k
VMARKLATE marklate 0 PULSE(0 1 {start+8.5n} 1n 1n 1n {period/2})
RMARKLATE marklate 0 1k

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
