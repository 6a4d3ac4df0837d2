* cotter-track comparator in the full circuit
.include netlist/sha_core.spice
.include netlist/cotter.spice

.param fs_level=0.5 balance=0 stepping=0 t_probe=250n t_stop=376n
.csparam t_probe={t_probe} t_stop={t_stop} supply={vdd}

* Supplies
vvdd vdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* B's extra input, one value a frame around the balance point
* Steps alternate in sign and shrink, so a comparator with memory of the last
* decision fails the small ones. They change at clk falling edges, while A
* tracks or after B has sampled, whichever parity the divider starts in.
vdelta delta 0 pwl(0 0
+ 145.1n 0 145.2n {balance+2m} 165.1n {balance+2m} 165.2n {balance-2m}
+ 185.1n {balance-2m} 185.2n {balance+1m} 205.1n {balance+1m} 205.2n {balance-1m}
+ 225.1n {balance-1m} 225.2n {balance+0.5m} 245.1n {balance+0.5m} 245.2n {balance-0.5m}
+ 265.1n {balance-0.5m} 265.2n {balance+0.35m} 285.1n {balance+0.35m} 285.2n {balance-0.35m}
+ 305.1n {balance-0.35m} 305.2n {balance+0.25m} 325.1n {balance+0.25m} 325.2n {balance-0.25m})

* Input driver, 25 ohm per side around the vcm port
* A's track phase gates the extra input, so A always samples exactly +FS.
bdiff vdiff 0 v = {fs_level} + {stepping}*v(delta)*max(0, min(1, 1 - v(xdut.trka)/{vdd}))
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
let half = supply/2
let high = 0.8*supply

* Find the balance with no extra input
* The gain difference of the channels at code 32 moves with the corner and the
* memory of the core, so the steps are centred on the difference the comparator
* itself sees: B's held output at the strobe minus A's at the auto-zero opening.
* The held outputs drift by about 1 mV until near 230 ns, so the balance is read
* in the first frame whose auto-zero opens after 225 ns, and the large steps come
* first. The calibration clock's divider can start in either parity, which puts
* that frame's strobe near 236 ns or 246 ns. The probe stops just after that
* strobe, and t_probe only bounds it.
* The steps start at 145 ns, before the balance can be read in the same run, so
* the probe is a transient of its own.
save voutp voutn xdut.az xdut.strobe
stop when time > 225e-9 when v(xdut.az) > $&half
tran 20p $&t_probe 0 0.1n uic
delete all
stop when v(xdut.az) < $&half
resume
delete all
stop when v(xdut.strobe) > $&high
resume
delete all
meas tran t_open when v(xdut.az)=$&half fall=1 td=225n
meas tran t_strobe when v(xdut.strobe)=$&half rise=1 td=$&t_open
meas tran a_p find v(voutp) at=$&t_open
meas tran a_n find v(voutn) at=$&t_open
meas tran b_p find v(voutp) at=$&t_strobe
meas tran b_n find v(voutn) at=$&t_strobe
let seen = b_p - b_n - a_p + a_n
echo "comparator: B minus A with no extra input $&seen V"

* Run the steps around it
let centre = -seen
alterparam balance = $&centre
alterparam stepping = 1
reset
save voutp voutn cmp clk_cal xdut.az xdut.strobe
+ xdut.xcmp.out1p xdut.xcmp.out1n xdut.xcmp.out2p xdut.xcmp.out2n
tran 20p $&t_stop 0 0.1n uic
wrdata comparator.txt voutp voutn cmp clk_cal xdut.az xdut.strobe
+ xdut.xcmp.out1p xdut.xcmp.out1n xdut.xcmp.out2p xdut.xcmp.out2n

* Report the CPU time of the run
rusage time
.endc
.end
