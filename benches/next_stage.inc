* Next stage load
* One bottom-plate-sampled 1 pF network per channel and side. A channel's
* capacitors sit at ref while the other channel's edge is high, connect to the
* output once that channel's hold has begun, and freeze at the channel's own
* edge, when the plate on the ref side opens. The input side opens about 0.2 ns
* later, before the output leaves the held value.
cwire_na next_a 0 30f
cwire_nb next_b 0 30f

* Connect phases
* A hold begins about 1 ns after the other channel's edge falls. Connecting at
* the edge itself loaded the output while the other channel's summing switch was
* still closed, which left a share of that channel's output on x.
xdly_a next_a next_a_dl vdd 0 stage_delay
xdly_b next_b next_b_dl vdd 0 stage_delay
xcon_b next_a next_a_dl next_b con_b con_b_n vdd 0 stage_connect
xcon_a next_b next_b_dl next_a con_a con_a_n vdd 0 stage_connect

* Capacitors of channel A, then B
xsap voutp nsa_ip nsa_tp next_a next_b con_a con_a_n ref ref_lo vdd 0 stage_side
xsan voutn nsa_in nsa_tn next_a next_b con_a con_a_n ref ref_lo vdd 0 stage_side
xsbp voutp nsb_ip nsb_tp next_b next_a con_b con_b_n ref ref_lo vdd 0 stage_side
xsbn voutn nsb_in nsb_tn next_b next_a con_b con_b_n ref ref_lo vdd 0 stage_side
vref ref 0 1.7
* The plate that freezes the sample sits at the next stage's own input common
* mode, below the output's. Its switch, with the same gate load on next_a and
* next_b, then has 2.5 V of gate drive instead of 1.6 V and less body effect.
* At 1.7 V it was 1.3 kohm at ss_hot, in series with the 1 pF, and that doublet
* set the hold's slow tail.
vref_lo ref_lo 0 0.8

.subckt stage_side out plate_in plate_ref own reset connect connect_n ref ref_lo vdd vss
xc plate_in plate_ref cap_cmim w=25.8u l=25.8u
* 0.8 V keeps the frozen plate, which follows the output by up to 0.5 V until
* the input switch opens, above ground with the gate at 0
xsref plate_ref own ref_lo vss sg13_hv_nmos w=10u l=0.6u
* Complementary input switch, as the stage's own would be. An NMOS alone
* reached 3.7 kohm at +FS and ss_hot and slowed the hold's settling.
xsin out connect plate_in vss sg13_hv_nmos w=50u l=0.6u
xsinp out connect_n plate_in vdd sg13_hv_pmos w=50u l=0.5u
xrin plate_in reset ref vss sg13_hv_nmos w=10u l=0.6u
xrref plate_ref reset ref_lo vss sg13_hv_nmos w=10u l=0.6u
.ends stage_side

* Connect while the other edge and its delayed copy are low and the own edge is high
* Staying on after the own edge let the frozen plate follow the output into the
* other channel's hold, and the reset at the other edge began while the
* capacitors were still on the output, which gave each hold a memory of the
* other channel's output.
.subckt stage_connect edge delayed own connect connect_n vdd vss
xo1 own_b own vss vss sg13_hv_nmos w=2u l=0.6u
xo2 own_b own vdd vdd sg13_hv_pmos w=4u l=0.5u
xn1 nor edge vss vss sg13_hv_nmos w=2u l=0.6u
xn2 nor delayed vss vss sg13_hv_nmos w=2u l=0.6u
xn3 nor own_b vss vss sg13_hv_nmos w=2u l=0.6u
xp1 nor_m edge vdd vdd sg13_hv_pmos w=12u l=0.5u
xp2 nor_m2 delayed nor_m vdd sg13_hv_pmos w=12u l=0.5u
xp3 nor own_b nor_m2 vdd sg13_hv_pmos w=12u l=0.5u
xinv1 nor connect_n vdd vss stage_inv
xinv2 connect_n connect vdd vss stage_inv
.ends stage_connect

* Four slow inverters, about 1.2 ns at tt and 1.7 ns at ss_hot
.subckt stage_delay in out vdd vss
xn1 d1 in vss vss sg13_hv_nmos w=1u l=1.2u
xp1 d1 in vdd vdd sg13_hv_pmos w=2u l=1.2u
xn2 d2 d1 vss vss sg13_hv_nmos w=1u l=1.2u
xp2 d2 d1 vdd vdd sg13_hv_pmos w=2u l=1.2u
xn3 d3 d2 vss vss sg13_hv_nmos w=1u l=1.2u
xp3 d3 d2 vdd vdd sg13_hv_pmos w=2u l=1.2u
xn4 out d3 vss vss sg13_hv_nmos w=1u l=1.2u
xp4 out d3 vdd vdd sg13_hv_pmos w=2u l=1.2u
.ends stage_delay

.subckt stage_inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=4u l=0.6u
xp y a vdd vdd sg13_hv_pmos w=8u l=0.5u
.ends stage_inv
