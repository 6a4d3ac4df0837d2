* Next stage load
* One bottom-plate-sampled 1 pF network per channel and side.
* The plate on the vcm side opens at the next-stage edge, which freezes the
* charge, and the plate on the output side follows at the other channel's edge.
cwire_na next_a 0 30f
cwire_nb next_b 0 30f
xinv_a next_a next_a_b vdd 0 stage_inv
xinv_b next_b next_b_b vdd 0 stage_inv
xbuf_a next_a_b next_a_d vdd 0 stage_inv
xbuf_b next_b_b next_b_d vdd 0 stage_inv
xsap voutp nsa_ip nsa_tp next_a next_b next_b_b next_b_d ref vdd 0 stage_side
xsan voutn nsa_in nsa_tn next_a next_b next_b_b next_b_d ref vdd 0 stage_side
xsbp voutp nsb_ip nsb_tp next_b next_a next_a_b next_a_d ref vdd 0 stage_side
xsbn voutn nsb_in nsb_tn next_b next_a next_a_b next_a_d ref vdd 0 stage_side
vref ref 0 1.7

.subckt stage_side out plate_in plate_ref own other other_b other_d ref vdd vss
xc plate_in plate_ref cap_cmim w=25.8u l=25.8u
xsref plate_ref own ref vss sg13_hv_nmos w=10u l=0.6u
* Complementary input switch, as the stage's own would be: an NMOS alone
* reached 3.7 kohm at +FS and ss_hot and slowed the hold's settling. The
* PMOS half has a buffer of its own, so it adds no load on next_a or next_b.
xsin out other_b plate_in vss sg13_hv_nmos w=50u l=0.6u
xsinp out other_d plate_in vdd sg13_hv_pmos w=50u l=0.5u
xrin plate_in other ref vss sg13_hv_nmos w=10u l=0.6u
xrref plate_ref other ref vss sg13_hv_nmos w=10u l=0.6u
.ends stage_side

.subckt stage_inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=4u l=0.6u
xp y a vdd vdd sg13_hv_pmos w=8u l=0.5u
.ends stage_inv

