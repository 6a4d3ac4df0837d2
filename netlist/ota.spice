* shared gain-boosted telescopic OTA
.subckt ota inp inn outp outn ctl vbn snp snn gnp gnn spp spn gpp gpn vdd vss

* tail
xtail tail vbn vss vss sg13_hv_nmos w=480u l=1u ng=46 ; 120 bias units, 2.3 mA

* input pair
xinp snn inp tail vss sg13_hv_nmos w=180u l=0.5u ng=18 ; moderate inversion for gm and a vdsat near 0.2 V, Cgs about 0.22 pF
xinn snp inn tail vss sg13_hv_nmos w=180u l=0.5u ng=18 ; moderate inversion for gm and a vdsat near 0.2 V, Cgs about 0.22 pF

* boosted NMOS cascodes
xcasnn outn gnn snn vss sg13_hv_nmos w=450u l=0.6u ng=45 ; vdsat under 0.2 V at ss_hot for the lower swing edge, L for the full supply at start-up
xcasnp outp gnp snp vss sg13_hv_nmos w=450u l=0.6u ng=45 ; vdsat under 0.2 V at ss_hot for the lower swing edge, L for the full supply at start-up

* boosted PMOS cascodes
xcaspn outn gpn spn vdd sg13_hv_pmos w=300u l=0.5u ng=30 ; vdsat near 0.35 V at ss_hot for the upper swing edge at vdd 3.0 V
xcaspp outp gpp spp vdd sg13_hv_pmos w=300u l=0.5u ng=30 ; vdsat near 0.35 V at ss_hot for the upper swing edge at vdd 3.0 V

* loads driven by the CMFB
xloadn spn ctl vdd vdd sg13_hv_pmos w=285u l=0.5u ng=38 ; 57 units of the 5u/0.5u vbp device, 1.14 mA
xloadp spp ctl vdd vdd sg13_hv_pmos w=285u l=0.5u ng=38 ; 57 units of the 5u/0.5u vbp device, 1.14 mA

.ends ota
