bias_gen start-up from supply ramps

.option method=gear reltol=1e-4
.param tramp=1u tkick=6u

* supply ramp, and a copy for the probes so that vdd carries only bias_gen
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vprb vdd_probe 0 pwl(0 0 {tramp} {vdd})

xb vbn vbp vrefn vrefp vcm vcmx vbn_cmp vdd 0 bias_gen

* loads as in the IP: OTA tail, comparator device, booster gates, estimated wire loads
xtail dtail vbn 0 0 sg13_hv_nmos w=480u l=1u ng=46
vtail dtail 0 0.8
xcmp dcmp vbn_cmp 0 0 sg13_hv_nmos w=4u l=1u
vcmp dcmp 0 1.0
cvbn vbn 0 0.5p
cvbp vbp 0 0.3p
cvrefn vrefn 0 50f
cvrefp vrefp 0 50f
cvcm vcm 0 1p
cvcmx vcmx 0 1p

* reference branch copy and a vbp load copy
xpref dref xb.pg vdd_probe vdd_probe sg13_hv_pmos w=10u l=2u
vref dref 0 1.0
xpvbp dbp vbp vdd_probe vdd_probe sg13_hv_pmos w=5u l=0.5u
vbpm dbp 0 1.5

* 20 fC kick on vcm, as from the trim bottom plates
ikick 0 vcm pwl(0 0 {tkick} 0 {tkick+10p} 2m {tkick+20p} 0)

.control
set wr_singlescale

* run one ramp and report the time at which every monitored quantity is within 5%
define last(a) a[length(a)-1]

alterparam tramp=1u
alterparam tkick=6u
reset
tran 1n 9u 0 10n
let iref = i(vref)
let itail = -i(vtail)
let ibp = i(vbpm)
let out = (abs(iref/last(iref) - 1) gt 0.05) + (abs(itail/last(itail) - 1) gt 0.05) + (abs(ibp/last(ibp) - 1) gt 0.05) + (abs(v(vcm)/last(v(vcm)) - 1) gt 0.05) + (abs(v(vcmx)/last(v(vcmx)) - 1) gt 0.05)
let tout = time*(out gt 0)
let start_1us = (vecmax(tout) - 1u)*1e6
let start_1us = (start_1us + abs(start_1us))/2
meas tran vcm_pre avg v(vcm) from=5.5u to=5.99u
meas tran vcm_low min v(vcm) from=5.99u to=8u
meas tran vcm_high max v(vcm) from=5.99u to=8u
let kick = 1000*(vcm_high - vcm_low)
let dev = abs(v(vcm) - vcm_pre)*(time gt 6u)
let tk = time*(dev gt 0.1*kick/1000)
let recover_ns = (vecmax(tk) - 6u)*1e9
let power_mw = -1000*last(i(vdd))*last(v(vdd))
let vcm_end = last(v(vcm))
let vcmx_end = last(v(vcmx))
let vbn_end = last(v(vbn))
let vbp_end = last(v(vbp))
let vrefn_end = last(v(vrefn))
let vrefp_end = last(v(vrefp))
let vbn_cmp_end = last(v(vbn_cmp))
let icmp_ua = -1e6*last(i(vcmp))
let itail_ma = 1e3*last(itail)
echo "start_1us_ramp_us = $&start_1us"
echo "bias_power_mw = $&power_mw"
echo "vcm_v = $&vcm_end"
echo "vcmx_v = $&vcmx_end"
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
echo "vrefn_v = $&vrefn_end"
echo "vrefp_v = $&vrefp_end"
echo "vbn_cmp_v = $&vbn_cmp_end"
echo "cmp_device_ua = $&icmp_ua"
echo "ota_tail_ma = $&itail_ma"
echo "vcm_kick_mv = $&kick"
echo "vcm_kick_recover_ns = $&recover_ns"
set p1 = $curplot

alterparam tramp=1m
alterparam tkick=2m
reset
tran 10n 1.006m 0 2u
let iref = i(vref)
let itail = -i(vtail)
let ibp = i(vbpm)
let out = (abs(iref/last(iref) - 1) gt 0.05) + (abs(itail/last(itail) - 1) gt 0.05) + (abs(ibp/last(ibp) - 1) gt 0.05) + (abs(v(vcm)/last(v(vcm)) - 1) gt 0.05) + (abs(v(vcmx)/last(v(vcmx)) - 1) gt 0.05)
let tout = time*(out gt 0)
let start_1ms = (vecmax(tout) - 1m)*1e6
let start_1ms = (start_1ms + abs(start_1ms))/2
echo "start_1ms_ramp_us = $&start_1ms"
let start = ({$p1}.start_1us + start_1ms + abs({$p1}.start_1us - start_1ms))/2
echo "start_us = $&start"

alterparam tramp=100n
alterparam tkick=4u
reset
tran 1n 3u 0 5n
let iref = i(vref)
let itail = -i(vtail)
let ibp = i(vbpm)
let out = (abs(iref/last(iref) - 1) gt 0.05) + (abs(itail/last(itail) - 1) gt 0.05) + (abs(ibp/last(ibp) - 1) gt 0.05) + (abs(v(vcm)/last(v(vcm)) - 1) gt 0.05) + (abs(v(vcmx)/last(v(vcmx)) - 1) gt 0.05)
let tout = time*(out gt 0)
let start_100 = (vecmax(tout) - 100n)*1e6
let start_100 = (start_100 + abs(start_100))/2
echo "start_100ns_us = $&start_100"

* Report the CPU time of the run
rusage time
.endc
.end
