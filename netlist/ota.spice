* shared gain-boosted telescopic OTA
.subckt ota inp inn outp outn ctl vbn snp snn gnp gnn spp spn gpp gpn vdd vss

* tail
xtail tail vbn vss vss sg13_hv_nmos w=316u l=1u ng=30 ; 79 bias units, 1.5 mA at the 0.8 V tail node

* input pair
xinp snn inp tail vss sg13_hv_nmos w=120u l=0.5u ng=12 ; moderate inversion for gm and a vdsat near 0.2 V, Cgs about 0.15 pF
xinn snp inn tail vss sg13_hv_nmos w=120u l=0.5u ng=12 ; moderate inversion for gm and a vdsat near 0.2 V, Cgs about 0.15 pF

* boosted NMOS cascodes
xcasnn outn gnn snn vss sg13_hv_nmos w=300u l=0.6u ng=30 ; vdsat under 0.2 V at ss_hot for the lower swing edge, L for the full supply at start-up
xcasnp outp gnp snp vss sg13_hv_nmos w=300u l=0.6u ng=30 ; vdsat under 0.2 V at ss_hot for the lower swing edge, L for the full supply at start-up

* boosted PMOS cascodes
xcaspn outn gpn spn vdd sg13_hv_pmos w=200u l=0.5u ng=20 ; vdsat near 0.35 V at ss_hot for the upper swing edge at vdd 3.0 V
xcaspp outp gpp spp vdd sg13_hv_pmos w=200u l=0.5u ng=20 ; vdsat near 0.35 V at ss_hot for the upper swing edge at vdd 3.0 V

* loads driven by the CMFB
xloadn spn ctl vdd vdd sg13_hv_pmos w=187.5u l=0.5u ng=25 ; 37.5 units of the 5u/0.5u vbp device, 0.75 mA
xloadp spp ctl vdd vdd sg13_hv_pmos w=187.5u l=0.5u ng=25 ; 37.5 units of the 5u/0.5u vbp device, 0.75 mA

.ends ota
