* gain booster for the NMOS cascodes
.subckt boost_n snp snn gnp gnn vrefn vbn vbp vdd vss

* shift the reference up
xrefsrc lsr vbp vdd vdd sg13_hv_pmos w=10u l=0.5u ; two 20 uA bias units
xreffol vss vrefn lsr lsr sg13_hv_pmos w=20u l=1u ; same device and current as the sensing followers

* p side
xsrcp lsp vbp vdd vdd sg13_hv_pmos w=10u l=0.5u ; 40 uA keeps the follower's pole above the loop crossover
xfolp vss snp lsp lsp sg13_hv_pmos w=20u l=1u ; moves the 1.07 V sense node up to the pair's input range
xtailp tlp vbn vss vss sg13_hv_nmos w=28u l=1u ; 7 bias units, 140 uA
xinsp gnp lsp tlp vss sg13_hv_nmos w=20u l=1u ; gm near 1 mS sets the loop crossover against the cascode gate
xinrp mirp lsr tlp vss sg13_hv_nmos w=20u l=1u ; matches the sensing device
xmdp mirp mirp vdd vdd sg13_hv_pmos w=6u l=0.5u ; small mirror keeps its pole above 2 GHz
xmop gnp mirp vdd vdd sg13_hv_pmos w=6u l=0.5u ; matches the mirror diode

* n side
xsrcn lsn vbp vdd vdd sg13_hv_pmos w=10u l=0.5u ; 40 uA keeps the follower's pole above the loop crossover
xfoln vss snn lsn lsn sg13_hv_pmos w=20u l=1u ; moves the 1.07 V sense node up to the pair's input range
xtailn tln vbn vss vss sg13_hv_nmos w=28u l=1u ; 7 bias units, 140 uA
xinsn gnn lsn tln vss sg13_hv_nmos w=20u l=1u ; gm near 1 mS sets the loop crossover against the cascode gate
xinrn mirn lsr tln vss sg13_hv_nmos w=20u l=1u ; matches the sensing device
xmdn mirn mirn vdd vdd sg13_hv_pmos w=6u l=0.5u ; small mirror keeps its pole above 2 GHz
xmon gnn mirn vdd vdd sg13_hv_pmos w=6u l=0.5u ; matches the mirror diode

.ends boost_n
