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

The figures are from the schematic, except the row that names the extracted
core, and come from runs of the sign-off command on this machine:

- The top, memory, comparator, loops and startup benches are from the CI run of
  2026-12-20 on a clean clone of an earlier commit. The steering and cm drivers
  of clock_gen were widened after it, and these benches were not run again with
  them, except where a row names a `signoff sim` run.
- The settle and sampling benches and the extracted core are from `signoff sim`
  runs of the netlists as committed now. The noise figures are from a
  `signoff sim` run after the CI run's noise fix.

The four corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V,
-40 C) and ff_cold (3.6 V, -40 C). Mismatch rows run at tt on fixed seeds. Rows
marked open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Samples | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| sfdr_typ | at least 66 dB | 79.3 | | | | | top, signoff sim | met |
| sfdr | at least 60 dB | 79.3 | 51.9 | 45.3 | 49.5 | | top; tt by signoff sim | open |
| sfdr_stretch (stretch) | 70 dB | 79.3 | | | | | top, signoff sim | met |
| spur_mismatch | at most -63 dBc | | | | | -66.7, -51.0, -52.0, -73.4 | top | open |
| cal_cycles_mismatch | at most 128 | | | | | 82 on each | top | met |
| gain_mismatch | at most 0.1% | 0.072 | 0.251 | 0.112 | 0.004 | | top; tt by signoff sim | open |
| gain_mismatch_mismatch | at most 0.1% | | | | | 0.019, 0.650, 0.624, 0.121 | top | open |
| gain_mismatch_untrimmed (reported) | | 0.676 | 0.026 | 0.107 | 0.394 | | top; tt by signoff sim | |
| power | at most 20 mW | 18.62 | | | | | top, signoff sim | met |
| trim_step (own) | 0.4 to 1.2% | 0.827 | 0.756 | 0.807 | 0.789 | | top; tt by signoff sim | met |
| tone_half_mismatch (own) | at most -63 dBc | | | | | -60.1, -48.3, -51.0, -79.9 | top | open |
| settle | at most 8 ns | 5.54 | 13.08 | 12.57 | 3.30 | | settle, signoff sim | open |
| settle, extracted core | at most 8 ns | 5.54 | 12.61 | 11.86 | 3.32 | | settle of cotter_core, signoff sim | open |
| ota_pm | at least 60 deg | 82.8 | 78.9 | 79.9 | 85.1 | | loops | met |
| boost_n_pm | at least 45 deg | 59.1 | 61.0 | 59.9 | 58.1 | | loops | met |
| boost_p_pm | at least 45 deg | 80.0 | 80.7 | 79.9 | 79.8 | | loops | met |
| cmfb_pm | at least 45 deg | 88.9 | 85.9 | 86.8 | 92.0 | | loops | met |
| preamp_pm | at least 45 deg | 75.2 | 77.1 | 77.6 | 74.9 | | loops | met |
| bias_startup | at most 2 us | 0 | 0 | 0.001 | 0 | | startup | met |
| snr_estimate (an estimate from .noise) | at least 62 dB | 66.6 | 65.7 | 67.8 | 67.7 | | noise, signoff sim | met |
| x_window (own) | at least 100 mV | 160 | 123 | 292 | 173 | | loops | met |
| swing_margin (own) | at least 150 mV | 216 | 169 | 229 | 204 | | loops | met |
| clock_order (own) | at least 200 ps | 311 | 415 | 351 | 218 | | settle, signoff sim | met |
| nonoverlap (own) | at least 300 ps | 618 | 900 | 631 | 415 | | settle, signoff sim | met |
| steer_lag (own) | at least 100 ps | 197 | 287 | 204 | 118 | | settle, signoff sim | met |
| steer_lag_max (own) | at most 300 ps | 197 | 288 | 205 | 118 | | settle, signoff sim | met |
| cm_lead (own) | at least 100 ps | 194 | 288 | 212 | 124 | | settle, signoff sim | met |
| cm_lead_max (own) | at most 300 ps | 194 | 288 | 212 | 124 | | settle, signoff sim | met |
| offset_difference (own) | at most 0.1 mV, one sigma | | | | | 2.22 over 20 | sampling, signoff sim | open |
| skew (own) | at most 1 ps, one sigma | | | | | 0.97 over 20, mean +0.82 | sampling, signoff sim | met |
| memory_a (own) | -0.02 to 0.02% | 0.192 | 1.092 | 1.561 | -0.038 | | memory | open |
| memory_b (own) | -0.02 to 0.02% | 0.151 | 0.438 | 0.873 | -0.391 | | memory | open |
| gain_step_hf (own) | -0.05 to 0.05% | 0.063 | 2.310 | 1.598 | 0.685 | | memory | open |
| comparator_sign (own) | 0 wrong | 1 | 2 | 4 | 0 | | comparator | open |
| comparator_sign_mismatch (own) | 0 wrong | | | | | 2, 1, 2, 3 | comparator | open |

The spectrum of the top testbench at tt, from the CI run, is in
`doc/spectrum_tt.png`, drawn by `benches/plot_spectrum.py` from the run's
record. The model, the logic bench and flow, the drawn core and the planted
faults are not built yet, so their rows are open too.

![Spectrum at tt](doc/spectrum_tt.png)

## Layout

`layout/sha_core.py` draws sha_core with the kit's PCells: the OTA's input pair
and cascodes split ABBA, the four 1 pF sampling capacitors in a 2 by 2 array
with A's and B's on the two diagonals and a ring of 12 dummies, and channel B's
switches as the mirror image of channel A's. `signoff/cotter_core.toml` checks
it on its own. In its `signoff run` of 2026-12-20 on this machine, KLayout's DRC
deck found no error and netgen matched the layout to the schematic. The
extracted core (capacitance only) settles in 5.54, 12.61, 11.86 and 3.32 ns at
tt, ss_hot, ss_cold and ff_cold (`signoff sim` of `signoff/cotter_core.toml`),
against 5.54, 13.08, 12.57 and 3.30 ns for the schematic, so the slow corners
miss there too. The core is 218 by 336 um (73,286 um2), with 2.5 pF of
extracted wiring. The other testbenches still simulate the schematic core with
its estimated wire loads, which are smaller than the extracted ones (gp and gn
85 and 102 fF against 20 fF, outp and outn 181 and 200 fF against 40 fF).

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
In the CI run of 2026-12-20 the top run at tt took 3379 s for 96,681 time points
(27,197 rejected) and 388,713 iterations, with all eight top runs sharing the
8 cores (ngspice rusage in its log). The `signoff sim` run of the committed
netlists took 3567 s for 95,915 time points and 387,341 iterations, sharing the
machine with other runs for its first 12 minutes. A run on an idle machine is faster, but
that was not measured for this netlist, so expect `make sim` to take 35 to 60
minutes. The bench allows 80 minutes.

The last CI run that finished, for the previous landing, took 94 minutes of wall
time (5637 s) on 8 cores, over the 90 minutes it should take. In the clean-clone
run of 2026-12-20 the simulations' own run times added up to about 764 CPU
minutes, of which the eight top runs took 439. It needs 8 cores, because the
eight top runs alone take over 7 CPU hours. The two sign-off configurations now
run side by side, and `signoff/cotter_core.toml` (DRC, LVS, extraction and four
settle runs of the extracted core) adds about 15 CPU minutes. A CI run of this
commit has not been timed here. A clean-clone run of an earlier state of it was
stopped after its top runs, about 61 minutes in, when a testbench change it
carried was found wrong.

Three more targets run outside CI. `make layout` draws the core into
`build/gds/`, `make plot` redraws `doc/sha_core_layout.png` from it, and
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
