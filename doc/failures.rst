Design failures
===============

Each note gives what failed, its cause and the fix. Figures name the run that
showed them. All are from schematic simulations at tt unless a corner is named.

Top testbench too slow to run
-----------------------------

The first complete netlist had about 750 transistors, 350 of them in the clock
generator. A 220 ns run of the settle testbench took 433 s, about 67 time points
and 2.9 s of CPU per nanosecond, so the 2.8 us top testbench would have needed
about two hours. The clock generator was rewritten by hand with 128 transistors
(3.97 mW instead of 6.5 mW), the fixed trim copy on channel A lost the switches
of its bits 0 to 4, and the transient runs with ``trtol=40``, a 0.2 ns step
limit and ``uic`` from the supply ramp. The same 220 ns run then took 104 s. The
held output of a settle run moved by 0.7 uV between ``trtol=20`` and ``trtol=40``.

Slow start of vcm and vcmx
--------------------------

The vcm and vcmx buffers were 100 uA and 40 uA followers into 10 pF and 5 pF.
After the 100 ns supply ramp vcmx was still at 0.8 V when the clock started, so
the first held samples had x_cm near 0.84 V, the input pair out of saturation and
the output common mode at 0.77 V. The buffer tails were raised to 300 uA and
120 uA and the decoupling cut to 5 pF and 3 pF. vcm now settles 60 ns after the
ramp and the startup testbench gives ``start_100ns_us`` of 0.10 (was 0.28).

Double clocking of cal_fsm in co-simulation
-------------------------------------------

An ``adc_bridge`` with a band between ``in_low`` and ``in_high`` outputs an
unknown level inside it. Icarus counts both 0 to x and x to 1 as rising edges,
so a clk_cal edge whose time step fell in the band clocked the state machine
twice, and decisions came 3 to 6 cycles apart instead of 6. The clock bridge
now has one threshold at dvdd/2. rst_n and cmp keep a 10% band.

Reset at time zero in co-simulation
-----------------------------------

Icarus sees no falling edge on rst_n at time zero, so the asynchronous reset
acts only at the first clk_cal edge while rst_n is low, and trim reads 0 until
then. The top testbench starts clk_cal long before it reads any sample with the
reset code. This is an artefact of the simulation, not of the logic.

Comparator offset under mismatch
--------------------------------

Two auto-zeroed preamplifier stages give a gain of about 38 at strobe time, which
does not divide the StrongARM latch's offset down far enough. On three
fixed-seed samples at tt the full offset was -7.5, 5.5 and 48 uV, and a 50 uV
input was decided wrongly on two of them. A larger latch input pair made the
memory of the previous frame worse (about -150 uV) and was taken back. This is
still open.

Sampling skew from the divider's clock load
-------------------------------------------

The first lean clock generator drove its delay line and the divider's clocked
gates from the same clk_b node. The divider's state changes each cycle, so the
load on clk_b did too, and samp fell about 8 ps later in A's frames than in B's
(edges bench on the sampling testbench, tt). The sampling testbench measured a
systematic skew of -4.85 ps without mismatch. The delay line now has an input
inverter of its own. The alternation of samp dropped to the 2 ps resolution of
that run, and the skew without mismatch became +2.0 ps on the same schedule.
On the shorter schedule now in the sampling testbench it reads -6.3 ps without
mismatch, and -6.2 ps on average with a sigma of 1.5 ps over the first 8 of the
20 samples of the CI run. So the measurement depends on the schedule, and
something in the circuit still settles during it. This is still open.

Slow settling at the slow corners
---------------------------------

The settle testbench gives 6.5 ns at tt and 4.3 ns at ff_cold, but 16.1 ns at
ss_hot and 14.9 ns at ss_cold against 8 ns. The loops testbench gives beta
times GBW of about 155 MHz at tt against 300 MHz planned, because the switch
junctions on the summing node and the next stage's 1 pF lower beta to about 0.5.
The next stage then samples an output that has not settled, which is why the
sfdr row is not met at every corner. This is still open.

Large weight of node g after the sampling instant
-------------------------------------------------

After samp opens, node g stays on the top plates until the steering switches
open, so the held value takes a share a = Cg/(Cs + Ctop + Cg) of the input's
change in that time. The plan took Cg as about 100 fF. With 100 um steering
switches whose PMOS bodies sit on g, Cg is several hundred femtofarads and a is
near one third, so any difference between the steering edges of A and B becomes
skew. The steering edges come 342 ps after samp at tt (row steer_lag_max asks
for 300 ps at most). This is still open.

Start-up figure read as a unit error
------------------------------------

At ss_cold the bias settles within 1 ns of the end of a ramp, and the startup
testbench prints start_us = 0.001. The sign-off command took so small a figure
for one printed in the wrong unit and did not judge it. The figure is right, so
the bench lists start_us under as_printed.

Top testbench still too slow for CI
-----------------------------------

With every block at transistor level the circuit has about 530 transistors.
Alone, a 220 ns run of the settle testbench took 104 s of CPU for 3920 time
points and 14025 iterations (ngspice rusage), about 0.47 s a nanosecond, so the
2.8 us top testbench was expected to take about 25 minutes. In the CI run on a
clean clone the eight top runs (four corners and four mismatch samples) ran side
by side on the 8 cores and none had finished after 100 minutes, so the run is
at least three times slower when eight share the machine. The top testbench has
no figure yet and its rows stand in the pending list. Still open: fewer devices
in the clock and logic paths, a shorter schedule, or fewer time points.
