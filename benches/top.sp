* cotter-track top testbench
.include netlist/sha_core.spice
.include netlist/cotter.spice

* Input schedule, in ns, shared with top_post.py
*   0 to 250     +FS, trim held at 32 in reset
*   252 to 350   -FS
*   352 to 1300  +FS; reset released at 400, calibration, trimmed +FS after cal_done
*   1302 to 1400 -FS, trimmed
*   1410 on      49.21875 MHz full-scale sine, starting at its peak
.param fs_level=0.5 t_sine=1410n f_in=49.21875e6 t_stop=2730n
.csparam t_stop={t_stop} supply={vdd} logic_supply={dvdd}

* Supplies, 100 ns ramp
vvdd vdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* Input driver, 25 ohm per side around the vcm port
bdiff vdiff 0 v = time < 250n ? {fs_level} : time < 252n ? {fs_level}*(251n-time)/1n :
+ time < 350n ? -{fs_level} : time < 352n ? {fs_level}*(time-351n)/1n :
+ time < 1300n ? {fs_level} : time < 1302n ? {fs_level}*(1301n-time)/1n :
+ time < 1400n ? -{fs_level} : time < {t_sine} ? {fs_level}*(time-1405n)/5n :
+ {fs_level}*cos(2*pi*{f_in}*(time-{t_sine}))
bdrvp drvp 0 v = v(vcm) + v(vdiff)/2
bdrvn drvn 0 v = v(vcm) - v(vdiff)/2
rsp drvp vinp 25
rsn drvn vinn 25

* Clock, 100 MHz through 50 ohm with 100 ps edges, started after the supply
vclk clk_src 0 pulse(0 {vdd} 120n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* Reset, released at 400 ns
vrst rst_src 0 pwl(0 0 400n 0 400.1n {dvdd})
rrst rst_src rst_n 50
crst rst_n 0 5f

* Device under test
xdut vinp vinn voutp voutn vcm clk clk_cal cmp cmp_en trim5 trim4 trim3 trim2 trim1 trim0
+ next_a next_b vdd dvdd 0 cotter

* Next stage on the next_a and next_b ports
.include benches/next_stage.inc

* Calibration logic, cal_fsm through d_cosim
* The clock bridge has one threshold. A band of unknown level there makes
* Icarus see two rising edges on one clk_cal edge.
.model logic_clock adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.2n fall_delay=0.2n
.model logic_in adc_bridge in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=0.2n fall_delay=0.2n
.model cal_fsm_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=0.2n
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
aclock [clk_cal] [clk_cal_d] logic_clock
ainputs [rst_n cmp] [rst_n_d cmp_d] logic_in
acal [clk_cal_d rst_n_d cmp_d] [cmp_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d] cal_fsm_vvp
aoutputs [cmp_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d]
+ [cmp_en trim5 trim4 trim3 trim2 trim1 trim0 cal_done] logic_out
* logic input and wire loads on the logic side
cl_cal clk_cal 0 10f
cl_cmp cmp 0 10f
cl_done cal_done 0 5f

.control
* Keep the options' trtol, which XSPICE devices would otherwise cut to 1
set xtrtol=40
set wr_singlescale
set wr_vecnames
save vdiff voutp voutn next_a next_b nsa_ip nsa_tp nsa_in nsa_tn nsb_ip nsb_tp nsb_in nsb_tn
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp_en cal_done rst_n vvdd#branch vdvdd#branch
tran 50p $&t_stop 0 0.2n uic
rusage all

* Average supply current over the sine record
meas tran ivdd avg vvdd#branch from=1.44u to=2.72u
meas tran idvdd avg vdvdd#branch from=1.44u to=2.72u
let i_vdd_ma = -ivdd*1e3
let i_dvdd_ma = -idvdd*1e3
let power_mw = i_vdd_ma*supply + i_dvdd_ma*logic_supply
echo "i_vdd_ma = $&i_vdd_ma"
echo "i_dvdd_ma = $&i_dvdd_ma"
echo "power_mw = $&power_mw"

* Resample on a 50 ps grid for the post script
linearize vdiff voutp voutn next_a next_b nsa_ip nsa_tp nsa_in nsa_tn nsb_ip nsb_tp nsb_in nsb_tn
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp_en cal_done rst_n
wrdata top.txt vdiff voutp voutn next_a next_b nsa_ip nsa_tp nsa_in nsa_tn nsb_ip nsb_tp nsb_in nsb_tn
+ trim5 trim4 trim3 trim2 trim1 trim0 cmp_en cal_done rst_n
.endc
.end
