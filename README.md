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

RESULTS_TABLE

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
`rtl/cal_fsm.sv` for ngspice's d_cosim first. A whole `make test` takes about
CI_MINUTES minutes on 8 cores.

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
