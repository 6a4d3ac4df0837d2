* cotter-track top
.subckt cotter vinp vinn voutp voutn vcm clk clk_cal cmp cmp_en trim5 trim4 trim3 trim2 trim1 trim0
+ next_a next_b vdd dvdd vss

* bias and references
xbias vbn vbp vrefn vrefp vcm vcmx vbn_cmp vdd vss bias_gen

* clocks
xclk clk samp samp_b cm cm_b sta sta_b stb stb_b trka trka_b trkb trkb_b
+ sumb sumb_b suma suma_b next_b next_a az az_b strobe clkcal vdd vss clock_gen

* input switches
xinap vinp bap trka trka_b vdd vss bootstrap
xinan vinn ban trka trka_b vdd vss bootstrap
xinbp vinp bbp trkb trkb_b vdd vss bootstrap
xinbn vinn bbn trkb trkb_b vdd vss bootstrap

* sampling core with the shared OTA
xcore bap ban bbp bbn tap tan tbp tbn voutp voutn vcmx
+ samp samp_b cm cm_b sta sta_b stb stb_b suma suma_b sumb sumb_b
+ trka trka_b trkb trkb_b vbn vbp vrefn vrefp vcm vdd vss sha_core

* gain trim on channel B
xtrim tap tan tbp tbn bap ban bbp bbn t5 t4 t3 t2 t1 t0 trka trka_b trkb vcm vdd vss trim_array

* comparator, enabled only during calibration
xcmp voutp voutn az az_b strobe samp en en_b decision vbn_cmp vdd vss comparator

* level shifters
xup5 trim5 t5 t5_b dvdd vdd vss level_up
xup4 trim4 t4 t4_b dvdd vdd vss level_up
xup3 trim3 t3 t3_b dvdd vdd vss level_up
xup2 trim2 t2 t2_b dvdd vdd vss level_up
xup1 trim1 t1 t1_b dvdd vdd vss level_up
xup0 trim0 t0 t0_b dvdd vdd vss level_up
xupen cmp_en en en_b dvdd vdd vss level_up
xdncmp decision cmp dvdd vdd vss level_down
xdncal clkcal clk_cal dvdd vdd vss level_down

* estimated wire loads
* Runs outside the drawn core, scaled from its extraction, in which each
* bottom plate carries about 51 fF of wiring
cw_vinp vinp vss 100f ; to two bootstrap switches
cw_vinn vinn vss 100f
cw_bap bap vss 50f
cw_ban ban vss 50f
cw_bbp bbp vss 50f
cw_bbn bbn vss 50f
cw_voutp voutp vss 50f ; to the comparator's input switches
cw_voutn voutn vss 50f
.ends cotter
