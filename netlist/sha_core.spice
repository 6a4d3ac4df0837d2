* Shared-OTA sampling core
.subckt sha_core bap ban bbp bbn tap tan tbp tbn outp outn vcmx
+ samp samp_b cm cm_b sta sta_b stb stb_b suma suma_b sumb sumb_b
+ trka trka_b trkb trkb_b vbn vbp vrefn vrefp vcm vdd vss

* sampling capacitors, 1 pF each
xcap tap bap cap_cmim w=25.8u l=25.8u ; 1 pF keeps 2kT/C near 1e-8 V2
xcan tan ban cap_cmim w=25.8u l=25.8u
xcbp tbp bbp cap_cmim w=25.8u l=25.8u
xcbn tbn bbn cap_cmim w=25.8u l=25.8u

* shared sampling switch, gp to gn
* 80 ohm across, so 40 ohm in each half of the 150 ps tracking constant
xsn gp samp gn vss sg13_hv_nmos w=80u l=0.6u ; with xsp 80 ohm across at x_cm
xsp gp samp_b gn vdd sg13_hv_pmos w=80u l=0.5u ; same width so the two charges partly cancel

* vcmx switches, common mode only
xcnp gp cm vcmx vss sg13_hv_nmos w=10u l=0.6u ; sets the common mode only, small
xcpp gp cm_b vcmx vdd sg13_hv_pmos w=10u l=0.5u
xcnn gn cm vcmx vss sg13_hv_nmos w=10u l=0.6u
xcpn gn cm_b vcmx vdd sg13_hv_pmos w=10u l=0.5u

* steering switches, top plate to g
* 48 ohm each. The PMOS body sits on g, which halves its Ron.
xtanp tap sta gp vss sg13_hv_nmos w=100u l=0.6u ; 96 ohm alone at x_cm
xtapp tap sta_b gp gp sg13_hv_pmos w=100u l=0.5u ; 98 ohm alone with its body on g
xtann tan sta gn vss sg13_hv_nmos w=100u l=0.6u
xtapn tan sta_b gn gn sg13_hv_pmos w=100u l=0.5u
xtbnp tbp stb gp vss sg13_hv_nmos w=100u l=0.6u
xtbpp tbp stb_b gp gp sg13_hv_pmos w=100u l=0.5u
xtbnn tbn stb gn vss sg13_hv_nmos w=100u l=0.6u
xtbpn tbn stb_b gn gn sg13_hv_pmos w=100u l=0.5u

* summing-node switches, top plate to the OTA input
* 120 ohm, small against the OTA's output resistance in the loop
xuanp tap suma xp vss sg13_hv_nmos w=50u l=0.6u ; half the steering width, not in the tracking path
xuapp tap suma_b xp vdd sg13_hv_pmos w=50u l=0.5u
xuann tan suma xn vss sg13_hv_nmos w=50u l=0.6u
xuapn tan suma_b xn vdd sg13_hv_pmos w=50u l=0.5u
xubnp tbp sumb xp vss sg13_hv_nmos w=50u l=0.6u
xubpp tbp sumb_b xp vdd sg13_hv_pmos w=50u l=0.5u
xubnn tbn sumb xn vss sg13_hv_nmos w=50u l=0.6u
xubpn tbn sumb_b xn vdd sg13_hv_pmos w=50u l=0.5u

* output switches, bottom plate to the OTA output while the channel holds
* 110 ohm over the output range
xoanp bap trkb outp vss sg13_hv_nmos w=50u l=0.6u ; 160 ohm at the top of the swing
xoapp bap trkb_b outp vdd sg13_hv_pmos w=50u l=0.5u ; carries the bottom of the swing
xoann ban trkb outn vss sg13_hv_nmos w=50u l=0.6u
xoapn ban trkb_b outn vdd sg13_hv_pmos w=50u l=0.5u
xobnp bbp trka outp vss sg13_hv_nmos w=50u l=0.6u
xobpp bbp trka_b outp vdd sg13_hv_pmos w=50u l=0.5u
xobnn bbn trka outn vss sg13_hv_nmos w=50u l=0.6u
xobpn bbn trka_b outn vdd sg13_hv_pmos w=50u l=0.5u

* shared OTA, crossed at the input so that each capacitor closes a negative loop
xota xn xp outp outn ctl vbn snp snn gnp gnn spp spn gpp gpn vdd vss ota
xbn snp snn gnp gnn vrefn vbn vbp vdd vss boost_n
xbp spp spn gpp gpn vrefp vbn vbp vdd vss boost_p
xcmfb outp outn ctl vcm vbp trka trka_b trkb trkb_b vdd vss cmfb

.ends sha_core
