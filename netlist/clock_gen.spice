* cotter-track clock generator
.subckt clock_gen clk samp samp_b cm cm_b sta sta_b stb stb_b trka trka_b trkb trkb_b
+ sumb sumb_b suma suma_b nextb nexta az az_b strobe clkcal vdd vss

* clock complement for the divider
xck_n clk_b clk vss vss sg13_hv_nmos w=2u l=0.6u ; drives the divider's clock gates
xck_p clk_b clk vdd vdd sg13_hv_pmos w=4u l=0.5u

* clock complement for the delay line
* The divider loads clk_b differently in A and B frames, which moved samp by 8 ps
* between the channels. The delay line gets an inverter of its own.
xcks_n clks_b clk vss vss sg13_hv_nmos w=1u l=0.6u ; drives dl1 only
xcks_p clks_b clk vdd vdd sg13_hv_pmos w=2u l=0.5u

* delay line to the sampling edge
xd1_n dl1 clks_b vss vss sg13_hv_nmos w=0.3u l=4.6u ; long channel for delay
xd1_p dl1 clks_b vdd vdd sg13_hv_pmos w=0.6u l=4.6u
xd2_n dl2 dl1 vss vss sg13_hv_nmos w=0.6u l=0.6u ; squares up the slow edge
xd2_p dl2 dl1 vdd vdd sg13_hv_pmos w=1.5u l=0.5u
xd3_n dl3 dl2 vss vss sg13_hv_nmos w=2u l=0.6u ; drives the predriver and cm
xd3_p dl3 dl2 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2
xd4_n dl4 dl3 vss vss sg13_hv_nmos w=12u l=0.6u ng=2 ; fast fall feeds the samp_b rise
xd4_p dl4 dl3 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2

* sampling switch drive
xsb_n samp_b dl4 vss vss sg13_hv_nmos w=10u l=0.6u ng=2
xsb_p samp_b dl4 vdd vdd sg13_hv_pmos w=30u l=0.5u ng=2 ; fast rise into 250 fF and the samp gate
xs_n samp samp_b vss vss sg13_hv_nmos w=28u l=0.6u ng=2 ; samp fall about 130 ps into 250 fF
xs_p samp samp_b vdd vdd sg13_hv_pmos w=14u l=0.5u ng=2

* vcmx switch drive
* Taken one stage ahead of the samp predriver, so cm falls about 0.2 ns before samp.
xcm_n cm dl3 vss vss sg13_hv_nmos w=6u l=0.6u ; cm lead 123 ps at ff_cold, 288 ps at ss_hot
xcm_p cm dl3 vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2
xcmb_n cm_b cm vss vss sg13_hv_nmos w=2.5u l=0.6u ; 100 fF
xcmb_p cm_b cm vdd vdd sg13_hv_pmos w=5u l=0.5u

* divide by two, master open while clk is high
* C2MOS latches, refreshed every clk period.
xm_pd mst_p a5 vdd vdd sg13_hv_pmos w=2u l=0.5u ; minimum clocked inverter
xm_pc mst clk_b mst_p vdd sg13_hv_pmos w=2u l=0.5u
xm_nc mst clk mst_n vss sg13_hv_nmos w=1u l=0.6u
xm_nd mst_n a5 vss vss sg13_hv_nmos w=1u l=0.6u
xmi_n mst_b mst vss vss sg13_hv_nmos w=1u l=0.6u
xmi_p mst_b mst vdd vdd sg13_hv_pmos w=2u l=0.5u
* Weak keeper on the master. It gives the operating point a defined state while the master is
* closed, which a cold start otherwise fails to find; the clocked inverter overrides it.
xmk_n mst mst_b vss vss sg13_hv_nmos w=0.3u l=4u
xmk_p mst mst_b vdd vdd sg13_hv_pmos w=0.3u l=4u

* rail slaves, open while clk is low
* Both switch on the same clock edge from inputs settled half a period before, so the rails stay matched.
xsa_pd sla_p mst vdd vdd sg13_hv_pmos w=2.5u l=0.5u ; drives one line stage
xsa_pc ra clk sla_p vdd sg13_hv_pmos w=2.5u l=0.5u
xsa_nc ra clk_b sla_n vss sg13_hv_nmos w=2u l=0.6u
xsa_nd sla_n mst vss vss sg13_hv_nmos w=2u l=0.6u
xsb_pd slb_p mst_b vdd vdd sg13_hv_pmos w=2.5u l=0.5u ; same as rail a
xsb_pc rb clk slb_p vdd sg13_hv_pmos w=2.5u l=0.5u
xsb_nc rb clk_b slb_n vss sg13_hv_nmos w=2u l=0.6u
xsb_nd slb_n mst_b vss vss sg13_hv_nmos w=2u l=0.6u

* rail tap lines
* Each event late in a half frame comes from its own tap, one stage of about 0.3 ns apart, so the
* order scales with the corner. Rail a and rail b carry the same stages and nearly the same loads.
xa1_n a1 ra vss vss sg13_hv_nmos w=0.8u l=0.8u ; about 0.3 ns per stage
xa1_p a1 ra vdd vdd sg13_hv_pmos w=2u l=0.8u
xa2_n a2 a1 vss vss sg13_hv_nmos w=0.8u l=0.8u
xa2_p a2 a1 vdd vdd sg13_hv_pmos w=2u l=0.8u
xa3_n a3 a2 vss vss sg13_hv_nmos w=0.8u l=0.8u
xa3_p a3 a2 vdd vdd sg13_hv_pmos w=2u l=0.8u
xa4_n a4 a3 vss vss sg13_hv_nmos w=0.8u l=0.8u
xa4_p a4 a3 vdd vdd sg13_hv_pmos w=2u l=0.8u
xa5_n a5 a4 vss vss sg13_hv_nmos w=1.2u l=0.8u ; four gate inputs
xa5_p a5 a4 vdd vdd sg13_hv_pmos w=3.6u l=0.8u
xb1_n b1 rb vss vss sg13_hv_nmos w=0.8u l=0.8u
xb1_p b1 rb vdd vdd sg13_hv_pmos w=2u l=0.8u
xb2_n b2 b1 vss vss sg13_hv_nmos w=0.8u l=0.8u
xb2_p b2 b1 vdd vdd sg13_hv_pmos w=2u l=0.8u
xb3_n b3 b2 vss vss sg13_hv_nmos w=0.8u l=0.8u
xb3_p b3 b2 vdd vdd sg13_hv_pmos w=2u l=0.8u
xb4_n b4 b3 vss vss sg13_hv_nmos w=0.8u l=0.8u
xb4_p b4 b3 vdd vdd sg13_hv_pmos w=2u l=0.8u
xb5_n b5 b4 vss vss sg13_hv_nmos w=1.2u l=0.8u ; three gate inputs
xb5_p b5 b4 vdd vdd sg13_hv_pmos w=3.6u l=0.8u

* track phases
* trka rises when a5 falls, a little delayed, and drops when b4 rises, one stage earlier.
* trka_b is the taper's middle stage. The delay gives the other channel's summing switch
* room to close between its input switch opening and its output switch closing.
xa5d1_n a5i a5 vss vss sg13_hv_nmos w=1u l=0.8u ; about 0.3 ns for the pair
xa5d1_p a5i a5 vdd vdd sg13_hv_pmos w=2u l=0.8u
xa5d2_n a5d a5i vss vss sg13_hv_nmos w=1u l=0.8u
xa5d2_p a5d a5i vdd vdd sg13_hv_pmos w=2u l=0.8u
xb5d1_n b5i b5 vss vss sg13_hv_nmos w=1u l=0.8u ; same as a5
xb5d1_p b5i b5 vdd vdd sg13_hv_pmos w=2u l=0.8u
xb5d2_n b5d b5i vss vss sg13_hv_nmos w=1u l=0.8u
xb5d2_p b5d b5i vdd vdd sg13_hv_pmos w=2u l=0.8u
xtka_n1 tka a5d vss vss sg13_hv_nmos w=1u l=0.6u ; NOR into the taper
xtka_n2 tka b4 vss vss sg13_hv_nmos w=1u l=0.6u
xtka_p1 tka_m a5d vdd vdd sg13_hv_pmos w=2.5u l=0.5u
xtka_p2 tka b4 tka_m vdd sg13_hv_pmos w=2.5u l=0.5u
xtkab_n trka_b tka vss vss sg13_hv_nmos w=4u l=0.6u ; 250 fF and the trka gate
xtkab_p trka_b tka vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xtka_n trka trka_b vss vss sg13_hv_nmos w=6u l=0.6u ng=2 ; 400 fF
xtka_p trka trka_b vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2
xtkb_n1 tkb b5d vss vss sg13_hv_nmos w=1u l=0.6u ; same as trka
xtkb_n2 tkb a4 vss vss sg13_hv_nmos w=1u l=0.6u
xtkb_p1 tkb_m b5d vdd vdd sg13_hv_pmos w=2.5u l=0.5u
xtkb_p2 tkb a4 tkb_m vdd sg13_hv_pmos w=2.5u l=0.5u
xtkbb_n trkb_b tkb vss vss sg13_hv_nmos w=4u l=0.6u
xtkbb_p trkb_b tkb vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xtkb_n trkb trkb_b vss vss sg13_hv_nmos w=6u l=0.6u ng=2
xtkb_p trkb trkb_b vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2

* summing-node switches
* Each closes after its channel's input switch has opened and before its output switch
* closes: b4 or a4, the other channel's track fall, delayed by about 0.4 ns. Closing with
* the output switch let the top plate step by the previous held output before it reached x,
* and closing with the input switch still on let x's drift reach the sampled charge.
xa4d1_n a4i a4 vss vss sg13_hv_nmos w=1u l=1u ; about 0.4 ns for the pair
xa4d1_p a4i a4 vdd vdd sg13_hv_pmos w=2u l=1u
xa4d2_n a4d a4i vss vss sg13_hv_nmos w=1u l=1u
xa4d2_p a4d a4i vdd vdd sg13_hv_pmos w=2u l=1u
xb4d1_n b4i b4 vss vss sg13_hv_nmos w=1u l=1u ; same as a4
xb4d1_p b4i b4 vdd vdd sg13_hv_pmos w=2u l=1u
xb4d2_n b4d b4i vss vss sg13_hv_nmos w=1u l=1u
xb4d2_p b4d b4i vdd vdd sg13_hv_pmos w=2u l=1u
xsmb_n1 smb b4d vss vss sg13_hv_nmos w=1u l=0.6u ; NOR and taper at the track taper's effort
xsmb_n2 smb a3 vss vss sg13_hv_nmos w=1u l=0.6u
xsmb_p1 smb_m b4d vdd vdd sg13_hv_pmos w=1.5u l=0.5u
xsmb_p2 smb a3 smb_m vdd sg13_hv_pmos w=1.5u l=0.5u
xsmbb_n sumb_b smb vss vss sg13_hv_nmos w=2u l=0.6u ; 150 fF
xsmbb_p sumb_b smb vdd vdd sg13_hv_pmos w=4u l=0.5u
xsmb_n sumb sumb_b vss vss sg13_hv_nmos w=2.4u l=0.6u ; 150 fF
xsmb_p sumb sumb_b vdd vdd sg13_hv_pmos w=4.8u l=0.5u
xsma_n1 sma a4d vss vss sg13_hv_nmos w=1u l=0.6u ; same as sumb
xsma_n2 sma b3 vss vss sg13_hv_nmos w=1u l=0.6u
xsma_p1 sma_m a4d vdd vdd sg13_hv_pmos w=1.5u l=0.5u
xsma_p2 sma b3 sma_m vdd sg13_hv_pmos w=1.5u l=0.5u
xsmab_n suma_b sma vss vss sg13_hv_nmos w=2u l=0.6u
xsmab_p suma_b sma vdd vdd sg13_hv_pmos w=4u l=0.5u
xsma_n suma suma_b vss vss sg13_hv_nmos w=2.4u l=0.6u
xsma_p suma suma_b vdd vdd sg13_hv_pmos w=4.8u l=0.5u

* next-stage edges
xnxb_n1 nxb_n b5 nxb_m vss sg13_hv_nmos w=2u l=1.15u ; long channel matches the track latency
xnxb_n2 nxb_m a2 vss vss sg13_hv_nmos w=2u l=1.15u
xnxb_p1 nxb_n b5 vdd vdd sg13_hv_pmos w=2u l=1.15u
xnxb_p2 nxb_n a2 vdd vdd sg13_hv_pmos w=2u l=1.15u
xnxb_n nextb nxb_n vss vss sg13_hv_nmos w=6u l=0.6u ; fast fall into 100 fF, the next stage samples on it
xnxb_p nextb nxb_n vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2
xnxa_n1 nxa_n a5 nxa_m vss sg13_hv_nmos w=2u l=1.15u ; same as nextb
xnxa_n2 nxa_m b2 vss vss sg13_hv_nmos w=2u l=1.15u
xnxa_p1 nxa_n a5 vdd vdd sg13_hv_pmos w=2u l=1.15u
xnxa_p2 nxa_n b2 vdd vdd sg13_hv_pmos w=2u l=1.15u
xnxa_n nexta nxa_n vss vss sg13_hv_nmos w=6u l=0.6u
xnxa_p nexta nxa_n vdd vdd sg13_hv_pmos w=6u l=0.5u ng=2

* steering switches
* Gated by the samp predriver instead of samp, with a weaker two-stage path, so sta and stb fall
* just after samp.
xsta_n1 sta_b dl4 sta_m vss sg13_hv_nmos w=6u l=0.6u ; NAND
xsta_n2 sta_m a2 vss vss sg13_hv_nmos w=6u l=0.6u
xsta_p1 sta_b dl4 vdd vdd sg13_hv_pmos w=18u l=0.5u ng=2 ; its gate load on dl4 also widens the cm lead
xsta_p2 sta_b a2 vdd vdd sg13_hv_pmos w=2u l=0.5u ; qualifier settles 1 ns ahead
xsta_n sta sta_b vss vss sg13_hv_nmos w=24u l=0.6u ng=4 ; steering lag 117 ps at ff_cold, 288 ps at ss_hot
xsta_p sta sta_b vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2
xstb_n1 stb_b dl4 stb_m vss sg13_hv_nmos w=6u l=0.6u ; same as sta
xstb_n2 stb_m b2 vss vss sg13_hv_nmos w=6u l=0.6u
xstb_p1 stb_b dl4 vdd vdd sg13_hv_pmos w=18u l=0.5u ng=2
xstb_p2 stb_b b2 vdd vdd sg13_hv_pmos w=2u l=0.5u
xstb_n stb stb_b vss vss sg13_hv_nmos w=24u l=0.6u ng=4
xstb_p stb stb_b vdd vdd sg13_hv_pmos w=12u l=0.5u ng=2

* comparator phases
* strobe is a5 and b1 low, late in each A half; az is b3 and b5 low, through B's hold.
xstr_n1 str_i a5 vss vss sg13_hv_nmos w=0.6u l=0.6u ; weak NOR holds the rise off the nextb fall
xstr_n2 str_i b1 vss vss sg13_hv_nmos w=0.6u l=0.6u
xstr_p1 str_m a5 vdd vdd sg13_hv_pmos w=1u l=0.5u
xstr_p2 str_i b1 str_m vdd sg13_hv_pmos w=1u l=0.5u
xstrb_n str_b str_i vss vss sg13_hv_nmos w=0.6u l=2u ; long channel matches the track latency
xstrb_p str_b str_i vdd vdd sg13_hv_pmos w=1u l=2u
xstr_n strobe str_b vss vss sg13_hv_nmos w=0.5u l=0.6u ; weak fall keeps strobe high past 9.6 ns
xstr_p strobe str_b vdd vdd sg13_hv_pmos w=2u l=0.5u ; 40 fF
xaz_n1 az b3 vss vss sg13_hv_nmos w=1u l=0.6u ; fall from b3 opens the auto-zero before next_a falls
xaz_n2 az b5 vss vss sg13_hv_nmos w=1u l=0.6u
xaz_p1 az_m b3 vdd vdd sg13_hv_pmos w=1.6u l=1.2u
xaz_p2 az b5 az_m vdd sg13_hv_pmos w=1.6u l=1.2u ; slow rise from b5 puts az after the strobe fall
xazd_n vss a3 vss vss sg13_hv_nmos w=1u l=0.6u ; dummy load matches rail a to the b3 input
xazd_p vdd a3 vdd vdd sg13_hv_pmos w=1.6u l=1.2u
xazb_n az_b az vss vss sg13_hv_nmos w=1u l=0.6u ; 50 fF
xazb_p az_b az vdd vdd sg13_hv_pmos w=2u l=0.5u

* calibration clock
* samp_b delayed by a slow inverter, gated by the master, which is high from mid A half to mid B half.
xcd_n cal_d samp_b vss vss sg13_hv_nmos w=0.6u l=7u ; slow fall sets the clkcal rise
xcd_p cal_d samp_b vdd vdd sg13_hv_pmos w=0.6u l=3u
xcal_n1 clkcal mst_b vss vss sg13_hv_nmos w=1u l=0.6u ; NOR, 10 fF
xcal_n2 clkcal cal_d vss vss sg13_hv_nmos w=1u l=0.6u
xcal_p1 cal_m mst_b vdd vdd sg13_hv_pmos w=2u l=0.5u
xcal_p2 clkcal cal_d cal_m vdd sg13_hv_pmos w=2u l=0.5u

.ends clock_gen
