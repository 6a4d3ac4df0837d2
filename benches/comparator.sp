* cotter-track comparator in the full circuit
.include netlist/sha_core.spice
.include netlist/cotter.spice

.param fs_level=0.5 t_stop=400n
.csparam t_stop={t_stop} supply={vdd}

* Supplies
vvdd vdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* B's extra input, one value a frame around the balance point
* The channels differ by about 2.3 mV at +FS with trim at 32, so the steps straddle that.
* They change at clk falling edges, while A tracks or after B has sampled, whichever
* parity the divider starts in.
vdelta delta 0 pwl(0 0 165.1n 0.00m 165.2n 4.30m 185.1n 4.30m 185.2n 0.30m 
+ 205.1n 0.30m 205.2n 3.30m 225.1n 3.30m 225.2n 1.30m 245.1n 1.30m 245.2n 2.90m 
+ 265.1n 2.90m 265.2n 1.70m 285.1n 1.70m 285.2n 2.75m 305.1n 2.75m 305.2n 1.85m 
+ 325.1n 1.85m 325.2n 2.65m 345.1n 2.65m 345.2n 1.95m 365.1n 1.95m 365.2n 2.55m 
+ 385.1n 2.55m 385.2n 2.05m)

* Input driver, 25 ohm per side around the vcm port
* A's track phase gates the extra input, so A always samples exactly +FS.
bdiff vdiff 0 v = {fs_level} + v(delta)*max(0, min(1, 1 - v(xdut.trka)/{vdd}))
bdrvp drvp 0 v = v(vcm) + v(vdiff)/2
bdrvn drvn 0 v = v(vcm) - v(vdiff)/2
rsp drvp vinp 25
rsn drvn vinn 25

* Clock, 100 MHz through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 120n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* Trim held at 32, comparator on
vt5 trim5 0 {dvdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
ven cmp_en 0 {dvdd}

xdut vinp vinn voutp voutn vcm clk clk_cal cmp cmp_en trim5 trim4 trim3 trim2 trim1 trim0
+ next_a next_b vdd dvdd 0 cotter
ccal clk_cal 0 15f
ccmp cmp 0 15f

* Next stage on the next_a and next_b ports
.include benches/next_stage.inc

.control
set wr_singlescale
set wr_vecnames
save voutp voutn cmp clk_cal xdut.az xdut.strobe
+ xdut.xcmp.out1p xdut.xcmp.out1n xdut.xcmp.out2p xdut.xcmp.out2n
tran 20p $&t_stop 0 0.1n uic
wrdata comparator.txt voutp voutn cmp clk_cal xdut.az xdut.strobe
+ xdut.xcmp.out1p xdut.xcmp.out1n xdut.xcmp.out2p xdut.xcmp.out2n
.endc
.end
