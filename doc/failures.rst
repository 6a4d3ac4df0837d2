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
