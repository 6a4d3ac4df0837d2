* cotter-track hold settling and headroom
.include netlist/sha_core.spice
.include netlist/cotter.spice

* One clock high phase is stretched so that the hold starting at t_step lasts
* about 40 ns. The input steps from -FS to +FS 9 to 8 ns before t_step, so the
* stretched hold holds +FS after a hold of +FS: no full-scale step lies between
* the two held outputs. The hold before those two held -FS.
* x_cm follows vcmx, which settles with a 40 ns tail from the bias start-up
* whether the clock runs or not, so t_step stays at a fixed time after the ramp.
* The clock starts 120 ns ahead of it, enough for the switched-capacitor nodes:
* starting it at 180 ns instead of 120 ns moved x_cm_v by 0.3 mV, at 200 ns by
* 3 mV. Move t_clock in whole frames (20 ns), or the other channel holds at t_step.
* The track rise after the stretched hold comes 4.95 ns after the clock falls at
* ss_hot, so the run goes 6 ns past it for the t_b measure.
.param fs_level=0.5 t_clock=180n t_step=300n t_stop=356n
.csparam t_step={t_step} t_stop={t_stop} supply={vdd}

* Supplies
vvdd vdd 0 pwl(0 0 100n {vdd})
vdvdd dvdd 0 pwl(0 0 100n {dvdd})

* Input driver, 25 ohm per side around the vcm port
bdiff vdiff 0 v = time < {t_step}-9n ? -{fs_level} : time < {t_step}-8n ? {fs_level}*(2*(time-{t_step}+9n)/1n-1) : {fs_level}
bdrvp drvp 0 v = v(vcm) + v(vdiff)/2
bdrvn drvn 0 v = v(vcm) - v(vdiff)/2
rsp drvp vinp 25
rsn drvn vinn 25

* Clock, 100 MHz until t_step, then high from t_step+5n to t_step+45n
vclk1 clk1 0 pulse(0 {vdd} {t_clock} 100p 100p 4.9n 10n)
vclk2 clk2 0 pwl(0 0 {t_step+5n} 0 {t_step+5.1n} {vdd} {t_step+45n} {vdd} {t_step+45.1n} 0)
bclk clk_src 0 v = time < {t_step+2n} ? v(clk1) : v(clk2)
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
save voutp voutn xdut.trka xdut.trkb xdut.xcore.xp xdut.xcore.xn next_a next_b
+ xdut.strobe xdut.samp xdut.cm xdut.sta xdut.stb xdut.suma xdut.sumb
tran 20p $&t_stop 0 0.1n uic

* Hold start: the track signal of the channel now in output, rising after t_step
* At ss_hot the previous frame's track rise comes 0.6 ns after t_step, so the
* search starts 3 ns later, still ahead of the wanted rise at every corner.
let half = supply/2
let t_from = t_step + 3n
meas tran t_a when v(xdut.trka)=half rise=1 from=$&t_from
meas tran t_b when v(xdut.trkb)=half rise=1 from=$&t_from
let t_hold = t_a
if t_b < t_a
  let t_hold = t_b
end

* Settling: the last time the output is 1 mV (0.1% of full scale) from its value
* 40 ns after t_step
let vout = v(voutp) - v(voutn)
let t_end = t_step + 40n
meas tran v_final find vout at=$&t_end
let error = abs(vout - v_final)
meas tran t_last when error=1m fall=last from=$&t_step to=$&t_end
let settle_ns = (t_last - t_hold)*1e9
echo "settle_ns = $&settle_ns"
echo "v_final = $&v_final"

* Headroom in hold at +FS
let t_head = t_step + 30n
let x_cm = (v(xdut.xcore.xp) + v(xdut.xcore.xn))/2
meas tran x_cm_v avg x_cm from=$&t_head to=$&t_end
echo "x_cm_v = $&x_cm_v"

* Clock edges of one ordinary frame, B's hold ending first
let t_frame = t_step - 60n
meas tran t_trka_fall when v(xdut.trka)=half fall=1 from=$&t_frame
let t_look = t_trka_fall - 3n
meas tran t_strobe when v(xdut.strobe)=half rise=1 from=$&t_look
meas tran t_nextb when v(next_b)=half fall=1 from=$&t_look
meas tran t_sumb when v(xdut.sumb)=half fall=1 from=$&t_look
meas tran t_trkb_rise when v(xdut.trkb)=half rise=1 from=$&t_look
meas tran t_trkb_fall when v(xdut.trkb)=half fall=1 from=$&t_trka_fall
let t_look = t_trkb_fall - 3n
meas tran t_nexta when v(next_a)=half fall=1 from=$&t_look
meas tran t_suma when v(xdut.suma)=half fall=1 from=$&t_look
meas tran t_trka_rise when v(xdut.trka)=half rise=1 from=$&t_look

* Summing switch of the holding channel closes ahead of its output switch
meas tran t_suma_on when v(xdut.suma)=half rise=1 from=$&t_sumb
meas tran t_sumb_on when v(xdut.sumb)=half rise=1 from=$&t_suma
let gaps = vector(9)
let gaps[0] = t_nextb - t_strobe
let gaps[1] = t_sumb - t_nextb
let gaps[2] = t_trka_fall - t_sumb
let gaps[3] = t_trkb_rise - t_trka_fall
let gaps[4] = t_suma - t_nexta
let gaps[5] = t_trkb_fall - t_suma
let gaps[6] = t_trka_rise - t_trkb_fall
let gaps[7] = t_trkb_rise - t_suma_on
let gaps[8] = t_trka_rise - t_sumb_on
let clock_order_ps = minimum(gaps)*1e12
let sum_gaps = vector(2)
let sum_gaps[0] = t_suma_on - t_sumb
let sum_gaps[1] = t_sumb_on - t_suma
let sum_nonoverlap_ps = minimum(sum_gaps)*1e12
let sum_lead_a_ps = gaps[7]*1e12
let sum_lead_b_ps = gaps[8]*1e12
let overlap = vector(2)
let overlap[0] = gaps[3]
let overlap[1] = gaps[6]
let nonoverlap_ps = minimum(overlap)*1e12
echo "clock_order_ps = $&clock_order_ps"
echo "nonoverlap_ps = $&nonoverlap_ps"
echo "sum_nonoverlap_ps = $&sum_nonoverlap_ps"
echo "sum_lead_a_ps = $&sum_lead_a_ps"
echo "sum_lead_b_ps = $&sum_lead_b_ps"

* Sampling edge against the vcmx and steering edges, both channels
meas tran t_samp_a when v(xdut.samp)=half fall=1 from=$&t_trka_rise
let t_look = t_samp_a - 1n
meas tran t_cm_a when v(xdut.cm)=half fall=1 from=$&t_look
meas tran t_sta when v(xdut.sta)=half fall=1 from=$&t_look
meas tran t_samp_b when v(xdut.samp)=half fall=1 from=$&t_trka_fall
let t_look = t_samp_b - 1n
meas tran t_cm_b when v(xdut.cm)=half fall=1 from=$&t_look
meas tran t_stb when v(xdut.stb)=half fall=1 from=$&t_look
let leads = vector(2)
let leads[0] = t_samp_a - t_cm_a
let leads[1] = t_samp_b - t_cm_b
let lags = vector(2)
let lags[0] = t_sta - t_samp_a
let lags[1] = t_stb - t_samp_b
let cm_lead_min_ps = minimum(leads)*1e12
let cm_lead_max_ps = maximum(leads)*1e12
let steer_lag_min_ps = minimum(lags)*1e12
let steer_lag_max_ps = maximum(lags)*1e12
echo "cm_lead_min_ps = $&cm_lead_min_ps"
echo "cm_lead_max_ps = $&cm_lead_max_ps"
echo "steer_lag_min_ps = $&steer_lag_min_ps"
echo "steer_lag_max_ps = $&steer_lag_max_ps"

* Report the CPU time of the run
rusage time
.endc
.end
