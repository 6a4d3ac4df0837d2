* auto-zeroed comparator
.subckt comparator inp inn az az_b strobe samp en en_b out vbn vdd vss

* input switches, open while en is low
* Sized for about 1 kohm, small against the OTA output and far below the 0.6 pF time constant of a hold.
xeinp inp en cinp vss sg13_hv_nmos w=2u l=0.6u
xeipp inp en_b cinp vdd sg13_hv_pmos w=4u l=0.5u
xeinn inn en cinn vss sg13_hv_nmos w=2u l=0.6u
xeipn inn en_b cinn vdd sg13_hv_pmos w=4u l=0.5u

* storage capacitors
xcinp cinp gp1p cap_cmim w=20u l=20u ; 0.6 pF, so kT/C stays near 117 uV differential
xcinn cinn gp1n cap_cmim w=20u l=20u ; same as xcinp

* first stage
xt1 tail1 vbn tail1s vss sg13_hv_nmos w=64u l=1u ; 320 uA, so auto-zero settles from the last decision within 8 ns
xt1e tail1s en vss vss sg13_hv_nmos w=32u l=0.6u ; cuts the stage current while en is low
xi1p out1p gp1p tail1 vss sg13_hv_nmos w=80u l=1u ; 2 uA/um for gm/Id near 9
xi1n out1n gp1n tail1 vss sg13_hv_nmos w=80u l=1u ; same as xi1p
* The cross-coupled pair cancels 0.7 of the diode conductance, for a stage gain near 14 with margin against latching under mismatch.
xd1p out1p out1p vdd vdd sg13_hv_pmos w=16u l=1u
xd1n out1n out1n vdd vdd sg13_hv_pmos w=16u l=1u
xx1p out1p out1n vdd vdd sg13_hv_pmos w=11.2u l=1u ; 0.7 of xd1p
xx1n out1n out1p vdd vdd sg13_hv_pmos w=11.2u l=1u ; 0.7 of xd1n

* first-stage auto-zero, opens first
xa1p out1p az_b gp1p vdd sg13_hv_pmos w=4u l=0.5u ; settles the loop within the auto-zero phase, its charge is stored by the second stage
xa1n out1n az_b gp1n vdd sg13_hv_pmos w=4u l=0.5u ; same as xa1p

* coupling capacitors, store the first-stage offset
xccp out1p gp2p cap_cmim w=12u l=12u ; 0.2 pF, large against the second-stage switch charge
xccn out1n gp2n cap_cmim w=12u l=12u ; same as xccp

* second stage, first-stage ratios at 3/8 of its current
xt2 tail2 vbn tail2s vss sg13_hv_nmos w=24u l=1u ; 120 uA, settles 0.25 pF within 8 ns
xt2e tail2s en vss vss sg13_hv_nmos w=12u l=0.6u ; cuts the stage current while en is low
xi2p out2p gp2p tail2 vss sg13_hv_nmos w=30u l=1u ; 2 uA/um as in the first stage
xi2n out2n gp2n tail2 vss sg13_hv_nmos w=30u l=1u ; same as xi2p
xd2p out2p out2p vdd vdd sg13_hv_pmos w=6u l=1u ; 3/8 of xd1p
xd2n out2n out2n vdd vdd sg13_hv_pmos w=6u l=1u ; same as xd2p
xx2p out2p out2n vdd vdd sg13_hv_pmos w=4.2u l=1u ; 0.7 of xd2p
xx2n out2n out2p vdd vdd sg13_hv_pmos w=4.2u l=1u ; 0.7 of xd2n

* second-stage auto-zero
* It opens about 0.5 ns after the first so that the first stage's switch charge is stored on the coupling capacitors.
xaz1n az_late az_b vss vss sg13_hv_nmos w=0.5u l=1u ; slow on purpose
xaz1p az_late az_b vdd vdd sg13_hv_pmos w=0.5u l=1u ; slow on purpose
xaz2n az2_b az_late vss vss sg13_hv_nmos w=0.5u l=1u ; slow on purpose
xaz2p az2_b az_late vdd vdd sg13_hv_pmos w=1.2u l=1u ; slow on purpose
xa2p out2p az2_b gp2p vdd sg13_hv_pmos w=0.5u l=0.5u ; minimum, its charge is divided by the first-stage gain
xa2n out2n az2_b gp2n vdd sg13_hv_pmos w=0.5u l=0.5u ; same as xa2p

* equalize both stages through the hold transient
* Closed from the second-stage auto-zero opening until A's sampling instant, so the preamplifier
* stays linear while the OTA settles into B's hold. samp drives the bottom of the stack, where
* its terminals stay at vss while en is low, to keep its load the same at A's and B's sampling edges.
xeqn1 eq_n en eq_m1 vss sg13_hv_nmos w=1u l=0.6u
xeqn2 eq_m1 az2_b eq_m2 vss sg13_hv_nmos w=1u l=0.6u
xeqn3 eq_m2 samp vss vss sg13_hv_nmos w=1u l=0.6u ; one minimum gate on samp
xeqp1 eq_n en vdd vdd sg13_hv_pmos w=1u l=0.5u
xeqp2 eq_n az2_b vdd vdd sg13_hv_pmos w=1u l=0.5u
xeqp3 eq_n samp vdd vdd sg13_hv_pmos w=1u l=0.5u
xeqin eq eq_n vss vss sg13_hv_nmos w=1u l=0.6u
xeqip eq eq_n vdd vdd sg13_hv_pmos w=2u l=0.5u
xeqbn eq_b eq vss vss sg13_hv_nmos w=2u l=0.6u ; drives the equalizer gates
xeqbp eq_b eq vdd vdd sg13_hv_pmos w=4u l=0.5u
xeq1 out1p eq_b out1n vdd sg13_hv_pmos w=8u l=0.5u ; holds out1 within tens of mV at full tail steering
xeq2 out2p eq_b out2n vdd sg13_hv_pmos w=4u l=0.5u ; same ratio to the second stage

* strobe gated by en
* Minimum logic, it drives only the latch tail.
xsgn1 strobe_n strobe strobe_m vss sg13_hv_nmos w=1u l=0.6u
xsgn2 strobe_m en vss vss sg13_hv_nmos w=1u l=0.6u
xsgp1 strobe_n strobe vdd vdd sg13_hv_pmos w=1u l=0.5u
xsgp2 strobe_n en vdd vdd sg13_hv_pmos w=1u l=0.5u
xsin strobe_int strobe_n vss vss sg13_hv_nmos w=2u l=0.6u
xsip strobe_int strobe_n vdd vdd sg13_hv_pmos w=4u l=0.5u

* StrongARM latch
* Reset devices at 1 um are enough to restore vdd within the 10 ns low time of the strobe.
xlt lt strobe_int vss vss sg13_hv_nmos w=4u l=0.6u
xlip dp out2p lt vss sg13_hv_nmos w=8u l=0.6u ; larger pairs load out2 and add kickback memory
xlin dn out2n lt vss sg13_hv_nmos w=8u l=0.6u ; same as xlip ; same as xlip
xlnp sp sn dp vss sg13_hv_nmos w=2u l=0.6u
xlnn sn sp dn vss sg13_hv_nmos w=2u l=0.6u
xlpp sp sn vdd vdd sg13_hv_pmos w=2u l=0.5u
xlpn sn sp vdd vdd sg13_hv_pmos w=2u l=0.5u
xrsp sp strobe_int vdd vdd sg13_hv_pmos w=1u l=0.5u
xrsn sn strobe_int vdd vdd sg13_hv_pmos w=1u l=0.5u
xrdp dp strobe_int vdd vdd sg13_hv_pmos w=1u l=0.5u
xrdn dn strobe_int vdd vdd sg13_hv_pmos w=1u l=0.5u

* buffer the latch nodes so their load does not depend on the held decision
* Minimum logic sizes, every node here drives one or two gates.
xbsn set sp vss vss sg13_hv_nmos w=1u l=0.6u
xbsp set sp vdd vdd sg13_hv_pmos w=2u l=0.5u
xbrn reset sn vss vss sg13_hv_nmos w=1u l=0.6u
xbrp reset sn vdd vdd sg13_hv_pmos w=2u l=0.5u

* SR latch, keeps the decision until the next strobe
xq1a q reset vss vss sg13_hv_nmos w=1u l=0.6u
xq1b q q_b vss vss sg13_hv_nmos w=1u l=0.6u
xq1c q_m1 reset vdd vdd sg13_hv_pmos w=2u l=0.5u
xq1d q q_b q_m1 vdd sg13_hv_pmos w=2u l=0.5u
xq2a q_b set vss vss sg13_hv_nmos w=1u l=0.6u
xq2b q_b q vss vss sg13_hv_nmos w=1u l=0.6u
xq2c q_m2 set vdd vdd sg13_hv_pmos w=2u l=0.5u
xq2d q_b q q_m2 vdd sg13_hv_pmos w=2u l=0.5u

* output buffer, with a dummy on q_b
xqdn q_dummy q_b vss vss sg13_hv_nmos w=1u l=0.6u
xqdp q_dummy q_b vdd vdd sg13_hv_pmos w=2.5u l=0.5u
xon out_b q vss vss sg13_hv_nmos w=1u l=0.6u
xop out_b q vdd vdd sg13_hv_pmos w=2.5u l=0.5u
xon2 out out_b vss vss sg13_hv_nmos w=1u l=0.6u
xop2 out out_b vdd vdd sg13_hv_pmos w=2.5u l=0.5u

* estimated wire loads
cwgp gp1p vss 5f ; estimated wire load
cwgn gp1n vss 5f ; estimated wire load
.ends comparator
