* bootstrapped input switch
.subckt bootstrap in out en en_b vdd vss

* main switch
xsw in gate out vss sg13_hv_nmos w=70u l=0.6u ng=7 ; Ron near 36 ohm with 0.82 vdd across gate and channel

* boot capacitor, charged to vdd while the switch is open
xcb boot_top boot_bot cap_cmim w=42u l=42u ; 2.6 pF against about 0.5 pF on the gate node
xchg boot_top gate vdd boot_top sg13_hv_pmos w=4u l=0.5u ; refills the boot capacitor within the 10 ns off phase
xbdis boot_bot en_b vss vss sg13_hv_nmos w=4u l=0.6u ; pulls the bottom plate to vss while open

* boost the gate while en is high
xtop gate pgate boot_top boot_top sg13_hv_pmos w=16u l=0.5u ; gate rise near 0.3 ns
xin in gate boot_bot vss sg13_hv_nmos w=12u l=0.6u ; lifts the bottom plate to the input
xpon pgate en boot_bot vss sg13_hv_nmos w=8u l=0.6u ; overpowers xpoff at turn-on
xpoff pgate gate boot_top boot_top sg13_hv_pmos w=2u l=0.5u ; turns xtop off early at turn-off to limit crowbar current

* discharge the gate while en is low
* The cascode keeps its drain-source voltage below vdd when the gate sits at vin plus vdd.
xgcas gate vdd gate_mid vss sg13_hv_nmos w=8u l=0.6u ; gate fall near 0.2 ns
xgoff gate_mid en_b vss vss sg13_hv_nmos w=8u l=0.6u ; same as xgcas

* body-effect compensation
* The NMOS gains Ron as the input rises because its threshold rises with the source. This PMOS, on while en_b is low, gains conductance as the input rises, so the pair holds Ron flat over the input range.
xhelp in en_b out vdd sg13_hv_pmos w=30u l=0.5u ; conductance slope equal and opposite to xsw's

* estimated wire loads
cwg gate vss 20f ; estimated wire load
cwt boot_top vss 10f ; estimated wire load
.ends bootstrap
