* cotter-track sampling offset and skew
.include netlist/sha_core.spice
.include netlist/cotter.spice

* Schedule, shared with sampling_post.py
*   0 to 100 ns      supply ramp
*   from t_clock     clock
*   to t_saw         zero input, offsets read from the last frames
*   to t_saw+50n     sawtooth rising through zero at every sampling instant
*   to t_saw+100n    the same falling
* t_first is the first sampling instant, clk rise plus the clock_gen delay to samp.
* Phases change halfway between two instants, where the sawtooth jumps anyway.
* The held offsets follow vcmx, which settles with a 40 ns tail from the bias
* start-up whether the clock runs or not, so the offsets are read at a fixed time
* after the ramp. The switched-capacitor nodes need about 120 ns of clock before
* that. A clock from 200 ns moved one mismatch sample's offset by 0.04 mV. Move
* t_clock in whole frames (20 ns), so that each channel keeps its instants.
.param slope=80e6 t_clock=160n t_first={t_clock+2.95n} t_saw=317.95n t_stop=420n
.csparam t_stop={t_stop}

* Supplies
vvdd vdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* Input driver, 25 ohm per side around the vcm port
bsaw saw 0 v = time - {t_first} - 10n*floor((time - {t_first} + 5n)/10n)
bdiff vdiff 0 v = time < {t_saw} ? 0 : time < {t_saw}+50n ? {slope}*v(saw) :
+ time < {t_saw}+100n ? -{slope}*v(saw) : 0
bdrvp drvp 0 v = v(vcm) + v(vdiff)/2
bdrvn drvn 0 v = v(vcm) - v(vdiff)/2
rsp drvp vinp 25
rsn drvn vinn 25

* Clock, 100 MHz through 50 ohm
vclk clk_src 0 pulse(0 {vdd} {t_clock} 100p 100p 4.9n 10n)
rclk clk_src clk 50

* Trim held at 32, comparator off
vt5 trim5 0 {dvdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
ven cmp_en 0 0

xdut vinp vinn voutp voutn vcm clk clk_cal cmp cmp_en trim5 trim4 trim3 trim2 trim1 trim0
+ next_a next_b vdd dvdd 0 cotter
ccal clk_cal 0 15f
ccmp cmp 0 15f

* Next stage on the next_a and next_b ports
.include benches/next_stage.inc

.control
set wr_singlescale
set wr_vecnames
save vdiff next_a next_b nsa_ip nsa_tp nsa_in nsa_tn nsb_ip nsb_tp nsb_in nsb_tn
tran 20p $&t_stop 0 0.1n uic
linearize vdiff next_a next_b nsa_ip nsa_tp nsa_in nsa_tn nsb_ip nsb_tp nsb_in nsb_tn
wrdata sampling.txt vdiff next_a next_b nsa_ip nsa_tp nsa_in nsa_tn nsb_ip nsb_tp nsb_in nsb_tn

* Report the CPU time of the run
rusage time
.endc
.end
