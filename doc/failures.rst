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
sfdr row is not met at every corner. The tail is now 2.3 mA and the next
stage's switch complementary, which gives 4.95 ns at tt and 13.3 ns at ss_hot
(settle testbench). This is still open.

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

Comparator stuck in overload
----------------------------

In the first complete top run (tt) calibration walked to code 63 and SFDR was
40.5 dB. At the start of B's hold the held output swings by about 250 mV while
the OTA settles. The first preamplifier stage followed to +0.3 V and the second
to -1.46 V, and the second stage's 0.7 cross-coupled loads kept it near -0.5 V
up to the strobe, so the latch always read B below A (comparator testbench,
first build). Cutting the cross-coupling to a seventh made the stage linear but
cost too much gain (two wrong decisions). The stages are now shorted from the
second-stage auto-zero opening until samp falls, which is A's sampling instant
and about 3 ns before the strobe. Peak stage outputs during the hold fell to
about 80 mV.

Auto-zero opening after the next-stage edge
-------------------------------------------

az fell 0.1 ns after next_a, while the next stage's edge and the summing switch
were already disturbing vout, so the value stored for A depended on the frame
before. The first-stage auto-zero also had 30 mV left to settle through its
1 um switches. az now falls from tap b3, about 0.4 ns earlier, with a dummy gate
on a3 to keep the rails equal, and the switches are 4 um wide.

Summing switch closing with the output switch
---------------------------------------------

Each channel's summing switch closed at the same edge as its output switch, so
the top plate stepped by the previous held output before it reached x. The
memory testbench read -0.42% in A and -0.88% in B at tt. Closing the summing
switch one tap earlier gave +0.02% and -0.24%.

Summing switch closing before the input switch opened
-----------------------------------------------------

One tap earlier was the tap that opens the input switch, and B's summing switch
closed 20 ps before it. With the bottom plate still on the input, x's drift
since the last hold reached the sampled charge. A copy of the memory testbench
with the x and plate voltages saved showed B's top plate 4.8 mV off before
the switch closed, against 0.3 mV in A. Each summing switch now closes from
tap a4 or b4 through two slow inverters, about 0.3 ns after its input switch
opens, and each track rise is delayed by two inverters so the output switch
still closes 0.35 ns later. In the CI run of 2026-12-20 the memory testbench
reads +0.19% in A and +0.15% in B at tt. Both channels now remember in the same
direction, and what is left is their difference, a gain step of 0.063% from DC
to 49.22 MHz, and the top testbench reads 75.7 dB of SFDR at tt. At ff_cold B
still remembers -0.39% (gain step 0.69%, SFDR 49.5 dB). The cause there is not
traced. The gap between the input switch opening and the summing switch
closing is the first suspect. This is still open.

Tried and not kept for the channel memory
-----------------------------------------

These runs are copies of the memory testbench at tt:

- Narrower summing switches (25 um) with their drivers unchanged opened 130 ps
  before the next-stage edge. Memory was small, but only because the order was
  broken, and clock_order read -130 ps.
- 25 um switches with smaller drivers, order kept: -0.17% and -0.48%, worse.
- A differential reset switch across x while both summing switches were open:
  -0.13% and -0.47%, worse.
- A short across the OTA output while both track phases were low: +0.06% and
  -0.16%, against +0.01% and -0.24% without it.
- Connecting the next stage's capacitors about 1.2 ns after the other channel's
  edge instead of at it: B unchanged at -0.24%. This is kept, because a stage
  connects its capacitors when its channel's hold begins.

Next stage with an NMOS input switch
------------------------------------

The testbenches' next stage had an NMOS input switch only. At +FS and ss_hot it
reached 3.7 kohm, which with 1 pF set a 3.7 ns tail in the settle testbench.
It is now complementary. Its PMOS gates first hung on next_a and next_b
directly, and the extra load delayed next_b so much that clock_order fell to
120 ps at ss_hot. The PMOS half now has a buffer of its own.

Loops testbench at a fixed x common mode
----------------------------------------

The loops testbench held the summing nodes at 1.67 V, but vcmx is 1.629 V at
ff_cold and 1.743 V at ss_cold, so the headroom figures were off by up to 70 mV.
The servo now follows each corner's vcmx.

vrefn scaled from vcm
---------------------

A first vrefn taken as a scaled copy of the vcm generator came out 28 mV higher
at ss_hot than at tt, because its resistor drop grows at the high-resistance
corner. A VGS multiplier on a 20 uA branch tracks the cascodes better. Widening
only the NMOS cascodes left 13 mV of swing margin at ss_hot, where the PMOS
cascode was the limit, so both were widened.

Comparator still deciding wrong near balance
--------------------------------------------

With the equalized preamplifier the top testbench's calibration now works at
every corner (code 31 at tt, 33 and 31 on two mismatch samples, 39 at
ff_cold). The comparator testbench still counts 1 wrong decision of 9 at tt, 2
at ss_hot, 4 at ss_cold and none at ff_cold, and 1 to 3 on the mismatch samples
(CI run, 2026-12-20). The first stage has only about 3 ns after the equalizer
opens and is about 40% settled at the strobe, so the gain there is about 24 mV
per mV. That leaves the latch's offset under mismatch too large. This is still
open.

Noise testbench without an operating point
------------------------------------------

With the next stage's connect logic included, the noise testbench found no
operating point at tt, ss_cold and ff_cold (gmin and source stepping and the
transient operating point all failed), so it printed no figure. It now sets
``.option rshunt=1e12``. On the same deck with the earlier next stage, the
hold-phase noise at tt was 187 uV without the shunt, from a transient operating
point, and 139 uV with it. Which of the two states is the circuit's own was not
traced. Both give an SNR estimate above 62 dB (64.6 and 66.6 dB).

Clock-order window of the settle testbench
------------------------------------------

The settle testbench looked for the strobe within 2 ns before trka falls. At
ss_hot the strobe came 2.1 ns before, so the measure took the next frame's
strobe and clock_order read -19173 ps (CI run, 2026-12-20). The window is now
3 ns, and ss_hot reads 415 ps.

Settling at ss_hot after the clock changes
------------------------------------------

The settle testbench read 13.3 ns at ss_hot before the summing switches moved
behind the input switches and the next stage connected after a delay, and 20.0
ns after (CI run, 2026-12-20). tt went from 4.95 to 5.54 ns. The track rise is
about 0.35 ns later, and at ss_hot the next stage's connect edge, about 2 ns
after the other channel's edge, falls at the start of the hold. The larger loss
at ss_hot came from the testbench, as the note on its hold timing below shows.

Offset difference from the steering switches
--------------------------------------------

Mismatch sample 18 of the sampling testbench has an offset difference of
+3.99 mV. Hand-run copies of its deck with the mismatch of one group of sha_core
switches turned off (``mm_ok=0``) gave:

.. list-table::
   :header-rows: 1

   * - Mismatch turned off
     - Offset difference (mV)
   * - none
     - +3.99
   * - steering switches
     - -0.97
   * - summing-node switches
     - +2.29
   * - every switch of the core
     - -0.09

The capacitors, the OTA and the next stage leave less than 0.1 mV, so the
switches' channel charge is the whole cause, the steering switches first. When a
steering switch opens, its top plate hangs on 1 pF to a driven bottom plate and
node g floats on about 0.1 pF, so most of the charge lands on the top plate. The
kit's mismatch model varies each device's threshold and also its length by 3 nm
whatever its size. For a fixed on-resistance the charge error from length is
about σL·L/(μ·Ron), so narrowing the switches trades it one for one against the
tracking constant and the bandwidth mismatch between the channels. Cutting the
100 um steering switches to reach 0.1 mV would need more than 20 times their
on-resistance. The remaining routes are to keep the steering charge off the top
plate or to trim B's offset at reset, and both change the architecture, which
must be reviewed before it is built. This is still open.

Skew read from samples of the wrong input phase
-----------------------------------------------

The sampling testbench read -6.2 ps of mean skew, against about +0.4 ps from
the memory testbench's sine fit. A held value carries a small share of the input
at its next-stage edge, through the tracking channel's open summing switch, and
the edge follows the sampling instant by about 14 ns. The windows of
sampling_post.py took one ramp sample of each phase whose edge already fell in
the next phase, and took A's first ramp sample as a zero-input one. Read again
with only samples whose instant and edge fall in the same phase, the CI run's 20
samples give +1.1 ps of mean skew and 1.02 ps one sigma, and the offset
difference keeps its 2.39 mV. The ramp phases are now 50 ns long, so each channel
keeps two clean samples a phase.

Settle testbench timing the wrong hold at ss_hot
------------------------------------------------

The settle testbench took the first track rise after t_step - 1 ns as the start
of the long hold. Since the track rise was delayed for the channel memory, the
previous frame's track rise comes at t_step + 0.6 ns at ss_hot, so the 20.0 ns
there was counted from a hold that ends 7 ns later. The long hold starts at
t_step + 6.5 ns and its error stays above 1 mV for 13.1 ns. The search now starts
at t_step + 3 ns. With the booster tails 1.7 times larger (either booster or
both), the last 1 mV crossing at ss_hot moved by less than 0.1 ns, so the
boosters do not set the slow part of the hold.

Comparator with three resistor-loaded stages
--------------------------------------------

A rebuilt preamplifier was tried and not kept: three resistor-loaded stages
(1 mA and 2 kohm, then two of 320 uA with rppd loads), auto-zero released one
stage at a time, no equalizer, and the auto-zero opened from rail a about 0.9
ns earlier. On the comparator testbench it made no wrong decision at tt and
ff_cold, but 4 at ss_hot, 1 at ss_cold and 3, 2 and 2 on mismatch samples 1 to
3 (against 2, 2, 4, 0 and 2, 1, 2 before). Without the equalizer the third stage
saturates in B's hold transient and is still recovering at the strobe, so the
gain there is only about 27 mV per mV and the latch's offset decides. The
earlier auto-zero also takes A about 0.3 ns earlier in its hold than B is taken.
Four things failed on the way and were mended in the trial: opening the input
switches through the hold transient stored a 35 mV side-to-side charge
difference, three inverting stages needed crossed latch inputs, releasing all
stages together split the first switch's charge unequally (-1.2 mV), and the
1 kohm input switch on 0.6 pF stored A about 0.85 ns late (about 1.2 mV).

The runs also show that the slow corners' misses come mostly from the holds: at
ss_hot the held outputs still move about 1 mV/ns (B) and 2.4 mV/ns (A) at the
strobe, so the difference the comparator sees drifts by 2.5 to 4 mV from the
step that was set. At ff_cold both move 0.09 mV/ns and every decision is right.
A replay with the equalizer kept from the last auto-zero release until samp
falls made no wrong decision on one mismatch sample, with about -0.17 mV of
offset. This is still open.

Slow settling from the testbenches' next stage
----------------------------------------------

At ss_hot the held output's last millivolts decayed with about 3 ns, and the
OTA's input carried the same decay. Larger booster tails, larger CMFB
capacitors and wider trim switches did not move it, and a 25% larger OTA tail
moved it by 1 ns. With the next stage of the holding channel disconnected, the
hold settled in 3.6 ns. The next stage's reference-side switch is a 10 um NMOS,
about 1.3 kohm at ss_hot with its source at 1.7 V, so the stage's 1 pF keeps
drawing current from the output for several ns after it is connected. A 60 um
switch driven straight from next_b settled the hold in 6.0 ns at ss_hot and
5.2 ns at ss_cold, but its gate load on next_b delayed that edge so far that
clock_order fell to 71 ps at tt and 5 ps at ff_cold. Behind a buffer of its own
the switch opened about 0.2 ns after next_b, near the summing switch's
opening, so the stage sampled the end of the hold. In a CI rehearsal run that
gave 1.03% of gain mismatch after trim and 46 dB of SFDR at tt, and the top runs
at ss_hot and ss_cold ended at code 18. The next stage is back at its 10 um
switch.

The mended next stage keeps the 10 um switch and moves its reference, the level
at which the stage freezes its sample, from 1.7 V to 0.8 V. The switch then has
2.5 V of gate drive and less body effect, with the same gate load on next_a and
next_b. 0.8 V keeps the frozen plate above ground while it follows the output
until the input switch opens. With the connect change below, the hold settles
in 4.02, 6.17, 4.58 and 2.79 ns at tt, ss_hot, ss_cold and ff_cold (settle
testbench on the schematic, CI rehearsal of 2026-12-21).

With the lower reference the switch's channel holds more charge, and next_b's
falling edge came 80 ps later at ff_cold, so clock_order fell from 218 to 173 ps
there. The pull-downs of clock_gen's next-stage drivers are now 6 um instead of
3 um, and clock_order is 308, 410, 325 and 234 ps at the four corners in the
same rehearsal.

With the extracted core in every testbench, the summing switches opened about
50 ps earlier than on the schematic, and clock_order read 195 ps at ff_cold
(`signoff sim` of the settle testbench). A 1.2 um long pull-down on the opening
tap of each summing switch's NOR gave 408, 375 and 289 ps at tt, ss_cold and
ff_cold on the extracted core, but it gave channel B a memory of A's output. The
memory testbench at tt read -0.35% for memory_b and 0.69% for gain_step_hf with
it, and 0.09% and 0.12% with the 0.6 um pull-down back (hand-run copies of the
same deck, the next stage as committed), and the top testbench at tt fell to
51.9 dB of SFDR. The 0.6 um pull-down is back, and the clock order on the
extracted core is open with the extracted core itself.

The lower reference also moves the comparator's view of A. The next stage's
larger switch charge moves the held outputs by about 2 mV from 0.3 ns before
next_a falls, and the comparator takes A when its auto-zero opens, about 0.5 ns
before that edge. The comparator testbench at tt then decided 5 of 10 steps
wrong with a threshold of -0.92 mV, against 2 of 9 and -0.04 mV with the stage at
1.7 V (`signoff sim` runs, both with the 1.2 um pull-down above). In the top
testbench at tt, before the connect change below and the wider next-stage
pull-downs, calibration ended at code 30 with 0.128% of gain mismatch and 71.1 dB
of SFDR, against code 32, 0.072% and 79.3 dB with the stage at 1.7 V. Taking A
earlier in the hold, away from the next-stage edge, is the next step.

The testbenches' next stage also kept its input switches on after its own edge,
until the other channel's edge, and began resetting its capacitors at that edge
while they were still on the output. Its input switches now open about 0.2 ns
after its reference switches, as in a bottom-plate-sampled stage.

Comparator with the equalizer back on three stages
--------------------------------------------------

The three-stage preamplifier above was tried again with an equalizer across all
three stage outputs, closed from the last auto-zero release until samp falls,
and with the last release moved to about 0.5 ns before next_a so that A and B
are taken at the same point of their holds. It made 3 wrong decisions of 8 at
tt and at ff_cold and 3, 2, 2 and 3 on the four mismatch samples, so it was not
kept either. Every miss was a positive step of 0.4 to 0.75 mV decided below,
a systematic offset of about +0.2 to +0.85 mV. These runs still had the next
stage's slow reference switch, and the held outputs moved by 7 to 8.5 mV/ns at
both compare points at tt, which through a gain of about 35 the latch sees as
about 260 mV/ns. At ff_cold, where they moved about 2 mV/ns, the offset was
+0.85 mV all the same, so the later release also adds a static offset. The
trial also made the comparator testbench's probe find its frame in either
divider parity, which the crossing ff_hot_low needs. The testbench kept here
now runs its probe to 250 ns, past both parities, instead. The comparator kept is the two-stage one with
the equalizer. This is still open.

Extracted core in every testbench
---------------------------------

The extracted core listed every gate finger as a device of its own, 583
transistors against about 140 in the schematic, so its settle testbench ran 2.2
times longer than the schematic's. ``layout/merge_fingers.py`` now merges the
parallel fingers into one device each (103), and the merged netlist runs as fast
as the schematic (4 min 46 s against 4 min 32 s for the settle testbench at tt).

With the merged core in every testbench of the main configuration, the memory
testbench at tt read channel offsets of +11.6 mV on A and -10.0 mV on B, against
-0.2 and +0.17 mV on the schematic (`signoff sim` runs of both). The drawn
wiring couples the two channels' top plates and their steering clocks unequally.
For example tan couples 5.1 fF to sta_b while tbn couples 3.5 fF to stb_b, and
tbp couples 7.7 fF to tbn while tap couples 5.2 fF to it. A 21 mV offset
difference is a tone near -33 dBc at fs/2, so the main configuration is back on
the schematic core until the A and B wiring is balanced. The core configuration
signs off on the merged netlist.

Drawn wiring shifted instead of mirrored
----------------------------------------

The first drawing of sha_core placed B's devices as the mirror image of A's, but
a track allocator routed both, and where an A net and its B image overlapped it
stacked them with A always below B. With the merged extracted core the memory
testbench at tt read +11.6 and -10.0 mV of channel offset. The core is now drawn
as one half placed twice, the second mirrored about the axis. In its extraction
every coupling of an A net matches that of its B image within 0.01 fF, and the
CMFB's bank nodes couple nothing to xp and xn (4.1 and 4.3 fF before). On the
extracted core at tt the sampling testbench reads -0.18 mV on A and -0.20 mV on
B, and the memory testbench 0.008% of memory on A and -0.049% on B
(`signoff sim` runs made before the estimated wire loads outside the core were
raised).

Mirrored clock crossings
------------------------

A net that crosses the axis meets its own mirror image there, so mirrored
crossings would short sta to stb. A's clocks now jog up past the pair and B's
jog down by as much, one group aside, so both crossings have the same lengths
and layers. In the first version A's and B's jog groups touched on one side
only, and the axis bundle's vss wires ran over the band, which gave suma to
trka_b 0.10 fF against sumb to trkb_b 0.66 fF. vss jogs now enclose each group,
and the axis bundle stops below the band.

Layout script errors that exited 0
----------------------------------

``raise SystemExit(...)`` under ``klayout -zz`` ends the script with exit code
0, so the old script's guards let ``make layout`` pass with a broken drawing.
The script now raises ``RuntimeError``, which exits 1.

Track clocks too heavy for the settle window
--------------------------------------------

The first mirrored drawing ran the track clocks down the outer edge to CMFB
banks at the bottom, which loaded them with 156 to 188 fF (67 to 74 fF before).
At ss_hot B's track rise then came after the settle testbench's stop time and
the settle row failed. The banks now sit under the summing switches, and each
track clock drops from its own output switch's gate, which gives 89 and 102 fF.

KLU on the top testbench
------------------------

A KLU run of the top testbench at tt took 3649 s of CPU against 4103 s for the
Sparse run of the same deck, started together, but its SFDR read 69.13 dB
against 68.41 dB and its held samples differed by up to 0.33 mV (0.06 mV rms).
That is outside 0.5 dB and 0.1 mV, so the Sparse solver is kept.

Comparator testbench in one transient
-------------------------------------

The comparator testbench finds the balance in a probe transient, then reruns
from zero with its steps centred on it. A single transient that paused after
the probe frame (``stop``, ``alter``, ``resume``) took 375 s of CPU at tt
against 561 s, but its first steps, from 145 ns, come before the balance is read
at about 236 ns, so they are not centred. At tt it still made 3 wrong decisions
of 8, with the threshold at -1.28 mV against -1.01 mV. At ss_hot it made 2
wrong against 5, because the balance read there, +4.7 mV, makes the first pairs
one-sided. The two transients are kept, and the probe now stops just after its
strobe (about 237 ns, was 250 ns).

The same runs show that the balance read at 236 ns is itself taken during the
start-up. At ss_hot the held outputs after 276 ns balance near 0 mV, so most of
the -5.0 mV threshold listed at ss_hot is the testbench reading the balance too
early. With every step after the balance read (a trial, not kept), tt made no
wrong decision of 8. This is left for the comparator's own rework.

Slow tail of vcmx
-----------------

After the bias start-up vcmx settles with a time constant of about 43 ns,
whether the clock runs or not, and at 300 ns it is still 5 mV below its final
value. The held offsets follow it, so no offset window can move earlier. The
sampling and settle testbenches therefore keep their windows and start their
clocks later (160 ns and 180 ns, was 120 ns), at least 120 ns before the first
window, which the switched-capacitor nodes need. A start that is no whole number
of frames earlier than the window makes the other channel hold there. The memory
testbench keeps its clock from 120 ns, because a start at 160 ns moved its
sine-fit figures by more than a no-op change of the deck does. Not traced
further.

Numerical noise in the timing figures
-------------------------------------

A change of the sampling and memory testbenches that alters nothing physical (an
extra breakpoint in the supply ramp at 50 ns) moved the sampling delays by 0.30
and 0.24 ps and gain_step_hf by 0.03%, about a third of the skew row's 1 ps
limit and more than half of gain_step_hf's 0.05%. The held samples carry about
0.6 ps of timing jitter from the time step control. Figures that differ by less
than that between two runs are not told apart.

Steering lag over its bound on the mirrored core
------------------------------------------------

In the CI rehearsal of commit 19e9fa8 the steering switches opened 304.1 ps
after the sampling switch at ss_hot on the extracted core, over the 300 ps of
row steer_lag_max (288 ps on the schematic core). The mirrored drawing runs each
steering clock beside its complement and through a jog band, so sta and stb
carry more wiring than the schematic estimated.

A first attempt widened the final NMOS of each steering driver in clock_gen from
24 to 36 um (commit f7dfa74). In the CI rehearsal of that commit the lag was
280.7 ps at ss_hot and 142.3 ps at ff_cold (row steer_lag needs 100 ps), but
calibration at tt ended at code 29 instead of 30, gain_mismatch rose from 0.136%
to 0.185%, and SFDR at tt fell from 69.6 to 65.2 dB, under the 66 dB of row
sfdr_typ. At ff_cold and on mismatch sample 4 calibration also ended one code
higher, and SFDR there moved by -0.7 and +1.4 dB. The last trim decision at
tt is that close to the comparator's threshold (T5 of the design review), so
the driver is back at 24 um and steer_lag_max stands in the pending list until
the comparator settles.

CI over 75 minutes
------------------

The CI rehearsal of commit 19e9fa8 took 80.9 minutes (4856 s) on 8 cores. Its
main configuration's simulations took 591 CPU minutes (ngspice rusage): the
eight top runs 366, the 24 sampling runs 123, memory 47, comparator 43, settle
12 and the rest 1. The core configuration added about 17 (its settle runs 12.6,
DRC about 4). However the runs are ordered, 8 cores cannot finish 608 CPU
minutes in less than 76 minutes, so no schedule brings that run under 75
minutes; the simulations themselves must take less CPU. The top runs are 62% of
it.

The rehearsal of commit f7dfa74, started 5 minutes after that one ended on the
same machine, took 49.4 minutes (2961 s), although a ``make sim`` run shared the
cores for its first 29 minutes. Its simulations took 361 CPU minutes, and the
top run at tt 1753 s against 2784 s. The two commits differ in two transistor
widths, so the same work cost 1.6 times the CPU time during the first
rehearsal, for a reason that cannot be seen from inside the machine. A third
run, of commit 0135a00 with the circuits of 19e9fa8, took 62.2 minutes (3732 s)
and 445 CPU minutes. By these three runs CI takes 49 to 81 minutes here. The
CI run that landed commit 903d069 took 53.2 minutes (3191 s), and a clean-clone
run of commit 05f165e, with the configurations one after the other, 56.0
minutes (3357 s) and 386 CPU minutes. No setting of the solver gave back CPU
time without moving the figures (next note), so a run as slow as the first
still ends after 75 minutes.

Time step control traded for CI time
------------------------------------

A search for CPU time in the solver settings kept none of them. Each run below
is a deck of the clean-clone CI run of commit 0135a00, rerun on its own with
one setting changed, and its CPU time is ngspice's rusage. The runs are
deterministic, so the trtol=40 figures are those of that CI run. Every run
shared the 8 cores with up to seven others, so the CPU times compare only
roughly.

On the first 700 ns of the top testbench, 27% of the time points were rejected
by the truncation error test and none by Newton iteration, because itl4=40 left
the run unchanged to the last point. A maximum step of 0.5 ns instead of 0.2 ns
and gear order 3 each saved under 2%. chgtol=1e-13 stopped at 699 ns with a
time step too small. Trapezoidal integration took 196 s against 294 s, but its
held samples moved by up to 0.97 mV against gear's.

trtol sets the step almost alone. The top testbench at trtol=80 took half the
CPU time of trtol=40, ended calibration at code 29 instead of 30, and read SFDR
at 63.8 dB instead of 69.6 dB. On the sampling testbench trtol=80 read about
3 ps of skew on each of four mismatch samples, whatever their skew at
trtol=40. trtol=40 therefore stays.

The tighter runs show what trtol=40 itself costs in accuracy:

.. list-table::
   :header-rows: 1

   * - trtol
     - Top at tt: SFDR
     - Skew, tt without mismatch
     - Skew, mismatch samples 1 to 4
     - Sampling CPU, sample 1
   * - 40
     - 69.61 dB (1974 s)
     - 0.20 ps
     - 2.26, 0.74, 0.27, 1.10 ps
     - 153 s
   * - 10
     - 70.50 dB (2350 s)
     - 0.48 ps
     - 0.96, 0.76, 0.30, 0.81 ps
     - 233 s
   * - 1
     - not run
     - 0.93 ps
     - 1.55, 1.39, 0.70, 1.32 ps
     - 480 s

At trtol=40 the top testbench reads SFDR at tt 0.9 dB below the trtol=10 run,
with the same final code. The sampling delays of both channels still move by
about 10 ps from trtol=40 to 1, and the skew by up to 0.7 ps on a sample. The
four samples spread by 0.85 ps (one sigma) at trtol=40 and 0.37 ps at trtol=1,
so on these samples the step control adds to the skew row's sigma rather than
hiding part of it. The offsets moved by less than 0.02 mV. Without mismatch the
skew at trtol=1 is 0.93 ps, B after A, where the trtol=40 run reads 0.20 ps. The
corners read 4.0, 5.2 and 2.6 ps at trtol=40 (ss_hot, ss_cold, ff_cold), which
is not traced yet. A tight run of every testbench would take two to three times
the CPU, more than CI can hold.
