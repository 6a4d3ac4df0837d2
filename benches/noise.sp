* cotter-track noise estimate
* ngspice has no periodic noise analysis, so this is an estimate from two .noise
* runs with the switches frozen: channel A at its sampling instant, and channel A
* in hold with the next stage sampling it.
.include netlist/sha_core.spice
.csparam supply={vdd}

* Supplies and references
vvdd vdd 0 {vdd}
xbias vbn vbp vrefn vrefp vcm vcmx vbn_cmp vdd 0 bias_gen

* Input driver, 25 ohm per side around the vcm port
vdiff vdiff 0 dc 0 ac 1
bdrvp drvp 0 v = v(vcm) + v(vdiff)/2
bdrvn drvn 0 v = v(vcm) - v(vdiff)/2
rsp drvp vinp 25
rsn drvn vinn 25

* Frozen clock levels, set per state in the control section
vtrka trka 0 {vdd}
vtrkab trka_b 0 0
vtrkb trkb 0 0
vtrkbb trkb_b 0 {vdd}
vsta sta 0 {vdd}
vstab sta_b 0 0
vstb stb 0 0
vstbb stb_b 0 {vdd}
vsuma suma 0 0
vsumab suma_b 0 {vdd}
vsumb sumb 0 {vdd}
vsumbb sumb_b 0 0
vsamp samp 0 {vdd}
vsampb samp_b 0 0
vcm cm 0 {vdd}
vcmb cm_b 0 0
vnexta next_a 0 0
vnextb next_b 0 {vdd}

* Sampling network
xinap vinp bap trka trka_b vdd 0 bootstrap
xinan vinn ban trka trka_b vdd 0 bootstrap
xinbp vinp bbp trkb trkb_b vdd 0 bootstrap
xinbn vinn bbn trkb trkb_b vdd 0 bootstrap
xcore bap ban bbp bbn tap tan tbp tbn voutp voutn vcmx samp samp_b cm cm_b sta sta_b stb stb_b
+ suma suma_b sumb sumb_b trka trka_b trkb trkb_b vbn vbp vrefn vrefp vcm vdd 0 sha_core
xtrim tap tan tbp tbn bap ban bbp bbn vdd 0 0 0 0 0 trka trka_b trkb vcm vdd 0 trim_array

* Next stage on static next_a and next_b
.include benches/next_stage.inc

* Operating point only: nodes that float between clock edges get a noiseless
* 1 Gohm tie, whose corner lies far below the 100 kHz start of integration.
vboot boot_ref 0 {vdd+1.7*0.9}
rba xinap.boot_top boot_ref 1g noisy=0
rban xinan.boot_top boot_ref 1g noisy=0
rbb xinbp.boot_top boot_ref 1g noisy=0
rbbn xinbn.boot_top boot_ref 1g noisy=0
rxp xcore.xp vcmx 1g noisy=0
rxn xcore.xn vcmx 1g noisy=0
* A shunt of 1e12 ohm on every node gives the operating point a DC path. Without it
* the next stage's connect logic left the operating point unsolved at tt.
.option rshunt=1e12
.nodeset v(xcore.ctl)={vdd-0.92} v(xcore.xota.tail)=0.8

* Noiseless read-outs: the charge across A's capacitors, and the held output
btrack across 0 v = v(tap) - v(bap) - v(tan) + v(ban)
bhold held 0 v = v(voutp) - v(voutn)

.control
* Channel A at its sampling instant
noise v(across) vdiff dec 20 100k 100g
setplot noise2
let track_v2 = onoise_total^2
setplot const

* Channel A in hold
alter vtrka dc = 0
alter vtrkab dc = $&supply
alter vtrkb dc = $&supply
alter vtrkbb dc = 0
alter vsta dc = 0
alter vstab dc = $&supply
alter vstb dc = $&supply
alter vstbb dc = 0
alter vsuma dc = $&supply
alter vsumab dc = 0
alter vsumb dc = 0
alter vsumbb dc = $&supply
alter vnexta dc = $&supply
alter vnextb dc = 0
noise v(held) vdiff dec 20 100k 100g
setplot noise4
let hold_v2 = onoise_total^2

let track_uv = sqrt(noise2.track_v2)*1e6
let hold_uv = sqrt(hold_v2)*1e6
let snr_db = 10*log10(0.125/(noise2.track_v2 + hold_v2))
echo "track_noise_uv = $&track_uv"
echo "hold_noise_uv = $&hold_uv"
echo "snr_db = $&snr_db"

* Report the CPU time of the run
rusage time
.endc
.end
