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
