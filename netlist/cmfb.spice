* switched-capacitor CMFB with two refresh banks
.subckt cmfb outp outn ctl vcm vbp trka trka_b trkb trkb_b vdd vss

* sense capacitors
xccp outp ctl cap_cmim w=8.2u l=8.2u ; 100 fF, small beside the 1 pF next stage
xccn outn ctl cap_cmim w=8.2u l=8.2u ; 100 fF, small beside the 1 pF next stage

* bank 1, refreshed while trka is high
xcr1p t1p b1p cap_cmim w=8.2u l=8.2u ; 100 fF, equal to the sense capacitor
xnrt1p t1p trka vcm vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprt1p t1p trka_b vcm vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnrb1p b1p trka vbp vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprb1p b1p trka_b vbp vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnct1p t1p trkb outp vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpct1p t1p trkb_b outp vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xncb1p b1p trkb ctl vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpcb1p b1p trkb_b ctl vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xcr1n t1n b1n cap_cmim w=8.2u l=8.2u ; 100 fF, equal to the sense capacitor
xnrt1n t1n trka vcm vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprt1n t1n trka_b vcm vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnrb1n b1n trka vbp vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprb1n b1n trka_b vbp vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnct1n t1n trkb outn vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpct1n t1n trkb_b outn vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xncb1n b1n trkb ctl vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpcb1n b1n trkb_b ctl vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass

* bank 2, refreshed while trkb is high
xcr2p t2p b2p cap_cmim w=8.2u l=8.2u ; 100 fF, equal to the sense capacitor
xnrt2p t2p trkb vcm vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprt2p t2p trkb_b vcm vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnrb2p b2p trkb vbp vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprb2p b2p trkb_b vbp vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnct2p t2p trka outp vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpct2p t2p trka_b outp vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xncb2p b2p trka ctl vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpcb2p b2p trka_b ctl vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xcr2n t2n b2n cap_cmim w=8.2u l=8.2u ; 100 fF, equal to the sense capacitor
xnrt2n t2n trkb vcm vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprt2n t2n trkb_b vcm vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnrb2n b2n trkb vbp vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xprb2n b2n trkb_b vbp vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xnct2n t2n trka outn vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpct2n t2n trka_b outn vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass
xncb2n b2n trka ctl vss sg13_hv_nmos w=1u l=0.6u ; Ron in the kilohms is enough for 100 fF in 9.6 ns
xpcb2n b2n trka_b ctl vdd sg13_hv_pmos w=2u l=0.5u ; carries the 1.9 to 2.3 V nodes the NMOS cannot pass

.ends cmfb
