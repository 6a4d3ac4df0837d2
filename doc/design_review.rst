Design review
=============

The plan of cotter-track was reviewed before design work began, and a second set
of cases was raised later against the same plan. Each fault below was shown with a
failing case. The fix changed the plan, and the last column names the run that
covers it. A run marked pending does not exist yet, and the case stays open in
``signoff/pending`` until it does.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Calibration at +FS trims the offset difference between the channels as if
       it were gain. Top-plate switches sized for a 60 ps tracking constant give
       0.3 to 3 mV of offset difference (one sigma), so the trimmed gain mismatch
       would be 0.06 to 0.6% against about 0.01% untrimmed.
     - high
     - Differential, symmetric sampling network with one shared sampling switch.
       Tracking constant relaxed to about 150 ps. Offset difference budgeted
       below 0.1 mV (one sigma). Fallback: a second search at -FS, averaged.
     - ``sampling`` bench, 20 fixed seeds (row ``offset_difference``). Top bench
       gain mismatch before and after trim and the offset difference, on four
       mismatch samples.
   * - R2
     - A sampling edge of its own for each channel, through its own gate and
       driver, gives 1 to 3 ps of skew (one sigma), so the spur at fs/2 minus fin
       fails on about half the seeds.
     - high
     - One differential sampling switch on the shared node g, driven by one
       driver, with steering switches that open after it.
     - ``sampling`` bench, ramps of both slopes (row ``skew``). Row
       ``spur_mismatch`` of the top bench.
   * - R3
     - With an NMOS input pair the OTA's input common mode must lie between about
       1.64 and 2.09 V at ss_cold. An NMOS top-plate switch cannot pass it from a
       3.0 V gate, and vcm at 1.5 V left a window 0.2 V wide.
     - high
     - vcm at 1.7 V, x_cm near 1.85 V, complementary top-plate switches. x_cm is
       vcmx plus the switches' charge over the top-plate capacitance and stays
       100 mV inside the window.
     - ``settle`` bench at every corner, printing x_cm in hold and the saturation
       margins (row ``headroom``).
   * - R4
     - The next stage kept its switch closed after the summing-node switch opened,
       so the OTA ran open loop while the next stage sampled. The fs/2 tone from
       the resulting kick is near -63 dBc.
     - high
     - A next-stage edge at 9.0 ns, before the summing-node switch (9.3 ns) and
       the output switch (9.6 ns). Latch strobe at 8.8 ns, auto-zero open at
       18.8 ns.
     - Top bench printing the held output's drift at 9.3 and 9.6 ns and the fs/2
       tone. ``settle`` bench printing the order of the clock edges at every
       corner (row ``clock_order``).
   * - R5
     - The top run was budgeted at 20 minutes, but about 350 devices at 1000
       points per 10 ns need about 30, past the default time-out.
     - high
     - The top bench allows 60 minutes, the supply ramp is 100 ns, reset is
       released at 0.4 us, and planted faults aim at short benches.
     - ngspice rusage of one top run and the wall time of one CI run, recorded
       in the README.
   * - R6
     - A level shifter that fails at dvdd 1.08 V leaves trim at 32, and every
       locked row still passes.
     - medium
     - The top bench measures the gain step between the first two trial codes.
       A planted fault with a stuck trim bit must be caught.
     - Row ``trim_step`` of the top bench at every corner. Planted fault pending.
   * - R7
     - The clock generator, bootstraps and switch gates need about 7.6 mW at a
       60 ps tracking constant, which left 2 to 4 mW of margin to 20 mW.
     - medium
     - Tracking constant relaxed to about 150 ps, and 6 mW carried for this line.
     - Row ``power`` of the top bench, with the current of each supply.
   * - S1
     - The sampling switch opens at 5 ns, but the input and steering switches
       stayed closed until 9.6 ns. The floating top plate and node g follow the
       input, and g keeps part of the charge when steering opens, so the held
       value depends on the input 4.6 ns after the sampling instant, which DC
       calibration cannot see.
     - high
     - Each channel's steering switch has an edge of its own, 0.1 to 0.3 ns after
       the sampling switch opens, and the input switch opens only after it, with
       the track signal at 9.6 ns.
     - ``settle`` bench at every corner, printing the delay from the sampling
       edge to each steering edge (row ``steer_lag``).
   * - S2
     - The next stage's sampling clock was made inside the macro but had no port,
       so a bench could drive its load from an internal node while an ADC using
       the macro had to build the edge from its own delay.
     - high
     - Output ports next_a and next_b on vdd carry the next-stage sampling clocks
       of channels A and B.
     - Every bench with a next stage drives it only from next_a and next_b, with
       an estimated wire and gate load.

Review of the first build
-------------------------

The first complete netlist was run end to end: the top testbench at tt and on
its four mismatch samples, a copy stopped after calibration, a copy with trim
held at code 32 and a sine, and a copy with a square input that gives each
channel its own level. Faults C1 to C4 came from a later review of a two-pass
calibration, which is kept only as a fallback and is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The hold transient at the start of B's hold drove the comparator's second
       stage to -1.47 V, and its cross-coupled loads held it far from balance at
       the strobe, so every decision read B below A, calibration ended at code
       63 and SFDR was 40.5 dB.
     - high
     - Both preamplifier stages are shorted from the second-stage auto-zero
       opening until A's sampling instant (samp falling), so they leave the hold
       transient balanced. The auto-zero opens 0.4 ns earlier (tap b3), ahead of
       next_a, and its first-stage switches are 4 um wide so the loop settles.
       Calibration now ends at code 31 at tt and SFDR is 75.7 dB, but the
       comparator testbench still counts wrong decisions near balance at tt, the
       slow corners and on every mismatch sample. Two three-stage preamplifiers
       were tried and not kept, and both showed the held outputs still moving
       at the compare points. With the testbenches' next stage at 0.8 V its
       larger switch charge moves the held outputs by about 2 mV just after the
       comparator takes A, 0.5 ns before next_a falls, and the comparator
       testbench at tt read a threshold of -0.92 mV. Taking A earlier in the
       hold is the next step. Still open.
     - ``comparator`` bench (rows ``comparator_sign``,
       ``comparator_sign_mismatch``). Top rows ``trim_step``,
       ``gain_mismatch`` and ``sfdr_typ``.
   * - B2
     - At code 32 the channels differed by 0.45% at DC, a third of the trim
       range.
     - medium
     - Mended with B3. The memory testbench reads -0.075% at tt with trim at 32.
     - Row ``gain_mismatch_untrimmed`` of the top bench.
   * - B3
     - Each hold remembered the other channel's held output, 0.30% in A and
       0.80% in B, so the channels differed by 0.9% more near fs/2 than at DC.
     - high
     - Each summing switch closes after its channel's input switch has opened
       and about 0.35 ns before its output switch closes (taps a4 and b4
       delayed by two slow inverters, track rise delayed by two). The memory
       testbench reads +0.19% in A and +0.15% in B at tt and a gain step of
       0.063% from DC to 49.22 MHz, so SFDR at tt is 75.7 dB. At ff_cold B
       still remembers -0.39% and the step is 0.69%, and the slow corners do
       not settle. Still open.
     - ``memory`` bench (rows ``memory_a``, ``memory_b``, ``gain_step_hf``). Top
       row ``sfdr_typ``.
   * - B4
     - XSPICE devices cut trtol to 1, and a top run took three times as long.
     - high
     - ``set xtrtol=40`` in every deck with XSPICE devices. In the CI run of
       2026-12-20 the top run at tt took 3379 s with the eight top runs sharing
       the 8 cores, for 96,681 time points and 388,713 iterations, so the bench
       allows 80 minutes.
     - rusage in the top run's log. CI wall time in the README.
   * - B5
     - The offset difference between the channels is 1.4 mV one sigma, which a
       +FS search trims as gain and which is a tone at fs/2.
     - high
     - Not mended. Turning off the mismatch of one switch group at a time on
       one sample shows that the steering switches' channel charge sets most
       of it and the summing-node switches the rest. For a fixed on-resistance
       that charge error cannot be sized down 20 times, so the charge must be
       kept off the top plate or B's offset trimmed, which changes the
       architecture. An offset trim on B was proposed and reviewed (O1 to O9
       below) and is not built.
     - Row ``offset_difference`` of the sampling bench. Pending.
   * - B6
     - Settling missed 8 ns at ss_hot (16.1 ns) and ss_cold (14.9 ns).
     - high
     - OTA tail raised from 1.5 to 2.3 mA with the pair, cascodes and loads
       scaled alike. The testbenches' next stage got a complementary input
       switch, because its NMOS alone reached 3.7 kohm at +FS at ss_hot. The
       summing-node switches are not narrowed. The settle testbench timed the
       wrong hold at ss_hot and now reads 5.5 ns at tt, 13.1 ns at ss_hot,
       12.6 ns at ss_cold and 3.3 ns at ff_cold. The slow tail at the slow
       corners came from the testbenches' next stage, whose 10 um reference
       switch kept drawing current for several ns. A wider switch mended the
       settling but delayed the stage's sampling edge, so it was taken back.
       The stage now freezes its sample at 0.8 V instead of 1.7 V, which gives
       the same switch 2.5 V of gate drive, its input switches open about
       0.2 ns after that switch, and clock_gen's next-stage pull-downs are
       twice as wide. In the CI rehearsal of 2026-12-21 the schematic settles
       in 4.02, 6.17, 4.58 and 2.79 ns at tt, ss_hot, ss_cold and ff_cold, and
       the extracted core in 4.28, 5.85, 4.95 and 3.09 ns. Closed. The lower
       reference moved the comparator's view of A (see B1).
     - Row ``settle`` at every corner, on the schematic and on the extracted
       core.
   * - B7
     - The NMOS cascode's swing margin was about 90 mV by construction.
     - medium
     - vrefn has its own VGS-multiplier branch (1.07 V at tt), and the cascodes
       are twice as wide. The PMOS cascodes limited ss_hot and were widened too.
     - Rows ``swing_margin`` and ``x_window`` at every corner.
   * - B8
     - Clock gaps of one or two plain gate delays shrink at ff_cold.
     - medium
     - The delayed track rise of B3 widened the non-overlap to 414 ps at
       ff_cold. The steering drivers are 1.5 times wider, and their gates on
       the samp predriver delay samp a little, and the cm driver is stronger.
       The settle testbench reads cm_lead 123 to 288 ps and steering lag 117
       to 288 ps over the corners.
     - Rows ``clock_order``, ``nonoverlap``, ``cm_lead`` and ``steer_lag``
       at every corner.
   * - B9
     - The sampling testbench and a fit of the top record disagree on skew.
     - medium
     - The sampling testbench was wrong. Its windows took samples whose
       next-stage edge fell in the next input phase, and a held value carries a
       small share of the input at that edge. With clean samples only, the CI
       run's 20 samples give a mean of +1.1 ps and 1.02 ps one sigma, near the
       memory testbench's 0.41 ps at tt. With the wider steering drivers the
       sampling bench reads 0.97 ps one sigma and a mean of +0.82 ps
       (``signoff sim``, 20 samples). The steering bodies are still on g, and
       the extracted core is not in this bench yet.
     - Row ``skew`` of the sampling bench.
   * - B10
     - The bootstrap's boost PMOS fights its discharge path at turn-off, and
       its recharge may not finish at ss_cold.
     - low
     - Not mended yet.
     - Top row ``sfdr`` at ss_cold. Pending.
   * - C1
     - With one shared SR latch the two-pass search needs 156 cycles.
     - high
     - Not built. An output latch for each preamplifier and skipped reads would
       fit 108 cycles.
     - Built only if the offset difference stalls between 0.1 and 0.25 mV.
   * - C2
     - Averaging two passes hides a dead comparator.
     - medium
     - Not built. Round half up, flag a pass that ends at 0 or 63, and plant a
       stuck-comparator fault.
     - As C1.
   * - C3
     - A sign slip in the second preamplifier makes a bit wrong 29% of the time.
     - medium
     - Not built. Cross its inputs and check each preamplifier alone.
     - As C1.
   * - C4
     - Two passes cancel the offset difference in the trim but not in the
       output.
     - high
     - Cut the offset difference at its source, as B5 asks.
     - As B5.

Review of the offset trim change
--------------------------------

The offset difference cannot be cut at its source by sizing (B5), so an offset
trim on channel B, searched at reset before the gain, was proposed (see the
offset trim page). A reviewer who had no part in it got only the specification,
the plan and the proposal, and worked cases through it by reading and
arithmetic. The proposal now carries these fixes. It is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A source that ignores the requested level fails silently. Held at +FS,
       the offset search trims 2.39 mV plus the untrimmed gain mismatch times
       full scale, the gain search ends at 32, and both tones are near -53 dBc.
       The specification also calibrates from a full-scale DC input alone.
     - high
     - Make the zero input inside the circuit: during the offset search both
       channels' bottom plates track vcm through their own matched switches
       while the input switches stay open. No level output is needed. Flag a
       search that ends at 0 or 63.
     - Top bench with the offset search, on the four mismatch samples.
   * - O2
     - A majority of three contradicts the specification's majority of five.
       Each decision compares two held samples, so its noise is about 248 uV
       rms, and a majority of three is wrong 11% of the time one LSB from
       balance.
     - high
     - Vote in both hold phases with a second preamplifier whose inputs are
       crossed, each with its own latch. A majority of five then takes 8 cycles
       a bit, about 108 cycles for 12 bits.
     - Row ``cal_cycles_mismatch`` and the logic bench.
   * - O3
     - A successive-approximation search truncates, so the residual offset is
       about 0.12 mV rms before noise, and the comparator's auto-zero residual
       stays in the output.
     - medium
     - Round with a half-LSB cell on A's copy, take the votes of O2, and read
       the trimmed offset difference on the top bench.
     - A top-bench row on the trimmed offset difference.
   * - O4
     - 0.2 fC per unit and side with opposite signs moves the differential
       output by 0.4 mV, not 0.2 mV.
     - medium
     - Divide the reference step to 0.05 V of effective swing per unit.
     - Offset trim step on the top bench.
   * - O5
     - A reference step from the bias current through rppd shrinks to 0.68
       times at -40 C, so the range falls to about 4.2 mV and 8 to 12% of parts
       saturate.
     - medium
     - Take vcm plus and minus the step from the divider that sets vcm, add a
       seventh bit (about 116 cycles), and flag saturation.
     - Offset trim range at every corner.
   * - O6
     - About 150 to 200 more devices and 0.26 us more make a top run about 48
       CPU minutes.
     - medium
     - Drive each bit's p and n switches from one gate, and build A's copy as
       one switched cell a side with unswitched dummies.
     - CI wall time in the README.
   * - O7
     - A level edge at 7 ns reaches a counted read only 18 ns later.
     - low
     - Removed by O1.
     - As O1.
   * - O8
     - The offset array's bottom plates sit at the reference step through B's
       hold, so a code change at 7 ns moves B 1.8 ns before the strobe.
     - low
     - Latch the offset code on the rise of trk_b.
     - Logic bench.
   * - O9
     - The port lists leave out the offset code, its level shifters and reset
       values, and A's mid-code copy adds 6.4 mV to both channels' shared
       offset.
     - low
     - List the ports. Make the bits bipolar so that mid-code adds nothing.
     - Top bench shared offset.

Review of the third landing
---------------------------

The third landing drew sha_core and brought SFDR at tt to 68.4 dB, but the
corners stayed at 48.5 to 51.6 dB and CI took 110 minutes (133 in a rehearsal).
This review extracted the drawn core again and tabulated its couplings, ran the
comparator testbench at +FS, zero and -FS with its nodes saved, and profiled the
top testbench and the other testbenches of CI phase by phase.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The drawn core gave the channels +11.6 and -10.0 mV of offset (memory
       testbench on the merged extracted core, tt). The track allocator stacked
       each A net and its B image with A always below B, which is a shift and
       not a mirror, xp and xn were off the axis, and no top plate or x track
       was shielded.
     - high
     - One half drawn by hand and placed again mirrored about the axis. xp and
       xn, gp and gn, outp and outn run on the axis between vss shields, each
       clock runs beside its complement, and the clocks cross the axis in
       bands where A's and B's crossings have equal lengths and neighbours.
     - The coupling table of the extraction (every A net within 0.01 fF of
       its B image). Row ``offset_difference_nominal`` on the sampling
       testbench on the extracted core, met at every corner in the CI
       rehearsal of commit 19e9fa8 (-0.032 to +0.005 mV).
   * - T2
     - The drawn top plates carry 60 to 70 fF of wiring and xp and xn about
       80 fF, against the 15 and 20 fF the schematic estimated, so every
       schematic figure was optimistic.
     - medium
     - Every testbench of the main configuration simulates the merged
       extracted core. The estimated loads of the schematic blocks where they
       meet the core are raised from the extraction (bottom plates 50 fF,
       inputs 100 fF, outputs 50 fF).
     - The README's results: the CI rehearsal of commit 19e9fa8 (extracted
       core) beside that of commit 07953eb (schematic core).
   * - T3
     - The CMFB's banks coupled 4.1 and 4.3 fF to xp and xn, an estimated
       0.2% of memory of the other channel, of opposite sign in A and B.
     - medium
     - The banks are mirror images under the summing switches, away from the
       axis bundle. Their nodes couple nothing to xp and xn in the extraction.
     - Rows ``memory_a``, ``memory_b`` and ``gain_step_hf`` on the extracted
       core, still open in the CI rehearsal of commit 19e9fa8: -0.004%,
       -0.058% and -0.010% at tt, but up to -0.353%, -0.602% and 0.555% at the
       other corners, so the channels' memory has another cause there.
   * - T4
     - The layout script was 509 lines, about half of it a general netlist
       flattener, a pairing heuristic and a track allocator.
     - medium
     - A script for this core alone (326 lines) with hand-placed rows, tracks
       and trunks, drawing the half once.
     - DRC and LVS of the core configuration, passed in the CI rehearsal of
       commit 19e9fa8 (0 errors, netgen match).
   * - T5
     - The comparator's threshold grows with the held level (-1.01, 0 and
       +0.93 mV at +FS, zero and -FS at tt), because its input capacitors still
       lag the held output when the auto-zero opens, and its error decays over
       many frames after the clocks start.
     - high
     - Not mended yet. An input network that settles within 0.05 mV before
       the store, a warm-up longer than its slowest settling, and a store built
       as the mirror of the strobe's path.
     - Rows ``comparator_sign`` and ``comparator_sign_mismatch``, open.
   * - T6
     - CI took 110 to 133 minutes against its limit of 120. Sixteen
       simulations on eight cores cost 1.21 times the CPU of eight, and the
       comparator, sampling, memory and settle testbenches simulated more than
       their rows need.
     - high
     - The two configurations run one after the other, because the core
       configuration takes 2.0 minutes alone and 10 to 13 minutes of one
       CPU beside the main one. The sampling and settle testbenches
       start their clocks later, the comparator's probe stops just after
       its strobe, the top testbench's trimmed windows follow cal_done,
       and the memory and comparator rows come before the sampling rows,
       so that their long runs start first. One transient for the
       comparator, a shorter memory testbench, KLU on the top testbench
       and looser time step control were tried and not kept (see the
       design failures). The clean-clone CI run of commit 05f165e took
       56.0 minutes. Of five CI runs of these testbenches, one (the
       rehearsal of 19e9fa8) took 80.9 minutes, because the same work
       cost 1.6 times the CPU there.
     - CI wall time and each testbench's CPU minutes in the README, from the
       CI run of commit 05f165e and the rehearsal of commit 19e9fa8.
   * - T7
     - The README left the calibration input's sign unstated, though a -FS
       input misleads the search, and called the settle figures a full-scale
       step's.
     - low
     - The README states the +FS input and what the settle testbench holds.
     - The README.
