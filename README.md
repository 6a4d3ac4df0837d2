# cotter-track

cotter-track is a two-channel time-interleaved sample-and-hold for the front of a
10-bit, 100 MS/s pipelined ADC. It is built on IHP SG13G2 with 3.3 V sg13_hv
transistors and cap_cmim capacitors. Two flip-around channels, A and B, each run
at 50 MS/s and share one gain-boosted telescopic OTA, so they see the same OTA
offset. One sampling switch, opened by one edge of the full-speed clock, ends the
tracking of either channel (global passive sampling). At reset a comparator and
the state machine cal_fsm trim channel B's gain to channel A's with a 6-bit
capacitor array, by a successive-approximation search with a majority of five
decisions for each bit.

```
            +--------------------------- sha_core ----------------------------+
 vinp ->[bootstrap A]-- Cs_A --[steer A]--+                                    |
 vinn ->[bootstrap B]-- Cs_B --[steer B]--+-- gp [sample] gn -- [cm] -- vcmx   |
            |   |                    |                                         |
            |   +--[out A/B]-----+   +--[sum A/B]-- x --> OTA (boost_n,        |
            |                    +---------------------<  boost_p, cmfb) --+-> voutp, voutn
            +------------------------------------------------------------+--+
 trim_array on B's top plates (fixed code-32 copy on A)           comparator <-+
 clk -> clock_gen -> switch phases, next_a, next_b, clk_cal      (auto-zeroed, on during calibration)
 bias_gen -> OTA and booster biases, vcm (1.7 V), vcmx      level_up / level_down <-> cal_fsm (dvdd)
```

## Results

Every figure below comes from the clean-clone CI rehearsal of this commit on
this machine (`.ci/run`, 2026-12-21), unless a row names another run. The main
configuration simulates the schematic core with its estimated wire loads. The
extracted column holds what the core configuration simulates on the drawn core,
extracted with capacitance only and its fingers merged. No other testbench has
run on the extracted core yet (see Layout).

The four corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V,
-40 C) and ff_cold (3.6 V, -40 C). Mismatch rows run at tt on fixed seeds. Rows
marked open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Samples | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| sfdr_typ | at least 66 dB | 68.4 | | | | | top | met |
| sfdr | at least 60 dB | 68.4 | 51.6 | 50.8 | 48.5 | | top | open |
| sfdr_stretch (stretch) | 70 dB | 68.4 | | | | | top | not met, gates nothing |
| spur_mismatch | at most -63 dBc | | | | | -64.9, -51.0, -52.9, -72.0 | top | open |
| tone_half_mismatch (own) | at most -63 dBc | | | | | -61.8, -48.2, -52.5, -69.4 | top | open |
| cal_cycles_mismatch | at most 128 | 82 | 82 | 82 | 82 | 82 on each | top | met |
| gain_mismatch | at most 0.1% | 0.147 | 0.502 | 0.559 | 0.001 | | top | open |
| gain_mismatch_mismatch | at most 0.1% | | | | | 0.158, 0.666, 0.596, 0.137 | top | open |
| final trim code (reported) | | 30 | 21 | 18 | 40 | 30, 19, 21, 31 | top | |
| gain_mismatch_untrimmed (reported) | | 0.699 | 0.087 | 0.006 | 0.423 | 0.866, 0.158, 0.654, 0.649 | top | |
| power | at most 20 mW | 18.86 | | | | | top | met |
| trim_step (own) | 0.4 to 1.2% | 0.551 | 0.741 | 0.542 | 0.784 | | top | met |
| settle, schematic | at most 8 ns | 4.02 | 6.17 | 4.58 | 2.79 | | settle | met |
| settle, extracted core | at most 8 ns | 4.28 | 5.85 | 4.95 | 3.09 | | settle of cotter_core | met |
| ota_pm | at least 60 deg | 82.8 | 78.9 | 79.9 | 85.1 | | loops | met |
| boost_n_pm | at least 45 deg | 59.1 | 61.0 | 59.9 | 58.1 | | loops | met |
| boost_p_pm | at least 45 deg | 80.0 | 80.7 | 79.9 | 79.8 | | loops | met |
| cmfb_pm | at least 45 deg | 88.9 | 85.9 | 86.8 | 92.0 | | loops | met |
| preamp_pm | at least 45 deg | 75.2 | 77.1 | 77.6 | 74.9 | | loops | met |
| bias_startup | at most 2 us | 0 | 0 | 0.001 | 0 | | startup | met |
| snr_estimate (an estimate from .noise) | at least 62 dB | 66.1 | 65.7 | 67.8 | 67.7 | | noise | met |
| x_window (own) | at least 100 mV | 160 | 123 | 292 | 173 | | loops | met |
| swing_margin (own) | at least 150 mV | 216 | 169 | 229 | 204 | | loops | met |
| clock_order (own) | at least 200 ps | 308 | 410 | 325 | 234 | | settle | met |
| nonoverlap (own) | at least 300 ps | 622 | 903 | 634 | 418 | | settle | met |
| steer_lag (own) | at least 100 ps | 196 | 287 | 204 | 118 | | settle | met |
| steer_lag_max (own) | at most 300 ps | 197 | 288 | 205 | 118 | | settle | met |
| cm_lead (own) | at least 100 ps | 194 | 288 | 212 | 124 | | settle | met |
| cm_lead_max (own) | at most 300 ps | 194 | 288 | 212 | 124 | | settle | met |
| offset_difference (own) | at most 0.1 mV, one sigma | | | | | 2.26 over 20 | sampling | open |
| skew (own) | at most 1 ps, one sigma | | | | | 0.94 over 20, mean +0.82 | sampling | met |
| memory_a (own) | -0.02 to 0.02% | 0.137 | -0.151 | -0.121 | -0.079 | | memory | open |
| memory_b (own) | -0.02 to 0.02% | 0.088 | -0.055 | -0.011 | -0.466 | | memory | open |
| gain_step_hf (own) | -0.05 to 0.05% | 0.120 | -0.188 | -0.332 | 0.727 | | memory | open |
| comparator_sign (own) | 0 wrong | 3 | 5 | 4 | 0 | | comparator | open |
| comparator_sign_mismatch (own) | 0 wrong | | | | | 2, 1, 2, 1 | comparator | open |
The spectrum of the top testbench at tt, from the CI rehearsal, is in
`doc/spectrum_tt.png`, drawn by `benches/plot_spectrum.py` from the run's
record. The largest spur is the alias of the channels' gain difference at
fs/2 minus fin, because calibration stops at code 30 (see the comparator in
`doc/design_review.rst`). The model, the logic bench and flow and the planted
faults are not built yet, so their rows are open too.

![Spectrum at tt](doc/spectrum_tt.png)

## Layout

`layout/sha_core.py` draws the left half of sha_core with the kit's PCells and
places it again mirrored about the vertical axis, so that channel B's devices
and wiring are the exact mirror image of channel A's. The left half holds A's p
side and B's n side: their 1 pF capacitors in the left column of the 2 by 2
array (A's and B's on the two diagonals, in a ring of 12 dummies), their
steering, summing and output switches, and the first bank of the CMFB. The OTA
(input pair and cascodes split ABBA), the boosters and the shared switches sit
on the axis with their p and n sides mirrored, and xp, xn, outp, outn and ctl
run down the axis between vss shields. Each switch clock runs beside its
complement. The clocks cross the axis in two bands, where A's and B's crossings
have the same lengths, layers and neighbours, because a mirror-image crossing
would short them. The core is 196 by 426 um (83,263 um2), with 3.8 pF of
extracted wiring.

`signoff/cotter_core.toml` checks the core on its own: KLayout's DRC deck, netgen
LVS, extraction (capacitance only) and the settle testbench on the extracted
core. The extraction lists every gate finger as a device, 583 in all, which made
the testbenches run 2.2 times longer than on the schematic, so
`layout/merge_fingers.py` merges the parallel fingers into 103 devices first
(`make merged`), and the configuration signs off on that netlist. In a
`signoff run` of the mirrored core the extracted core settled in 4.05, 6.16,
4.66 and 2.93 ns at tt, ss_hot, ss_cold and ff_cold.

The main configuration still simulates the schematic core with its estimated
wire loads. The first drawing coupled A's and B's top plates and steering clocks
unequally, and with its merged extracted core the memory testbench at tt read
channel offsets of +11.6 and -10.0 mV (`doc/failures.rst`). In the extraction of
the mirrored core every coupling of an A net matches that of its B image within
0.01 fF, but the memory testbench has not run on it yet.

![sha_core layout](doc/sha_core_layout.png)

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code
models and d_cosim, Icarus Verilog 13, KLayout (the core's layout script and
DRC), Magic and netgen (LVS and extraction, run by the sign-off), GNU make,
Python 3.11 and the sign-off command `signoff`. The project does not contain or test `signoff`. It is the
project's sign-off, and its last line is its verdict: only `SIGNOFF PASS` is
signed off, while `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Two commands do all set-up on a fresh machine. The first runs the main
simulation, the top testbench at the typical corner, and writes its spectrum to
`doc/spectrum_tt.png`. The second runs the tests that CI runs: the Python tests
of the measurement code, then `signoff run` on each configuration in `signoff/`.

```
make sim
make test
```

Both install the Python packages of `requirements.txt` with pip and compile
`rtl/cal_fsm.sv` for ngspice's d_cosim first. The top testbench is the long one.
It simulates 2.79 us of the whole circuit with `set xtrtol=40`, because any
XSPICE device otherwise makes ngspice cut trtol to 1 and run three times longer.
In the clean-clone CI rehearsal of 2026-12-21 the top run at tt took 4339 s for
95,787 time points (26,548 rejected) and 387,036 iterations, with all eight top
runs and, for its first 15 minutes, the core configuration sharing the 8 cores
(ngspice rusage in its log). A `signoff sim` run of the previous netlists, with
other runs on the machine for its first 12 minutes, took 3567 s, so expect
`make sim` to take about an hour. The bench
allows 80 minutes.

That rehearsal took 133 minutes (7997 s) of wall time on 8 cores, far over the 90 minutes
CI should take. Its simulations' run times add up to about 1000 CPU minutes, of
which the eight top runs took 575. The last CI run that landed took 110 minutes
(6604 s). It needs 8 cores, because the eight top runs alone take over 8 CPU
hours, and the sampling, comparator and memory benches follow them with about
280 CPU minutes more.

`make test` also draws the core and builds its merged extracted netlist
(`make layout`, `make merged`). Two more targets run outside CI. `make plot` redraws `doc/sha_core_layout.png` from the drawn core, and
`make crossed` runs the short testbenches at the crossed corners, two at a time
(about 130 CPU minutes), and rewrites the table of the crossed-corner page in
`doc/`.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vinp, vinn | in | analog | Input, 1 Vpp differential full scale, common mode at vcm |
| voutp, voutn | out | analog | Held output to the next stage |
| vcm | out | analog | Common-mode reference for the input driver, 1.7 V |
| clk | in | vdd | 100 MHz sampling clock |
| next_a, next_b | out | vdd | Next-stage sampling clocks. The next stage must open its sampling switch on the falling edge of next_a (channel A's held output) and next_b (channel B's), and must connect its capacitors for a channel only once that channel's hold has begun, about 1.2 ns after the other channel's edge falls. The testbenches' stage has 1 pF per side behind complementary 50 um input switches, frozen by a 10 um NMOS reference switch to 0.8 V, and its input switches open about 0.2 ns after the reference switch |
| clk_cal | out | dvdd | 50 MHz clock for cal_fsm |
| cmp | out | dvdd | 1 when B's held output is above A's |
| cmp_en, trim5 to trim0 | in | dvdd | From cal_fsm |
| vdd, dvdd, vss | supply | | 3.3 V, 1.2 V, ground |

cal_fsm has the ports clk (from clk_cal), rst_n (asserted asynchronously,
released through two flip-flops), cmp, cmp_en, trim[5:0] (32 in reset) and
cal_done. The synthesised logic sits beside the analog macro, so the top
testbench runs the RTL through d_cosim with bridges at the dvdd pins.

## Timing

One frame lasts 20 ns. Times are from the rising edge of trka, when B's hold
begins, at tt, from the settle testbench (`signoff sim`, 2026-12-20).

| Time (ns) | Event |
|---|---|
| -0.65 | trkb falls. B's input switches and A's output switches open |
| -0.31 | B's summing-node switches close, after B's input switches have opened |
| 0 | trka rises. B's output switches close, so B's hold begins, and A's input switches close |
| 4.41 | The vcmx switches open |
| 4.54 | samp falls and opens the shared sampling switch, A's sampling instant |
| 4.88 | A's steering switches open |
| 7.83 | The comparator strobes (calibration only) |
| 8.50 | next_b falls, and the next stage takes B's held output |
| 8.82 | B's summing-node switches open |
| 9.40 | trka falls. A's input switches and B's output switches open |
| 9.66 | A's summing-node switches close |
| 10.01 | trkb rises. A's output switches close, so A's hold begins |
| 10 to 20 | The same with A and B exchanged |

Each summing-node switch closes between its input switch opening and its output
switch closing. Closed with the input switch still on, it lets x's drift since
the last hold reach the sampled charge. Closed with the output switch, it lets
the top plate step by the previous held output before it reaches x. Both gave
the channels unequal memory of each other's held output.

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | One hand-written subcircuit a block, and `cotter.spice`, the top |
| `rtl/cal_fsm.sv` | The calibration state machine |
| `benches/` | ngspice testbenches and the scripts that read their results |
| `cotter/` | Measurement code: held samples, gain, offset, spectrum |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `layout/` | The klayout.db script that draws sha_core, and its plot |
| `crossed/` | The crossed-corner configuration and the script that tabulates its runs |
| `doc/` | The design review table, the design failures, the crossed corners, the offset trim proposal and plots |

## Testbenches

| Bench | What it simulates | Figures |
|---|---|---|
| top | The whole circuit with cal_fsm in d_cosim, a 25 ohm source per side, the next-stage load on next_a and next_b | SFDR, spur at fs/2 minus fin, fs/2 tone, calibration cycles, gain mismatch before and after trim, offset, trim step, power |
| sampling | The whole circuit with trim at 32, zero input and sawtooth inputs of both slopes, 20 mismatch samples | offset of each channel and their difference, sampling skew |
| settle | The whole circuit with one hold stretched to 40 ns after a full-scale step | settling time, x_cm in hold, the order of the clock edges |
| loops | AC loop gain of the OTA, boosters and CMFB in hold, and of the comparator preamplifier in auto-zero | phase margins, DC gain, beta times GBW, saturation margins |
| startup | bias_gen alone with 100 ns, 1 us and 1 ms supply ramps | start-up time, references |
| noise | Two .noise runs with the switches frozen in track and in hold | SNR estimate |
| memory | The whole circuit with trim at 32, a square input that gives each channel its own level, then a 49.22 MHz sine | each channel's memory of the other's held output, the gain difference at DC and at 49.22 MHz, skew from the sine fit |
| comparator | The whole circuit with trim at 32 and the comparator on, B's input stepped around the balance point down to one trim step | wrong decisions against the held outputs the comparator compared, its threshold |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the
sampled noise is taken as the integrated output noise of each frozen phase.
