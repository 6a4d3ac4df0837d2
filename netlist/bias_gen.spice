* constant-gm bias and references
.subckt bias_gen vbn vbp vrefn vrefp vcm vcmx vbn_cmp vdd vss

* constant-gm core
xcorep1 n1 pg vdd vdd sg13_hv_pmos w=10u l=2u ; long L for supply rejection
xcorep2 pg pg vdd vdd sg13_hv_pmos w=10u l=2u ; long L for supply rejection
xcoren1 n1 n1 vss vss sg13_hv_nmos w=4u l=1u ; the 20 uA bias unit itself
xcoren2 pg n1 nr vss sg13_hv_nmos w=16u l=1u ; K of 4 sets the core current with rcore
xrcore nr vss vss rppd w=1u l=26u b=0 ; 20 uA in the core at tt

* start-up
xrstart vdd st vss rppd w=0.5u l=400u b=0 ; about 15 uA while the core is off
xstsense st n1 vss vss sg13_hv_nmos w=16u l=1u ; holds st near vss once the core runs
xstkick pg st vss vss sg13_hv_nmos w=1u l=2u ; drags the PMOS gates down from zero current

* NMOS bias for the OTA tail, the booster tails and sinks
xpvbn vbn pg vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA copy
xnvbn vbn vbn vss vss sg13_hv_nmos w=4u l=1u ; the 20 uA bias unit

* comparator bias
xpvbnc vbn_cmp pg vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA copy
xnvbnc vbn_cmp vbn_cmp vss vss sg13_hv_nmos w=4u l=1u ; 4u/1u at 20 uA is the comparator's own device

* PMOS bias, replica of the OTA loads
xnvbp vbp n1 vss vss sg13_hv_nmos w=4u l=1u ; 20 uA copy
xpvbp vbp vbp vdd vdd sg13_hv_pmos w=5u l=0.5u ; the 5u/0.5u unit of the OTA loads at their current density

* PMOS cascode sense reference, half a volt under vdd
xnvrefp vrefp n1 vss vss sg13_hv_nmos w=4u l=1u ; 20 uA copy
xrrefp vdd vrefp vss rppd w=1u l=88u b=0 ; 0.5 V drop at 20 uA

* vcm reference, a VGS multiplier under a PTAT-like drop
xpstr vcmr pg vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA copy
xrstr vcmr sbot vss rppd w=1u l=61.5u b=0 ; I*R rise with temperature cancels the VGS fall
xrmula sbot sg vss rppd w=0.5u l=250u b=0 ; multiplier of 2.1 balances the temperature slopes
xrmulb sg vss vss rppd w=0.5u l=230u b=0 ; multiplier of 2.1 balances the temperature slopes
xnstr sbot sg vss vss sg13_hv_nmos w=40u l=1u ; weak inversion for a VGS that falls about 1.8 mV/K

* vcmx reference, set by rvcmx alone
xpcmx vcmxr pg vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA copy
* Change rvcmx to move vcmx: about 50 mV per 10 um of length at tt.
xrvcmx vcmxr xbot vss rppd w=1u l=53.4u b=0 ; vcmx of 1.67 V puts x_cm near 1.65 V in hold
xrmulxa xbot xg vss rppd w=0.5u l=250u b=0 ; same multiplier as the vcm branch
xrmulxb xg vss vss rppd w=0.5u l=230u b=0 ; same multiplier as the vcm branch
xnvcmx xbot xg vss vss sg13_hv_nmos w=40u l=1u ; same device as the vcm branch

* vcm buffer
xbcmt bcmt vbn vss vss sg13_hv_nmos w=60u l=1u ; 300 uA tail slews the 5 pF at 60 mV/ns from the supply ramp
xbcmi bcmm vcmr bcmt vss sg13_hv_nmos w=20u l=1u ; unity-gain follower input
xbcmf vcm vcm bcmt vss sg13_hv_nmos w=20u l=1u ; feedback input
xbcmd bcmm bcmm vdd vdd sg13_hv_pmos w=10u l=2u ; long L keeps the follower offset small
xbcmo vcm bcmm vdd vdd sg13_hv_pmos w=10u l=2u ; long L keeps the follower offset small
xccm vcm vss cap_cmim w=58u l=58u ; 5 pF decoupling holds a 20 fC kick to 4 mV

* NMOS cascode sense reference, a VGS multiplier of its own
* vrefn falls about 0.8 mV/K, as the top of the input window does, which a fraction of vcm
* cannot follow. It sits near 1.07 V, so that the NMOS cascode keeps 150 mV of saturation
* margin at a 0.25 V swing while the input pair keeps 100 mV at ss_hot.
xpvrefn vrefn pg vdd vdd sg13_hv_pmos w=10u l=2u ; 20 uA copy
xrmulna vrefn rg vss rppd w=0.5u l=137u b=0 ; multiplier of 1.6 sets vrefn
xrmulnb rg vss vss rppd w=0.5u l=230u b=0 ; multiplier of 1.6 sets vrefn
xnrefn vrefn rg vss vss sg13_hv_nmos w=40u l=1u ; same device as the vcm branch

* vcmx buffer
xbcxt bcxt vbn vss vss sg13_hv_nmos w=24u l=1u ; 120 uA tail slews the 3 pF at 40 mV/ns
xbcxi bcxm vcmxr bcxt vss sg13_hv_nmos w=10u l=1u ; unity-gain follower input
xbcxf vcmx vcmx bcxt vss sg13_hv_nmos w=10u l=1u ; feedback input
xbcxd bcxm bcxm vdd vdd sg13_hv_pmos w=10u l=2u ; long L keeps the follower offset small
xbcxo vcmx bcxm vdd vdd sg13_hv_pmos w=10u l=2u ; long L keeps the follower offset small
xccx vcmx vss cap_cmim w=45u l=45u ; 3 pF decoupling

.ends bias_gen
