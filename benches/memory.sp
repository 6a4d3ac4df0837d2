* cotter-track channel memory and gain at 49.22 MHz
.include netlist/sha_core.spice
.include netlist/cotter.spice

* Schedule, shared with memory_post.py, in sampling instants k at t_first + k*10n
*   k <= 9      warm-up, -FS then +FS at k = 9
*   k = 10..25  square pattern ++++----+-+--+-+, every level pair at least twice in each channel
*   k = 26, 27  -FS, +FS, so that the change to the sine spares the pattern
*   k >= 28     full-scale sine at 63/128 of the clock, continuous with the last +FS level
* Levels change halfway between two instants.
.param fs_level=0.5 t_first=122.95n f_in=49.21875e6 t_sine=397.95n t_stop=790n
.csparam t_stop={t_stop}

* Supplies
vvdd vdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* Input driver, 25 ohm per side around the vcm port
vsquare square 0 pwl(0n -1 207.7n -1 208.2n 1 257.7n 1 258.2n -1 297.7n -1 298.2n 1 307.7n 1
+ 308.2n -1 317.7n -1 318.2n 1 327.7n 1 328.2n -1 347.7n -1 348.2n 1 357.7n 1 358.2n -1 367.7n -1
+ 368.2n 1 377.7n 1 378.2n -1 387.7n -1 388.2n 1)
bdiff vdiff 0 v = time < {t_sine} ? {fs_level}*v(square) : {fs_level}*cos(2*pi*{f_in}*(time - {t_sine}))
bdrvp drvp 0 v = v(vcm) + v(vdiff)/2
bdrvn drvn 0 v = v(vcm) - v(vdiff)/2
rsp drvp vinp 25
rsn drvn vinn 25

* Clock, 100 MHz through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 120n 100p 100p 4.9n 10n)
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
wrdata memory.txt vdiff next_a next_b nsa_ip nsa_tp nsa_in nsa_tn nsb_ip nsb_tp nsb_in nsb_tn

* Report the CPU time of the run
rusage time
.endc
.end
