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

Every figure below comes from a clean-clone CI rehearsal on this machine
(`.ci/run`, 2026-12-21). The extracted columns are from the rehearsal of commit
19e9fa8. There every testbench of the main configuration simulates the drawn
core, extracted with capacitance only and its parallel fingers merged, and the
blocks that have no layout yet (bias_gen, clock_gen, the bootstrap switches,
trim_array, the comparator and the level shifters) from their schematics with
estimated wire loads. The schematic columns are from the rehearsal of commit
07953eb, the last whose testbenches simulated the schematic core. The loops and
startup testbenches simulate blocks without layout on their own (the OTA with
its boosters and CMFB, the comparator preamplifier, bias_gen), so both of their
columns hold schematic figures.

The four corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V,
-40 C) and ff_cold (3.6 V, -40 C). Mismatch rows run at tt on fixed seeds. Rows
marked open stand in `signoff/pending` with their reason.

| Row | Limit | Extracted core, rehearsal of 19e9fa8: tt / ss_hot / ss_cold / ff_cold | Extracted core: samples | Schematic core, rehearsal of 07953eb: tt / ss_hot / ss_cold / ff_cold | Schematic core: samples | Bench | Status |
|---|---|---|---|---|---|---|---|
| sfdr_typ | at least 66 dB | 69.6 at tt |  | 68.4 at tt |  | top | met |
| sfdr | at least 60 dB | 69.6 / 51.7 / 49.7 / 49.9 |  | 68.4 / 51.6 / 50.8 / 48.5 |  | top | open |
| sfdr_stretch (stretch) | 70 dB | 69.6 at tt |  | 68.4 at tt |  | top | not met, gates nothing |
| spur_mismatch | at most -63 dBc |  | -65.7, -60.3, -46.3, -57.5 |  | -64.9, -51.0, -52.9, -72.0 | top | open |
| tone_half_mismatch (own) | at most -63 dBc |  | -73.1, -85.7, -44.3, -57.2 |  | -61.8, -48.2, -52.5, -69.4 | top | open |
| cal_cycles_mismatch | at most 128 | 82 / 82 / 82 / 82 | 82, 82, 82, 82 | 82 / 82 / 82 / 82 | 82 on each | top | met |
| gain_mismatch | at most 0.1% | 0.136 / 0.496 / 0.615 / 0.053 |  | 0.147 / 0.502 / 0.559 / 0.001 |  | top | open |
| gain_mismatch_mismatch | at most 0.1% |  | 0.145, 0.285, 1.102, 0.403 |  | 0.158, 0.666, 0.596, 0.137 | top | open |
| final trim code (reported) |  | 30 / 21 / 16 / 38 | 30, 27, 10, 25 | 30 / 21 / 18 / 40 | 30, 19, 21, 31 | top | reported |
| gain_mismatch_untrimmed (reported) |  | 0.143 / 0.267 / 0.410 / 0.351 | 0.173, 0.153, 0.169, 0.206 | 0.699 / 0.087 / 0.006 / 0.423 | 0.866, 0.158, 0.654, 0.649 | top | reported |
| power | at most 20 mW | 19.03 at tt |  | 18.86 at tt |  | top | met |
| trim_step (own) | 0.4 to 1.2% | 0.557 / 0.739 / 0.543 / 0.790 |  | 0.551 / 0.741 / 0.542 / 0.784 |  | top | met |
| settle (a hold of +FS after a hold of +FS) | at most 8 ns | 4.09 / 6.23 / 4.70 / 2.96 |  | 4.02 / 6.17 / 4.58 / 2.79 |  | settle | met |
| ota_pm | at least 60 deg | 82.8 / 78.9 / 79.9 / 85.1 |  | 82.8 / 78.9 / 79.9 / 85.1 |  | loops | met |
| boost_n_pm | at least 45 deg | 59.1 / 61.0 / 59.9 / 58.1 |  | 59.1 / 61.0 / 59.9 / 58.1 |  | loops | met |
| boost_p_pm | at least 45 deg | 80.0 / 80.7 / 79.9 / 79.8 |  | 80.0 / 80.7 / 79.9 / 79.8 |  | loops | met |
| cmfb_pm | at least 45 deg | 88.9 / 85.9 / 86.8 / 92.0 |  | 88.9 / 85.9 / 86.8 / 92.0 |  | loops | met |
| preamp_pm | at least 45 deg | 75.2 / 77.1 / 77.6 / 74.9 |  | 75.2 / 77.1 / 77.6 / 74.9 |  | loops | met |
| bias_startup | at most 2 us | 0.000 / 0.000 / 0.001 / 0.000 |  | 0 / 0 / 0.001 / 0 |  | startup | met |
| snr_estimate (an estimate from .noise) | at least 62 dB | 67.6 / 66.7 / 68.8 / 68.7 |  | 66.1 / 65.7 / 67.8 / 67.7 |  | noise | met |
| x_window (own) | at least 100 mV | 160 / 123 / 292 / 173 |  | 160 / 123 / 292 / 173 |  | loops | met |
| swing_margin (own) | at least 150 mV | 216 / 169 / 229 / 204 |  | 216 / 169 / 229 / 204 |  | loops | met |
| clock_order (own) | at least 200 ps | 339 / 467 / 348 / 251 |  | 308 / 410 / 325 / 234 |  | settle | met |
| nonoverlap (own) | at least 300 ps | 640 / 917 / 638 / 431 |  | 622 / 903 / 634 / 418 |  | settle | met |
| steer_lag (own) | at least 100 ps | 221 / 304 / 225 / 160 |  | 196 / 287 / 204 / 118 |  | settle | met |
| steer_lag_max (own) | at most 300 ps | 222 / 304 / 226 / 160 |  | 197 / 288 / 205 / 118 |  | settle | open |
| cm_lead (own) | at least 100 ps | 208 / 296 / 223 / 146 |  | 194 / 288 / 212 / 124 |  | settle | met |
| cm_lead_max (own) | at most 300 ps | 209 / 297 / 224 / 146 |  | 194 / 288 / 212 / 124 |  | settle | met |
| offset_difference (own) | at most 0.1 mV, one sigma |  | 1.82 over 20, mean +0.59 |  | 2.26 over 20 | sampling | open |
| offset_difference_nominal (own) | -0.25 to 0.25 mV | -0.032 / 0.002 / 0.005 / -0.013 |  |  |  | sampling | met |
| skew (own) | at most 1 ps, one sigma |  | 0.91 over 20, mean +1.17 |  | 0.94 over 20, mean +0.82 | sampling | met |
| memory_a (own) | -0.02 to 0.02% | -0.004 / -0.215 / -0.353 / -0.258 |  | 0.137 / -0.151 / -0.121 / -0.079 |  | memory | open |
| memory_b (own) | -0.02 to 0.02% | -0.058 / -0.256 / -0.150 / -0.602 |  | 0.088 / -0.055 / -0.011 / -0.466 |  | memory | open |
| gain_step_hf (own) | -0.05 to 0.05% | -0.010 / 0.123 / -0.492 / 0.555 |  | 0.120 / -0.188 / -0.332 / 0.727 |  | memory | open |
| comparator_sign (own) | 0 wrong | 2 / 2 / 5 / 0 |  | 3 / 5 / 4 / 0 |  | comparator | open |
| comparator_sign_mismatch (own) | 0 wrong |  | 1, 3, 4, 2 |  | 2, 1, 2, 1 | comparator | open |

The spectrum of the top testbench at tt, from the CI rehearsal of 19e9fa8 on
the extracted core, is in `doc/spectrum_tt.png`, drawn by
`benches/plot_spectrum.py` from the run's record. The largest spur is the alias
of the channels' gain difference at fs/2 minus fin, because calibration stops
at code 30 (T5 in the design review, section "Review of the third landing").
The model, the logic bench and flow and the planted faults are not built yet,
so their rows are open too.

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
(`make merged`). Both configurations simulate that netlist. In the CI rehearsal
of commit 19e9fa8 the core configuration passed (DRC 0 errors, LVS match), and
in the settle testbench's stretched hold, which holds +FS after a hold of +FS
(no full-scale step between the held outputs), the extracted core settled to
within 1 mV of its final value 4.09, 6.23, 4.70 and 2.96 ns after the hold began
at tt, ss_hot, ss_cold and ff_cold.

The first drawing routed A's and B's wiring with a track allocator that stacked
each A net and its B image with A always below B, and with its extracted core
the memory testbench at tt read channel offsets of +11.6 and -10.0 mV (design
failures, "Drawn wiring shifted instead of mirrored"). In the extraction of the
mirrored core every coupling of an A net matches that of its B image within
0.01 fF, and in the CI rehearsal of 19e9fa8 the channels' offset difference
without mismatch was -0.032 to +0.005 mV over the four corners (row
offset_difference_nominal). The couplings that set the channel offsets are
these (fF, A net against X, then B net against X's image):

| A net / B net | xp or xn | gp or gn | vss | own steering clock | own steering clock's complement | other channel's steering clock |
|---|---|---|---|---|---|---|
| tap / tbp | 5.302 / 5.302 | 11.132 / 11.132 | 27.832 / 27.832 | 3.092 / 3.092 | 2.746 / 2.746 | 0.154 / 0.154 |
| tan / tbn | 5.241 / 5.241 | 11.395 / 11.395 | 32.976 / 32.976 | 3.065 / 3.065 | 2.864 / 2.864 | 0.055 / 0.055 |
| suma / sumb | 1.481 / 1.490 | 0 / 0 | 20.194 / 20.193 | | | |

The CMFB's bank nodes couple nothing to xp and xn (4.1 and 4.3 fF in the first
drawing). The shared nets are heavier than before, because they run past the
CMFB rows: xp and xn carry 117 and 130 fF of wiring, outp and outn about 300 fF.

![sha_core layout](doc/sha_core_layout.png)

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code
models and d_cosim, Icarus Verilog 13, KLayout (the core's layout script and
DRC), Magic and netgen (LVS and extraction, run by the sign-off), GNU make,
Python 3.11 and the sign-off command `signoff`, a tool the project needs. The
project does not contain or test `signoff`. It is the project's sign-off, and
its last line is its verdict: only `SIGNOFF PASS` is signed off, while
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Two commands do all set-up on a fresh machine. The first runs the main
simulation, the top testbench at the typical corner, and writes its spectrum to
`doc/spectrum_tt.png`. The second runs the tests that CI runs: the Python tests
of the measurement code, then `signoff run` on each configuration in `signoff/`.

```
make sim
make test
```

Both install the Python packages of `requirements.txt` with pip, compile
`rtl/cal_fsm.sv` for ngspice's d_cosim, draw the core and build its merged
extracted netlist first. `make sim` prints every row of the top testbench with
its status and draws the spectrum even when a row is missed, and fails only
when the run prints no figures or leaves no record. The top testbench is the
long one. It simulates 2.73 us of the whole circuit with `set xtrtol=40`,
because any XSPICE device otherwise makes ngspice cut trtol to 1 and run three
times longer. In the CI rehearsal of commit 19e9fa8 the top run at tt took
2784 s of CPU (ngspice rusage in its log) with the seven other top runs on the
8 cores. A `make sim` on a fresh clone of commit 19e9fa8 with an empty HOME,
with a CI rehearsal on the other cores, ended after 29.4 minutes (1764 s; 1749 s
of CPU for the top run). It printed every row of the top testbench with its
status, gain_mismatch and sfdr_stretch missed among them, drew the spectrum and
exited 0. The bench allows 80 minutes.

CI took 56.0 minutes (3357 s) of wall time on 8 cores in a clean-clone run of
commit 05f165e with an empty HOME, and exited 0. The core configuration ended
with `SIGNOFF PASS` after 2.3 minutes, and the main one with `SIGNOFF OPEN`,
every failing item on the pending list, the lock check passing in both. The
main configuration's simulations took 386 CPU minutes and its spec check 53.7
minutes. Its SFDR figures and the figures of its failing rows were the same as
in the runs of 19e9fa8 and 0135a00. Earlier clean-clone runs of the same
circuits and testbenches took 80.9 minutes (commit 19e9fa8, 608 CPU minutes
with both configurations), 49.4 minutes (f7dfa74, two transistor widths apart,
361) and 62.2 minutes (0135a00, 445), and the CI run that landed commit 903d069
took 53.2 minutes. The same work cost up to 1.6 times the CPU from one run to
the next, so CI takes 49 to 81 minutes here. In a run as slow as that of
19e9fa8 the main configuration's 591 CPU minutes alone would keep 8 cores busy
for 74 minutes, so such a run would still end after 75 minutes. The top run at
tt took 3982 s of CPU in the rehearsal of commit 5d66daf on an earlier machine
of this kind.

The two configurations run one after the other, the core configuration first. On
a fresh clone with the cores free, `signoff run signoff/cotter_core.toml` took
2.0 minutes of wall time and 7.7 CPU minutes, its DRC decks a few seconds and
its four settle runs 7.3 CPU minutes. Side by side and pinned to CPU 0, as it
ran in the rehearsals of 19e9fa8 and 0135a00, the same configuration took 13.5
and 10.0 minutes, its settle runs 12.6 and 9.5 CPU minutes, and those minutes
came out of the main configuration's 8 cores. One after the other is therefore
no slower, and the core configuration no longer slows a top run. signoff starts
the main configuration's runs in the order of its rows: the eight top runs, the
settle, loops, startup and noise runs of the locked rows, then the memory and
comparator runs, then the 24 sampling runs. Each testbench's CPU time (ngspice
rusage) in the CI run of 05f165e, and in the slowest run, the rehearsal of
19e9fa8:

| Bench | Runs in CI | CPU minutes at tt | CPU minutes, all runs | All runs, 19e9fa8 |
|---|---|---|---|---|
| top | 8 (4 corners, 4 mismatch samples) | 29.7 | 235.7 (25.0 to 33.6 a run) | 365.5 |
| sampling | 24 (4 corners, 20 mismatch samples) | 3.2 | 80.8 | 122.5 |
| memory | 4 | 7.8 | 32.8 | 47.2 |
| comparator | 8 (4 corners, 4 mismatch samples) | 3.2 | 27.9 | 43.0 |
| settle | 4, and 4 more in the core configuration | 2.3 | 8.7, and 7.4 | 12.4, and 12.6 |
| loops | 4 | 0.06 | 0.3 | 0.4 |
| noise | 4 | 0.03 | 0.1 | 0.2 |
| startup | 4 | 0.01 | 0.02 | 0.03 |

`make test` also draws the core and builds its merged extracted netlist
(`make layout`, `make merged`). Two more targets run outside CI. `make plot`
redraws `doc/sha_core_layout.png` from the drawn core, and `make crossed` runs
the short testbenches at the crossed corners, two at a time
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
cal_done. From the release of rst_n until cal_done rises, the input must be held
at +FS DC, with vinp 0.5 V above vinn. With -FS or no input the search fails.
The synthesised logic sits beside the analog macro, so the top testbench runs
the RTL through d_cosim with bridges at the dvdd pins.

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
| settle | The whole circuit with one hold stretched to 40 ns, holding +FS after a hold of +FS (no full-scale step between the held outputs) | settling time, x_cm in hold, the order of the clock edges |
| loops | AC loop gain of the OTA, boosters and CMFB in hold, and of the comparator preamplifier in auto-zero | phase margins, DC gain, beta times GBW, saturation margins |
| startup | bias_gen alone with 100 ns, 1 us and 1 ms supply ramps | start-up time, references |
| noise | Two .noise runs with the switches frozen in track and in hold | SNR estimate |
| memory | The whole circuit with trim at 32, a square input that gives each channel its own level, then a 49.22 MHz sine | each channel's memory of the other's held output, the gain difference at DC and at 49.22 MHz, skew from the sine fit |
| comparator | The whole circuit with trim at 32 and the comparator on, B's input stepped around the balance point down to one trim step | wrong decisions against the held outputs the comparator compared, its threshold |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the
sampled noise is taken as the integrated output noise of each frozen phase.
