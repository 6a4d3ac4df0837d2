* vdd to dvdd level shifter
.subckt level_down in out dvdd vdd vss

* input stage on dvdd
* Thick-oxide devices take the vdd swing on their gates, and the source at dvdd keeps the output within the 1.2 V devices' rating.
xin in_b in vss vss sg13_hv_nmos w=1u l=0.6u
xip in_b in dvdd dvdd sg13_hv_pmos w=4u l=0.5u ; pulls up with only dvdd across gate and source

* output buffer for one standard-cell input and its wire
xon out in_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xop out in_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u
.ends level_down
