* dvdd to vdd level shifter
.subckt level_up in out out_b dvdd vdd vss

* input complement on dvdd
xinn in_b in vss vss sg13_lv_nmos w=0.5u l=0.13u
xinp in_b in dvdd dvdd sg13_lv_pmos w=1u l=0.13u

* cross-coupled shifter
* The pull-downs see only dvdd on the gate, so they are made wide and the PMOS pair long and narrow to let them win at ss_cold with dvdd at 1.08 V.
xna up_b in vss vss sg13_hv_nmos w=6u l=0.6u ; wins over xpa with 1.08 V on the gate
xnb up in_b vss vss sg13_hv_nmos w=6u l=0.6u ; same as xna
xpa up_b up vdd vdd sg13_hv_pmos w=0.5u l=1u ; weak, loses to xna
xpb up up_b vdd vdd sg13_hv_pmos w=0.5u l=1u ; same as xpa

* output buffers on vdd
xoan out up_b vss vss sg13_hv_nmos w=1u l=0.6u
xoap out up_b vdd vdd sg13_hv_pmos w=2.5u l=0.5u
xobn out_b up vss vss sg13_hv_nmos w=1u l=0.6u
xobp out_b up vdd vdd sg13_hv_pmos w=2.5u l=0.5u
.ends level_up
