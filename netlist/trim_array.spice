* Channel gain trim
* Binary capacitor trim on channel B and the fixed mid-code copy on channel A.
* Each bit sits behind a series capacitor cc, so one unit of 2 fF adds about
* 0.5 fF to the top plate (0.05% of the 1 pF sampling capacitor).
.subckt trim_array tap tan tbp tbn bap ban bbp bbn t5 t4 t3 t2 t1 t0 trka trka_b trkb vcm vdd vss

* bit select, B tracks with the bit set
xsel5 t5 trkb s5 s5b vdd vss trim_select
xsel4 t4 trkb s4 s4b vdd vss trim_select
xsel3 t3 trkb s3 s3b vdd vss trim_select
xsel2 t2 trkb s2 s2b vdd vss trim_select
xsel1 t1 trkb s1 s1b vdd vss trim_select
xsel0 t0 trkb s0 s0b vdd vss trim_select

* channel B, both sides
xbp tbp bbp s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b vcm vss trim_side
xbn tbn bbn s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b vcm vss trim_side

* channel A copy, fixed at code 32
xap tap bap trka trka_b vcm vss mid_side
xan tan ban trka trka_b vcm vss mid_side
.ends trim_array

* Fixed mid-code side
* The same capacitors as trim_side with only the bit-5 switches. The other
* bottom plates sit at vcm for good, as B's do when their bits are clear.
.subckt mid_side top bottom s5 s5b vcm vss
xcc top div cap_cmim w=5.1u l=5.1u
xc5 div b5 cap_cmim w=6.45u l=6.45u
xc4 div vcm cap_cmim w=4.56u l=4.56u
xc3 div vcm cap_cmim w=3.22u l=3.22u
xc2 div vcm cap_cmim w=2.28u l=2.28u
xc1 div vcm cap_cmim w=1.14u l=2.28u
xc0 div vcm cap_cmim w=1.14u l=1.14u
xi5 b5 s5 bottom vss sg13_hv_nmos w=8u l=0.6u ; as in trim_side
xv5 b5 s5b vcm vss sg13_hv_nmos w=2u l=0.6u
xkeep div vss vcm vss sg13_hv_nmos w=0.5u l=0.6u
cw_div div vss 3f ; estimated wire load
cw_b5 b5 vss 2f ; estimated wire load
.ends mid_side

* One side of the array
.subckt trim_side top bottom s5 s5b s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b vcm vss
* series capacitor, 20 units: 42 fF against 134 fF of bits sets the 1/4 divider
xcc top div cap_cmim w=5.1u l=5.1u
* bits, 2^k units of 1.14 um x 1.14 um
xc5 div b5 cap_cmim w=6.45u l=6.45u ; 32 units
xc4 div b4 cap_cmim w=4.56u l=4.56u ; 16 units
xc3 div b3 cap_cmim w=3.22u l=3.22u ; 8 units
xc2 div b2 cap_cmim w=2.28u l=2.28u ; 4 units
xc1 div b1 cap_cmim w=1.14u l=2.28u ; 2 units
xc0 div b0 cap_cmim w=1.14u l=1.14u ; 1 unit
* bottom plates to the channel's bottom plate or to vcm
* Switch widths scale with the bit so every bit tracks with the same 80 ps constant.
xi5 b5 s5 bottom vss sg13_hv_nmos w=8u l=0.6u
xv5 b5 s5b vcm vss sg13_hv_nmos w=2u l=0.6u ; only holds the plate at vcm
xi4 b4 s4 bottom vss sg13_hv_nmos w=4u l=0.6u
xv4 b4 s4b vcm vss sg13_hv_nmos w=1u l=0.6u
xi3 b3 s3 bottom vss sg13_hv_nmos w=2u l=0.6u
xv3 b3 s3b vcm vss sg13_hv_nmos w=0.5u l=0.6u
xi2 b2 s2 bottom vss sg13_hv_nmos w=1u l=0.6u
xv2 b2 s2b vcm vss sg13_hv_nmos w=0.5u l=0.6u
xi1 b1 s1 bottom vss sg13_hv_nmos w=0.5u l=0.6u
xv1 b1 s1b vcm vss sg13_hv_nmos w=0.5u l=0.6u
xi0 b0 s0 bottom vss sg13_hv_nmos w=0.5u l=0.6u
xv0 b0 s0b vcm vss sg13_hv_nmos w=0.5u l=0.6u
* The divider node has no switch. This off device gives it a DC level and
* leaks far too little to matter within a frame.
xkeep div vss vcm vss sg13_hv_nmos w=0.5u l=0.6u
cw_div div vss 3f ; estimated wire load
cw_b5 b5 vss 2f ; estimated wire load
.ends trim_side

* Bit and track gate
.subckt trim_select bit trk sel selb vdd vss
* nand of bit and track, then inverter; minimum HV logic
xn1 selb bit n1 vss sg13_hv_nmos w=1u l=0.6u
xn2 n1 trk vss vss sg13_hv_nmos w=1u l=0.6u
xp1 selb bit vdd vdd sg13_hv_pmos w=1u l=0.5u
xp2 selb trk vdd vdd sg13_hv_pmos w=1u l=0.5u
xn3 sel selb vss vss sg13_hv_nmos w=2u l=0.6u ; drives 24 fF of bit-5 gates per side
xp3 sel selb vdd vdd sg13_hv_pmos w=4u l=0.5u
.ends trim_select
