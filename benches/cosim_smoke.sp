* cal_fsm co-simulation smoke test

.param target=41

* Supply
Vdvdd dvdd 0 {dvdd}

* Clock and reset
Vclk_cal clk_cal_source 0 PULSE(0 {dvdd} 10n 100p 100p 9.9n 20n)
Rclk_cal clk_cal_source clk_cal 50
Vrst rst_source 0 PWL(0 0 400n 0 400.1n {dvdd})
Rrst rst_source rst_n 50
Cclk_cal clk_cal 0 5f
Crst rst_n 0 5f

* Logic inputs
* The clock bridge has one threshold and no unknown band. Icarus takes both 0 to x and x to 1
* as rising edges, so a band clocks the state machine twice whenever a time step lands in it.
.model logic_clock adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.2n fall_delay=0.2n
.model logic_in adc_bridge in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=0.2n fall_delay=0.2n
Aclock [clk_cal] [clk_cal_d] logic_clock
Ainputs [rst_n cmp] [rst_n_d cmp_d] logic_in

* State machine
.model cal_fsm_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_fsm.vvp"] delay=0.2n
Acal [clk_cal_d rst_n_d cmp_d] [cmp_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d] cal_fsm_vvp

* Logic outputs
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p
Aoutputs [cmp_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d]
+ [cmp_en trim5 trim4 trim3 trim2 trim1 trim0 cal_done] logic_out
* Level shifter loads, estimated
Ccmp_en cmp_en 0 5f
Ctrim5 trim5 0 5f
Ctrim4 trim4 0 5f
Ctrim3 trim3 0 5f
Ctrim2 trim2 0 5f
Ctrim1 trim1 0 5f
Ctrim0 trim0 0 5f
Ccal_done cal_done 0 5f

* Bench comparator
* The decision on a code is latched at the clk_cal edge after the code was set, so the state
* machine sees it one edge later, as it will from the analog side.
Bdecision decision 0 V = (v(cmp_en) > {dvdd/2}) && (32*(v(trim5) > {dvdd/2}) + 16*(v(trim4) > {dvdd/2})
+ + 8*(v(trim3) > {dvdd/2}) + 4*(v(trim2) > {dvdd/2}) + 2*(v(trim1) > {dvdd/2}) + (v(trim0) > {dvdd/2}) > {target}) ? {dvdd} : 0
Adecision [decision] [decision_d] logic_in
.model comparator_latch d_dff clk_delay=0.2n set_delay=0.2n reset_delay=0.2n
Alatch decision_d clk_cal_d null null cmp_latched null comparator_latch
Acomparator [cmp_latched] [cmp_source] logic_out
Rcmp cmp_source cmp 50
Ccmp cmp 0 5f

.csparam logic_level={dvdd}
.save clk_cal rst_n cmp cmp_en trim5 trim4 trim3 trim2 trim1 trim0 cal_done

.control
* Keep the options' trtol, which XSPICE devices would otherwise cut to 1
set xtrtol=40
tran 20p 1.4u

* Read the code back from the trim outputs
let half = logic_level/2
let code = 32*(v(trim5) gt half) + 16*(v(trim4) gt half) + 8*(v(trim3) gt half) + 4*(v(trim2) gt half) + 2*(v(trim1) gt half) + (v(trim0) gt half)
let last = length(time) - 1

meas tran t_release when v(rst_n)=half rise=1
meas tran t_done when v(cal_done)=half rise=1
meas tran reset_code find code at=300n

* Count cycles of the 100 MHz clock, rounding a part cycle up
let final_code = code[last]
let cal_cycles = ceil((t_done - t_release)/10n)
let done = (v(cal_done)[last] gt half) * (v(cmp_en)[last] lt half)
echo "reset_code = $&reset_code"
echo "final_code = $&final_code"
echo "cal_cycles = $&cal_cycles"
echo "done = $&done"
.endc

.end
