OTA, booster and CMFB loops in the hold phase

.option method=gear reltol=1e-4
.param dmv=0 dmi=0 cmv=0 cmi=0 bnv=0 bni=0 bpv=0 bpi=0

* Middlebrook probe: r is the returning side, f the driven side
.subckt probe r f vmag=0 imag=0
vm j r dc 0
vt f j dc 0 ac {vmag}
it 0 j dc 0 ac {imag}
.ends probe

* replica that turns a device's VGS into a vdsat estimate
* The replica has the same L, carries 0.1 uA per square (the current at which the kit's
* threshold sits) and copies the source of the device, so VGS minus its own VGS is the
* overdrive; vdsat is taken as the larger of that and 0.1 V.
.subckt vthn s vth ll=1
xm g g s 0 sg13_hv_nmos w=10u l={ll*1e-6}
ib 0 g dc {1e-7*10/ll}
evth vth 0 g s 1
.ends vthn
.subckt vthp s vth vdd ll=1
xm g g s vdd sg13_hv_pmos w=10u l={ll*1e-6}
ib g 0 dc {1e-7*10/ll}
evth vth 0 s g 1
.ends vthp

* hold-phase network of one channel pair
.subckt holdnet outp outn xp xn ka ka_b kb kb_b vdd vss ccmp=0
xbias vbn vbp vrefn vrefp vcm vcmx vbn_cmp vdd vss bias_gen

* amplifier and its loops, each broken by a probe
xota fp fn outp outn ctlf vbn snp snn gnpf gnn spp spn gppf gpn vdd vss ota
xbn snp snn gnpr gnn vrefn vbn vbp vdd vss boost_n
xbp spp spn gppr gpn vrefp vbn vbp vdd vss boost_p
xcm outp outn ctlr vcm vbp ka ka_b kb kb_b vdd vss cmfb
xpdp xp fp probe vmag={dmv} imag={dmi}
xpdn xn fn probe vmag={-dmv} imag={-dmi}
xpcm ctlr ctlf probe vmag={cmv} imag={cmi}
xpbn gnpr gnpf probe vmag={bnv} imag={bni}
xpbp gppr gppf probe vmag={bpv} imag={bpi}

* flip-around feedback of the held channel, switches sized for about 100 ohm near 1.85 V
xnop outp vdd bp vss sg13_hv_nmos w=48u l=0.6u
xpop outp vss bp vdd sg13_hv_pmos w=96u l=0.5u
xcsp bp tp cap_cmim w=25.8u l=25.8u
xnsp tp vdd xn vss sg13_hv_nmos w=48u l=0.6u
xpsp tp vss xn vdd sg13_hv_pmos w=96u l=0.5u
xnon outn vdd bn vss sg13_hv_nmos w=48u l=0.6u
xpon outn vss bn vdd sg13_hv_pmos w=96u l=0.5u
xcsn bn tn cap_cmim w=25.8u l=25.8u
xnsn tn vdd xp vss sg13_hv_nmos w=48u l=0.6u
xpsn tn vss xp vdd sg13_hv_pmos w=96u l=0.5u
* estimated parasitics of the summing node
cxp xp 0 150f
cxn xn 0 150f

* next stage, 1 pF behind a switch of about 50 ohm
xnlp outp vdd lp vss sg13_hv_nmos w=96u l=0.6u
xplp outp vss lp vdd sg13_hv_pmos w=192u l=0.5u
xclp lp vss cap_cmim w=25.8u l=25.8u
xnln outn vdd ln vss sg13_hv_nmos w=96u l=0.6u
xpln outn vss ln vdd sg13_hv_pmos w=192u l=0.5u
xcln ln vss cap_cmim w=25.8u l=25.8u
* estimated wire load of the output
cwp outp 0 50f
cwn outn 0 50f
* comparator input, calibration only
ccp outp 0 {ccmp*0.6p}
ccn outn 0 {ccmp*0.6p}

* DC servos through 1 Gohm stand for the held charge on Cs and for the SC CMFB's charge
* balance, which a DC operating point cannot see. A larger value lets junction leakage at 85 C
* pull the summing nodes away; this one only touches the loops below 1 kHz.
* The summing nodes follow this corner's own vcmx, which moves by over 100 mV across the
* corners. On the settle bench the switches' charge leaves x_cm in hold between 30 mV below
* vcmx (ff_cold) and 10 mV above it (ss_cold).
exp sxp 0 vol='v(vcmx) - 0.5*(v(outp)-v(outn))'
exn sxn 0 vol='v(vcmx) + 0.5*(v(outp)-v(outn))'
rsxp sxp xp 1G
rsxn sxn xn 1G
ectl sctl 0 vol='v(vbp) + 30*(0.5*(v(outp)+v(outn)) - v(vcm))'
rsctl sctl ctlr 1G

.ends holdnet

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* hold-phase clock levels, channel B holding
rka ka ka_s 50
rkab ka_b kab_s 50
rkb kb kb_s 50
rkbb kb_b kbb_s 50
vka ka_s 0 {vdd}
vkab kab_s 0 0
vkb kb_s 0 0
vkbb kbb_s 0 {vdd}

xh0 o0p o0n x0p x0n ka ka_b kb kb_b vdd vss holdnet ccmp=0
xh1 o1p o1n x1p x1n ka ka_b kb kb_b vdd vss holdnet ccmp=1

* running clocks for the CMFB check, 20 ns frame with 0.4 ns gaps, starting in B's hold
rca ca ca_s 50
rcab ca_b cab_s 50
rcb cb cb_s 50
rcbb cb_b cbb_s 50
vca ca_s 0 pulse({vdd} 0 9.55n 100p 100p 10.3n 20n)
vcab cab_s 0 pulse(0 {vdd} 9.55n 100p 100p 10.3n 20n)
vcb cb_s 0 pulse(0 {vdd} 9.95n 100p 100p 9.5n 20n)
vcbb cbb_s 0 pulse({vdd} 0 9.95n 100p 100p 9.5n 20n)
xh2 o2p o2n x2p x2n ca ca_b cb cb_b vdd vss holdnet ccmp=0

* threshold replicas on the sources of the unloaded copy
esin sin 0 xh0.xota.tail 0 1
escnp scnp 0 xh0.snp 0 1
escnn scnn 0 xh0.snn 0 1
escpp scpp 0 xh0.spp 0 1
escpn scpn 0 xh0.spn 0 1
xvtail vss vth_tail vthn ll=1
xvin sin vth_in vthn ll=0.5
xvcnp scnp vth_cnp vthn ll=0.6
xvcnn scnn vth_cnn vthn ll=0.6
xvcpp scpp vth_cpp vdd vthp ll=0.5
xvcpn scpn vth_cpn vdd vthp ll=0.5
xvld vdd vth_ld vdd vthp ll=0.5

* operating-point hints for the nested loops
.nodeset v(o0p)=1.7 v(o0n)=1.7 v(xh0.snp)=1.06 v(xh0.snn)=1.06 v(xh0.gnpf)=2.1 v(xh0.gnn)=2.1 v(xh0.gnpr)=2.1
.nodeset v(xh0.spp)={vdd-0.45} v(xh0.spn)={vdd-0.45} v(xh0.gppf)={vdd-1.55} v(xh0.gppr)={vdd-1.55} v(xh0.gpn)={vdd-1.55}
.nodeset v(xh0.ctlf)={vdd-0.92} v(xh0.ctlr)={vdd-0.92} v(xh0.xota.tail)=0.8
.nodeset v(o1p)=1.7 v(o1n)=1.7 v(xh1.snp)=1.06 v(xh1.snn)=1.06 v(xh1.gnpf)=2.1 v(xh1.gnn)=2.1 v(xh1.gnpr)=2.1
.nodeset v(xh1.spp)={vdd-0.45} v(xh1.spn)={vdd-0.45} v(xh1.gppf)={vdd-1.55} v(xh1.gppr)={vdd-1.55} v(xh1.gpn)={vdd-1.55}
.nodeset v(xh1.ctlf)={vdd-0.92} v(xh1.ctlr)={vdd-0.92} v(xh1.xota.tail)=0.8
.nodeset v(o2p)=1.7 v(o2n)=1.7 v(xh2.snp)=1.06 v(xh2.snn)=1.06 v(xh2.gnpf)=2.1 v(xh2.gnn)=2.1 v(xh2.gnpr)=2.1
.nodeset v(xh2.spp)={vdd-0.45} v(xh2.spn)={vdd-0.45} v(xh2.gppf)={vdd-1.55} v(xh2.gppr)={vdd-1.55} v(xh2.gpn)={vdd-1.55}
.nodeset v(xh2.ctlf)={vdd-0.92} v(xh2.ctlr)={vdd-0.92} v(xh2.xota.tail)=0.8

* Comparator preamplifier in its auto-zero loops
* supplies and bias
icmpbn vdd cmp_vbn 20u
xcmpbn cmp_vbn cmp_vbn 0 0 sg13_hv_nmos w=4u l=1u

* held in auto-zero with the internal switches open, the loops are closed below
* cmp_inp and cmp_inn sit at the OTA output levels of a full-scale hold, through 50 ohm
vip cmp_ip_src 0 1.95
vin cmp_in_src 0 1.45
rip cmp_ip_src cmp_inp 50
rin cmp_in_src cmp_inn 50
vaz cmp_az 0 0
vazb cmp_az_b 0 {vdd}
vst cmp_strobe 0 0
vsamp cmp_samp 0 0
ven cmp_en 0 {vdd}
venb cmp_en_b 0 0
x1 cmp_inp cmp_inn cmp_az cmp_az_b cmp_strobe cmp_samp cmp_en cmp_en_b cmp_out cmp_vbn vdd 0 comparator
cout cmp_out 0 10f

* loop probes, series voltage and shunt current at each stage output
vz1p fb1p x1.out1p dc 0 ac 0
vz1n fb1n x1.out1n dc 0 ac 0
iz1p 0 fb1p dc 0 ac 0
iz1n 0 fb1n dc 0 ac 0
vz2p fb2p x1.out2p dc 0 ac 0
vz2n fb2n x1.out2n dc 0 ac 0
iz2p 0 fb2p dc 0 ac 0
iz2n 0 fb2n dc 0 ac 0

* replicas of the auto-zero switches, closed
xr1p fb1p 0 x1.gp1p vdd sg13_hv_pmos w=4u l=0.5u
xr1n fb1n 0 x1.gp1n vdd sg13_hv_pmos w=4u l=0.5u
xr2p fb2p 0 x1.gp2p vdd sg13_hv_pmos w=0.5u l=0.5u
xr2n fb2n 0 x1.gp2n vdd sg13_hv_pmos w=0.5u l=0.5u

.control
* preamplifier first, so that its plots are ac1 to ac8
op

* run every stage and mode with voltage then current injection
* stage 1 differential
alter @vz1p[acmag] = 1
alter @vz1n[acmag] = 1
alter @vz1n[acphase] = 180
ac dec 20 10k 100g
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 1
alter @iz1n[acmag] = 1
alter @iz1n[acphase] = 180
ac dec 20 10k 100g
* stage 1 common mode
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
alter @iz1n[acphase] = 0
alter @vz1p[acmag] = 1
alter @vz1n[acmag] = 1
alter @vz1n[acphase] = 0
ac dec 20 10k 100g
alter @vz1p[acmag] = 0
alter @vz1n[acmag] = 0
alter @iz1p[acmag] = 1
alter @iz1n[acmag] = 1
ac dec 20 10k 100g
alter @iz1p[acmag] = 0
alter @iz1n[acmag] = 0
* stage 2 differential
alter @vz2p[acmag] = 1
alter @vz2n[acmag] = 1
alter @vz2n[acphase] = 180
ac dec 20 10k 100g
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 1
alter @iz2n[acmag] = 1
alter @iz2n[acphase] = 180
ac dec 20 10k 100g
* stage 2 common mode
alter @iz2p[acmag] = 0
alter @iz2n[acmag] = 0
alter @iz2n[acphase] = 0
alter @vz2p[acmag] = 1
alter @vz2n[acmag] = 1
alter @vz2n[acphase] = 0
ac dec 20 10k 100g
alter @vz2p[acmag] = 0
alter @vz2n[acmag] = 0
alter @iz2p[acmag] = 1
alter @iz2n[acmag] = 1
ac dec 20 10k 100g

* combine both injections into the loop gain of each case
* Tv = -v(amplifier side)/v(feedback side), Ti = i(vz)/(1 - i(vz)), T = (Tv Ti - 1)/(Tv + Ti + 2)
* A loop whose gain never reaches 0 dB is given 180 degrees.
* dm1
setplot ac1
let tv = -v(x1.out1p)/v(fb1p)
setplot ac2
let iz = vz1p#branch
let ti = iz/(1 - iz)
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 180
if tdb[0] > 0
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
end
let g0 = tdb[0]
set dm1_gain = "$&g0"
set dm1_pm = "$&pm"
* cm1
setplot ac3
let tv = -v(x1.out1p)/v(fb1p)
setplot ac4
let iz = vz1p#branch
let ti = iz/(1 - iz)
let tloop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 180
if tdb[0] > 0
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
end
let g0 = tdb[0]
set cm1_gain = "$&g0"
set cm1_pm = "$&pm"
* dm2
setplot ac5
let tv = -v(x1.out2p)/v(fb2p)
setplot ac6
let iz = vz2p#branch
let ti = iz/(1 - iz)
let tloop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 180
if tdb[0] > 0
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
end
let g0 = tdb[0]
set dm2_gain = "$&g0"
set dm2_pm = "$&pm"
* cm2
setplot ac7
let tv = -v(x1.out2p)/v(fb2p)
setplot ac8
let iz = vz2p#branch
let ti = iz/(1 - iz)
let tloop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
let pm = 180
if tdb[0] > 0
  meas ac fc when tdb=0 fall=1
  meas ac phc find tph at=fc
  let pm = 180 + phc
end
let g0 = tdb[0]
set cm2_gain = "$&g0"
set cm2_pm = "$&pm"
echo "preamp_dm1_gain_db = $dm1_gain"
echo "preamp_dm1_pm_deg = $dm1_pm"
echo "preamp_cm1_pm_deg = $cm1_pm"
echo "preamp_dm2_gain_db = $dm2_gain"
echo "preamp_dm2_pm_deg = $dm2_pm"
echo "preamp_cm2_pm_deg = $cm2_pm"
let pms = vector(4)
let pms[0] = $dm1_pm
let pms[1] = $cm1_pm
let pms[2] = $dm2_pm
let pms[3] = $cm2_pm
let pm_worst = minimum(pms)
echo "preamp_pm_deg = $&pm_worst"

* amplifier loops
save all
op

* saturation margins, vds minus vdsat, worst side
let vd = v(vdd)
let m_tail = v(xh0.xota.tail) - 0.1 - (v(xh0.vbn) - v(vth_tail) - 0.1 + abs(v(xh0.vbn) - v(vth_tail) - 0.1))/2
let vov_inp = v(xh0.fp) - v(xh0.xota.tail) - v(vth_in) - 0.1
let vov_inn = v(xh0.fn) - v(xh0.xota.tail) - v(vth_in) - 0.1
let m_inp = v(xh0.snn) - v(xh0.xota.tail) - 0.1 - (vov_inp + abs(vov_inp))/2
let m_inn = v(xh0.snp) - v(xh0.xota.tail) - 0.1 - (vov_inn + abs(vov_inn))/2
let vov_cnp = v(xh0.gnpf) - v(xh0.snp) - v(vth_cnp) - 0.1
let vov_cnn = v(xh0.gnn) - v(xh0.snn) - v(vth_cnn) - 0.1
let m_cnp = v(o0p) - v(xh0.snp) - 0.1 - (vov_cnp + abs(vov_cnp))/2
let m_cnn = v(o0n) - v(xh0.snn) - 0.1 - (vov_cnn + abs(vov_cnn))/2
let vov_cpp = v(xh0.spp) - v(xh0.gppf) - v(vth_cpp) - 0.1
let vov_cpn = v(xh0.spn) - v(xh0.gpn) - v(vth_cpn) - 0.1
let m_cpp = v(xh0.spp) - v(o0p) - 0.1 - (vov_cpp + abs(vov_cpp))/2
let m_cpn = v(xh0.spn) - v(o0n) - 0.1 - (vov_cpn + abs(vov_cpn))/2
let vov_ld = vd - v(xh0.ctlf) - v(vth_ld) - 0.1
let m_ldp = vd - v(xh0.spp) - 0.1 - (vov_ld + abs(vov_ld))/2
let m_ldn = vd - v(xh0.spn) - 0.1 - (vov_ld + abs(vov_ld))/2
let sat_tail = 1000*m_tail
let sat_in = 1000*(m_inp + m_inn - abs(m_inp - m_inn))/2
let sat_casn = 1000*(m_cnp + m_cnn - abs(m_cnp - m_cnn))/2
let sat_casp = 1000*(m_cpp + m_cpn - abs(m_cpp - m_cpn))/2
let sat_load = 1000*(m_ldp + m_ldn - abs(m_ldp - m_ldn))/2
let xcm_op = (v(x0p) + v(x0n))/2
let vcm_op = v(xh0.vcm)
let vcmx_op = v(xh0.vcmx)
echo "sat_tail_mv = $&sat_tail"
echo "sat_in_mv = $&sat_in"
echo "sat_casn_mv = $&sat_casn"
echo "sat_casp_mv = $&sat_casp"
echo "sat_load_mv = $&sat_load"
echo "ota_x_cm_v = $&xcm_op"

* Headroom: x_cm inside the input window, and the cascodes at a 0.25 V swing
let window = sat_tail
if sat_in < window
  let window = sat_in
end
let swing = sat_casn
if sat_casp < swing
  let swing = sat_casp
end
let swing = swing - 250
echo "x_window_mv = $&window"
echo "swing_margin_mv = $&swing"
echo "vcm_v = $&vcm_op"
echo "vcmx_v = $&vcmx_op"

* output common mode with the CMFB clocked
save o2p o2n xh2.vcm
tran 50p 400n
meas tran ocmp avg v(o2p) from=360n to=400n
meas tran ocmn avg v(o2n) from=360n to=400n
meas tran vcm_tran avg v(xh2.vcm) from=360n to=400n
let ocm = (ocmp + ocmn)/2
let cm_err = 1000*(ocm - vcm_tran)
echo "ota_out_cm_v = $&ocm"
echo "ota_out_cm_error_mv = $&cm_err"
save all

* differential loop, voltage then current injection
alterparam dmv=1
reset
ac dec 20 100 20g
let tv0 = -(v(x0p) - v(x0n))/(v(xh0.fp) - v(xh0.fn))
let tv1 = -(v(x1p) - v(x1n))/(v(xh1.fp) - v(xh1.fn))
let aol = (v(o0p) - v(o0n))/(v(xh0.fp) - v(xh0.fn))
let aoldb = db(aol)
let gain_db = aoldb[0]
meas ac ugf_hz when aoldb=0 fall=1
let ugf_mhz = ugf_hz/1e6
echo "ota_dc_gain_db = $&gain_db"
echo "ota_ugf_mhz = $&ugf_mhz"
set dmv_plot = $curplot
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 100 20g
let ti0 = (i(v.xh0.xpdp.vm) - i(v.xh0.xpdn.vm))/(i(v.xh0.xpdn.vt) - i(v.xh0.xpdp.vt))
let ti1 = (i(v.xh1.xpdp.vm) - i(v.xh1.xpdn.vm))/(i(v.xh1.xpdn.vt) - i(v.xh1.xpdp.vt))
let t = ({$dmv_plot}.tv0*ti0 - 1)/({$dmv_plot}.tv0 + ti0 + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_dm0 when tdb=0 fall=1
meas ac ph_dm0 find tph at=fc_dm0
let t = ({$dmv_plot}.tv1*ti1 - 1)/({$dmv_plot}.tv1 + ti1 + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_dm1 when tdb=0 fall=1
meas ac ph_dm1 find tph at=fc_dm1
let pm_dm0 = 180 + ph_dm0
let pm_dm1 = 180 + ph_dm1
let bgbw = fc_dm0/1e6
let bgbw1 = fc_dm1/1e6
echo "ota_beta_gbw_mhz = $&bgbw"
echo "ota_beta_gbw_cmp_mhz = $&bgbw1"
echo "ota_dm_pm_deg = $&pm_dm0"
echo "ota_dm_pm_cmp_deg = $&pm_dm1"
set dmi_plot = $curplot
alterparam dmi=0

* common-mode loop through the CMFB
alterparam cmv=1
reset
ac dec 20 100 20g
let tv0 = -v(xh0.ctlr)/v(xh0.ctlf)
let tv1 = -v(xh1.ctlr)/v(xh1.ctlf)
set cmv_plot = $curplot
alterparam cmv=0
alterparam cmi=1
reset
ac dec 20 100 20g
let ti0 = i(v.xh0.xpcm.vm)/(-i(v.xh0.xpcm.vt))
let ti1 = i(v.xh1.xpcm.vm)/(-i(v.xh1.xpcm.vt))
let t = ({$cmv_plot}.tv0*ti0 - 1)/({$cmv_plot}.tv0 + ti0 + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_cm0 when tdb=0 fall=1
meas ac ph_cm0 find tph at=fc_cm0
let t = ({$cmv_plot}.tv1*ti1 - 1)/({$cmv_plot}.tv1 + ti1 + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_cm1 when tdb=0 fall=1
meas ac ph_cm1 find tph at=fc_cm1
let pm_cm0 = 180 + ph_cm0
let pm_cm1 = 180 + ph_cm1
let pm_cm = (pm_cm0 + pm_cm1 - abs(pm_cm0 - pm_cm1))/2
let fcm = fc_cm0/1e6
echo "cmfb_ugf_mhz = $&fcm"
echo "cmfb_pm_deg = $&pm_cm"
let pm_dm = ({$dmi_plot}.pm_dm0 + {$dmi_plot}.pm_dm1 - abs({$dmi_plot}.pm_dm0 - {$dmi_plot}.pm_dm1))/2
let pm_ota = (pm_dm + pm_cm - abs(pm_dm - pm_cm))/2
echo "ota_pm_deg = $&pm_ota"
alterparam cmi=0

* booster loops, p side, broken at the cascode gate
alterparam bnv=1
alterparam bpv=1
reset
ac dec 20 100 20g
let tvn = -v(xh0.gnpr)/v(xh0.gnpf)
let tvp = -v(xh0.gppr)/v(xh0.gppf)
set bv_plot = $curplot
alterparam bnv=0
alterparam bpv=0
alterparam bni=1
alterparam bpi=1
reset
ac dec 20 100 20g
let tin = i(v.xh0.xpbn.vm)/(-i(v.xh0.xpbn.vt))
let tip = i(v.xh0.xpbp.vm)/(-i(v.xh0.xpbp.vt))
let t = ({$bv_plot}.tvn*tin - 1)/({$bv_plot}.tvn + tin + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_bn when tdb=0 fall=1
meas ac ph_bn find tph at=fc_bn
let t = ({$bv_plot}.tvp*tip - 1)/({$bv_plot}.tvp + tip + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tph = tph - 360*floor((tph[0] + 180)/360)
meas ac fc_bp when tdb=0 fall=1
meas ac ph_bp find tph at=fc_bp
let pm_bn = 180 + ph_bn
let pm_bp = 180 + ph_bp
let fbn = fc_bn/1e6
let fbp = fc_bp/1e6
echo "boost_n_ugf_mhz = $&fbn"
echo "boost_p_ugf_mhz = $&fbp"
echo "boost_n_pm_deg = $&pm_bn"
echo "boost_p_pm_deg = $&pm_bp"
alterparam bni=0
alterparam bpi=0


* Report the CPU time of the run
rusage time
.endc
.end
