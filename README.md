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

All figures are from schematic simulations (no layout is drawn yet) with the
sign-off command on this machine. The four corners are tt (3.3 V, 27 C),
ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -40 C) and ff_cold (3.6 V, -40 C).
Rows marked open stand in `signoff/pending` with their reason.

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| sfdr_typ | at least 66 dB | no figure yet | tt | top | open |
| sfdr | at least 60 dB | no figure yet | every corner | top | open |
| spur_mismatch | at most -63 dBc | no figure yet | 4 samples | top | open |
| cal_cycles_mismatch | at most 128 | no figure yet (82 in the co-simulation smoke deck) | 4 samples | top | open |
| gain_mismatch, gain_mismatch_mismatch | at most 0.1% | no figure yet | every corner, 4 samples | top | open |
| power | at most 20 mW | no figure yet | tt | top | open |
| trim_step (the design's own) | 0.4 to 1.2% | no figure yet | every corner | top | open |
| offset_difference (the design's own) | at most 0.1 mV, one sigma | 1.4 mV over the first 8 of 20 samples, 0 without mismatch | tt, samples | sampling | open |
| skew (the design's own) | at most 1 ps, one sigma | 1.5 ps over the first 8 of 20 samples, mean -6.2 ps | tt, samples | sampling | open |
| settle | at most 8 ns | 6.5 / 16.1 / 14.9 / 4.3 ns | tt / ss_hot / ss_cold / ff_cold | settle | open |
| ota_pm | at least 60 deg | 83.2 worst | ss_hot | loops | met |
| boost_n_pm | at least 45 deg | 54.5 worst | ff_cold | loops | met |
| boost_p_pm | at least 45 deg | 58.3 worst | ff_cold | loops | met |
| cmfb_pm | at least 45 deg | 86.5 worst | ss_hot | loops | met |
| preamp_pm | at least 45 deg | 75.5 worst | ff_cold | loops | met |
| bias_startup | at most 2 us | 0.001 worst | ss_cold | startup | met |
| snr_estimate (an estimate from .noise) | at least 62 dB | 62.7 worst, 63.8 at tt | ss_hot | noise | met |
| x_window (the design's own) | at least 100 mV | 200.7 worst | ff_cold | loops | met |
| swing_margin (the design's own) | at least 150 mV | 13.7 worst, 56.9 at tt | ss_hot | loops | open |
| clock_order (the design's own) | at least 200 ps | 136.8 worst, 203.4 at tt | ff_cold | settle | open |
| nonoverlap (the design's own) | at least 300 ps | 251.1 worst, 368.5 at tt | ff_cold | settle | open |
| steer_lag (the design's own) | at least 100 ps | 227.6 worst | ff_cold | settle | met |
| steer_lag_max (the design's own) | at most 300 ps | 482.2 worst, 342 at tt | ss_hot | settle | open |
| cm_lead (the design's own) | at least 100 ps | 80.1 worst, 136.5 at tt | ff_cold | settle | open |
| cm_lead_max (the design's own) | at most 300 ps | 212.8 worst | ss_hot | settle | met |

The model, the logic bench and flow, the drawn core and the planted faults are
not built yet, so their rows are open too.

## Getting started

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code
models and d_cosim, Icarus Verilog 13, GNU make, Python 3.11 and the sign-off
command `signoff`. The project does not contain or test `signoff`. It is the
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
It simulates 2.8 us of the whole circuit, which took about 0.47 s of CPU a
nanosecond for one run alone. In the one CI run made so far, on a clean clone,
its eight runs shared the 8 cores and had not finished after 100 minutes. The
bench keeps the 60 minutes of the plan, so its rows stand open in
`signoff/pending` until it runs faster.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vinp, vinn | in | analog | Input, 1 Vpp differential full scale, common mode at vcm |
| voutp, voutn | out | analog | Held output to the next stage |
| vcm | out | analog | Common-mode reference for the input driver, 1.7 V |
| clk | in | vdd | 100 MHz sampling clock |
| next_a, next_b | out | vdd | Next-stage sampling clocks. The next stage must open its sampling switch on the falling edge of next_a (channel A's held output) and next_b (channel B's) |
| clk_cal | out | dvdd | 50 MHz clock for cal_fsm |
| cmp | out | dvdd | 1 when B's held output is above A's |
| cmp_en, trim5 to trim0 | in | dvdd | From cal_fsm |
| vdd, dvdd, vss | supply | | 3.3 V, 1.2 V, ground |

cal_fsm has the ports clk (from clk_cal), rst_n (asserted asynchronously,
released through two flip-flops), cmp, cmp_en, trim[5:0] (32 in reset) and
cal_done. The synthesised logic sits beside the analog macro, so the top
testbench runs the RTL through d_cosim with bridges at the dvdd pins.

## Timing

One frame lasts 20 ns. Times are from the rising edge of trka, at typical, from
the settle testbench.

| Time (ns) | Event |
|---|---|
| 0 | trka rises. A's input switches close, and B's summing-node and output switches close, so B's hold begins |
| 4.8 | The vcmx switches open |
| 5.0 | samp falls and opens the shared sampling switch, A's sampling instant |
| 5.3 | A's steering switches open |
| 6.4 | clk_cal rises |
| 8.4 | The comparator strobes (calibration only) |
| 8.8 | next_b falls, and the next stage takes B's held output |
| 9.0 | B's summing-node switches open |
| 9.4 | trka falls and opens A's input switches and B's output switches |
| 10 to 20 | The same with A and B exchanged |

## Layout of the repository

| Path | Contents |
|---|---|
| `netlist/` | One hand-written subcircuit a block, and `cotter.spice`, the top |
| `rtl/cal_fsm.sv` | The calibration state machine |
| `benches/` | ngspice testbenches and the scripts that read their results |
| `cotter/` | Measurement code: held samples, gain, offset, spectrum |
| `tests/` | pytest tests of the measurement code, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table, the design failures and plots |

## Testbenches

| Bench | What it simulates | Figures |
|---|---|---|
| top | The whole circuit with cal_fsm in d_cosim, a 25 ohm source per side, the next-stage load on next_a and next_b | SFDR, spur at fs/2 minus fin, fs/2 tone, calibration cycles, gain mismatch before and after trim, offset, trim step, power |
| sampling | The whole circuit with trim at 32, zero input and sawtooth inputs of both slopes, 20 mismatch samples | offset of each channel and their difference, sampling skew |
| settle | The whole circuit with one hold stretched to 40 ns after a full-scale step | settling time, x_cm in hold, the order of the clock edges |
| loops | AC loop gain of the OTA, boosters and CMFB in hold, and of the comparator preamplifier in auto-zero | phase margins, DC gain, beta times GBW, saturation margins |
| startup | bias_gen alone with 100 ns, 1 us and 1 ms supply ramps | start-up time, references |
| noise | Two .noise runs with the switches frozen in track and in hold | SNR estimate |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the
sampled noise is taken as the integrated output noise of each frozen phase.
