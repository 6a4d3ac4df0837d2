* gain booster for the PMOS cascodes
.subckt boost_p spp spn gpp gpn vrefp vbn vbp vdd vss

* shift the reference down
xrefsnk lsr vbn vss vss sg13_hv_nmos w=8u l=1u ; two 20 uA bias units
xreffol vdd vrefp lsr vss sg13_hv_nmos w=20u l=1u ; same device and current as the sensing followers

* p side
xsnkp lsp vbn vss vss sg13_hv_nmos w=8u l=1u ; 40 uA keeps the follower's pole above the loop crossover
xfolp vdd spp lsp vss sg13_hv_nmos w=20u l=1u ; moves the sense node near vdd down to the pair's input range
xtailp tlp vbp vdd vdd sg13_hv_pmos w=35u l=0.5u ; 7 bias units, 140 uA
xinsp gpp lsp tlp vdd sg13_hv_pmos w=20u l=0.5u ; small drain keeps the mirror pole high, gm near 1 mS
xinrp mirp lsr tlp vdd sg13_hv_pmos w=20u l=0.5u ; matches the sensing device
xmdp mirp mirp vss vss sg13_hv_nmos w=4u l=1u ; small mirror keeps its pole above 2 GHz
xmop gpp mirp vss vss sg13_hv_nmos w=4u l=1u ; matches the mirror diode

* n side
xsnkn lsn vbn vss vss sg13_hv_nmos w=8u l=1u ; 40 uA keeps the follower's pole above the loop crossover
xfoln vdd spn lsn vss sg13_hv_nmos w=20u l=1u ; moves the sense node near vdd down to the pair's input range
xtailn tln vbp vdd vdd sg13_hv_pmos w=35u l=0.5u ; 7 bias units, 140 uA
xinsn gpn lsn tln vdd sg13_hv_pmos w=20u l=0.5u ; small drain keeps the mirror pole high, gm near 1 mS
xinrn mirn lsr tln vdd sg13_hv_pmos w=20u l=0.5u ; matches the sensing device
xmdn mirn mirn vss vss sg13_hv_nmos w=4u l=1u ; small mirror keeps its pole above 2 GHz
xmon gpn mirn vss vss sg13_hv_nmos w=4u l=1u ; matches the mirror diode

.ends boost_p
