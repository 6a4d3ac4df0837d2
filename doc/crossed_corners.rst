Crossed corners
===============

The sign-off configuration judges every row at four corners (tt, ss_hot,
ss_cold and ff_cold), where process, passives, supply and temperature move
together. The specification's ranges also allow them to cross, so each block's
shortest testbench is run once more at seven crossings before the corners count
as closed. These runs are not part of CI.

Running the crossings
---------------------

You run every crossing with::

    make crossed

The target runs five testbenches at seven crossings, two ngspice processes at a
time, and then rewrites the tables below from the results. Each run is one
``signoff sim`` of ``crossed/cotter_crossed.toml`` with ``--samples 0``, and you
can repeat one of them alone, for example::

    signoff sim crossed/cotter_crossed.toml settle --corner ss_fast_rc --samples 0

The configuration includes ``signoff/cotter.toml``, so the testbenches, rows and
limits are exactly those of the sign-off, and only the corners are added. It is
kept out of ``signoff/`` because CI runs every configuration there. Each run's
deck, log and figures are kept in ``build/crossed/BENCH/CROSSING/``, with the
sign-off's own verdict in ``build/crossed/BENCH/CROSSING.log``. A run is not
repeated while its log exists, so delete ``build/crossed`` to run everything
again.

The whole target took 132 minutes of CPU time (66.8 minutes of wall time on
two lanes) on this machine. Each comparator run takes about 9 minutes, each
settle run about 5, each loops run about 3, and the noise and startup runs a few
seconds.

Testbenches
-----------

.. list-table::
   :header-rows: 1
   :widths: 12 30 40

   * - Testbench
     - Blocks
     - Rows
   * - loops
     - ota, boost_n, boost_p, cmfb, comparator preamplifier
     - ota_pm, boost_n_pm, boost_p_pm, cmfb_pm, preamp_pm, x_window, swing_margin
   * - startup
     - bias_gen
     - bias_startup
   * - noise
     - sampling network and OTA
     - snr_estimate
   * - settle
     - sha_core, clock_gen, bootstrap
     - settle, clock_order, nonoverlap, steer_lag, steer_lag_max, cm_lead, cm_lead_max
   * - comparator
     - comparator, level_up, level_down
     - comparator_sign

The top, memory and sampling testbenches are left out of this pass because a
single run of each takes too long. The mismatch rows (comparator_sign_mismatch)
are left out too, because ``--samples 0`` runs the nominal circuit only.

Crossings
---------

Each crossing takes dvdd from the same end of its range as vdd: 1.08 V with
3.0 V, 1.2 V with 3.3 V and 1.32 V with 3.6 V. Both supplies come from the same
kind of regulator, so a stress that lowers one is taken to lower the other. The
clock gates on dvdd then slow down or speed up together with the analog blocks
on vdd. Resistors and capacitors are typical unless named. The design has
no HBT, so the HBT corner is left typical.

ss_cold_typ
   Slow transistors at 3.0 V and -40 C with typical passives. It separates the
   transistors' share of the ss_cold misses from that of the wcs passives.

ff_hot_low
   Fast transistors at 3.0 V and 85 C. Hot fast devices at the low supply test
   the headroom rows with a low threshold but a low mobility.

tt_hot_high
   Typical transistors at 3.6 V and 85 C, the highest supply with the hottest
   devices.

sf_nom and fs_nom
   The skewed process corners at 3.3 V and 27 C. These unbalance NMOS against
   PMOS, which moves the bias points, the cascode margins and the clock edges
   that a fast NMOS and a slow PMOS (or the reverse) drive.

ss_fast_rc
   Slow transistors with bcs resistors and capacitors, at 3.0 V and 85 C. The
   low supply and the heat are where the slow transistors already fare worst
   (settle, x_window, swing_margin and snr_estimate are all lowest at ss_hot),
   and the small bcs capacitors raise kT/C noise and lighten the loads that set
   the phase margins.

ff_slow_rc
   Fast transistors with wcs resistors and capacitors, at 3.6 V and -40 C. The
   fast devices at the high supply and in the cold give the shortest gate delays
   (cm_lead and clock_order are smallest at ff_cold) and the highest loop gains
   (boost_n_pm and preamp_pm are lowest at ff_cold), while the large wcs
   capacitors slow the edges that the switches and their RC loads set.

Results
-------

All figures are from the schematics with their estimated wire loads, because no
layout is drawn yet. A figure in bold misses its limit.

.. crossed table start

The figures below were simulated until 2026-12-21 from the schematics, benches and rows of commit 0789629 (comparator, loops, noise, startup) and commit 094262d (settle) and commit 39f33b9 (comparator).

.. list-table:: Crossings
   :header-rows: 1
   :widths: 14 8 8 8 10 14

   * - Crossing
     - Process
     - vdd (V)
     - dvdd (V)
     - Temperature (C)
     - Resistors/capacitors
   * - ss_cold_typ
     - ss
     - 3.0
     - 1.08
     - -40
     - typ/typ
   * - ff_hot_low
     - ff
     - 3.0
     - 1.08
     - 85
     - typ/typ
   * - tt_hot_high
     - tt
     - 3.6
     - 1.32
     - 85
     - typ/typ
   * - sf_nom
     - sf
     - 3.3
     - 1.20
     - 27
     - typ/typ
   * - fs_nom
     - fs
     - 3.3
     - 1.20
     - 27
     - typ/typ
   * - ss_fast_rc
     - ss
     - 3.0
     - 1.08
     - 85
     - bcs/bcs
   * - ff_slow_rc
     - ff
     - 3.6
     - 1.32
     - -40
     - wcs/wcs

.. list-table:: Figures by crossing (misses in bold)
   :header-rows: 1
   :widths: 14 10 8 8 8 8 8 8 8

   * - Row
     - Limit
     - ss_cold_typ
     - ff_hot_low
     - tt_hot_high
     - sf_nom
     - fs_nom
     - ss_fast_rc
     - ff_slow_rc
   * - settle
     - at most 8 ns
     - 3.903
     - 4.51
     - 4.052
     - 3.949
     - 4.019
     - **8.818 miss**
     - 3.471
   * - ota_pm
     - at least 60 deg
     - 79.5
     - 81.13
     - 82.17
     - 82.84
     - 82.67
     - 78.73
     - 84.9
   * - boost_n_pm
     - at least 45 deg
     - 59.73
     - 59.05
     - 59.2
     - 59.58
     - 58.67
     - 64.24
     - 58.29
   * - boost_p_pm
     - at least 45 deg
     - 80.22
     - 80.63
     - 79.95
     - 79.87
     - 80.2
     - 81.95
     - 79.09
   * - cmfb_pm
     - at least 45 deg
     - 87.16
     - 88.51
     - 88.76
     - 89.04
     - 88.81
     - 87.02
     - 90.78
   * - preamp_pm
     - at least 45 deg
     - 76.56
     - 74.97
     - 75.18
     - 75.31
     - 75.18
     - 74.93
     - 77.55
   * - bias_startup
     - at most 2 us
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.001
   * - snr_estimate
     - at least 62 dB
     - 67.57
     - 65.67
     - 65.73
     - 66.61
     - 66.51
     - 65.19
     - 68.1
   * - x_window
     - at least 100 mV
     - 278.1
     - **21.78 miss**
     - **46.6 miss**
     - 178.7
     - 141
     - **75.24 miss**
     - 199.7
   * - swing_margin
     - at least 150 mV
     - 233.3
     - 169.1
     - 225
     - 229.6
     - 202.8
     - **-66.76 miss**
     - 193.1
   * - clock_order
     - at least 200 ps
     - 331.4
     - 344
     - 309.3
     - 282.7
     - 323
     - 398.3
     - 233.4
   * - nonoverlap
     - at least 300 ps
     - 623.7
     - 733.8
     - 662.1
     - 614.8
     - 631.8
     - 906.6
     - 419.6
   * - steer_lag
     - at least 100 ps
     - 201.7
     - 228.8
     - 218
     - 184.3
     - 209.4
     - 280.3
     - 116.9
   * - steer_lag_max
     - at most 300 ps
     - 202.1
     - 229.1
     - 218
     - 184.7
     - 210.3
     - 280.8
     - 117.1
   * - cm_lead
     - at least 100 ps
     - 213.2
     - 229.6
     - 197.5
     - 195.2
     - 193.1
     - 292.3
     - 121.2
   * - cm_lead_max
     - at most 300 ps
     - 213.6
     - 230.1
     - 197.9
     - 195.6
     - 193.2
     - 292.8
     - 121.4
   * - comparator_sign
     - at most 0
     - **1 miss**
     - **2 miss**
     - **2 miss**
     - **3 miss**
     - **1 miss**
     - **3 miss**
     - **1 miss**

.. crossed table end

Misses
------

Every crossing misses at least one row. comparator_sign, which already misses
at the locked corners and stands in ``signoff/pending``, misses here too, and
the headroom rows x_window and swing_margin, met at every locked corner, miss at
three crossings. The settle testbench was rerun at every crossing with the
testbenches' next stage at 0.8 V, and the comparator at ff_hot_low once its
probe ran past both divider parities. The other testbenches were not rerun.

Headroom of the OTA
   x_window misses at ff_hot_low (21.8 mV), tt_hot_high (46.6 mV) and
   ss_fast_rc (75.2 mV) against 100 mV. In each case the input pair's own
   margin (``sat_in_mv`` in the loops log) sets it, against 278 mV at
   ss_cold_typ. The locked corners never put a low threshold and heat
   together, but at these crossings the input devices' VGS is small, so their
   source rises toward the cascode node that the NMOS booster holds at vrefn.
   The bias generator's vcm also falls from 1.80 V at ss_cold_typ to 1.56 V at
   ff_hot_low and 1.71 V at tt_hot_high. This is the region of fault B7
   (vrefn derived from vcm).

   swing_margin misses at ss_fast_rc (-66.8 mV against 150 mV). There vcm falls
   to 1.52 V while vcmx stays at 1.79 V (in every other run vcmx sits 15 to
   40 mV below vcm), so the output common mode sits about 270 mV below x and the
   NMOS cascodes keep only 183 mV of the 250 mV swing. Both references are
   VGS multipliers under a resistor drop in bias_gen, and why the vcm branch
   alone moves with the bcs resistors is not traced.

Hold settling
   With the next stage at 0.8 V the hold settles within 8 ns at every crossing
   but ss_fast_rc (8.8 ns), where the slow transistors meet fast resistors and
   vcm falls to 1.52 V. Before that change it missed at ss_cold_typ (11.6 ns)
   and ss_fast_rc (9.9 ns), from the same slow next stage as fault B6.

Clock edges
   Before the steering and cm drivers were widened, steer_lag_max missed at
   six crossings (323 to 474 ps) and cm_lead at ff_slow_rc (78.9 ps). With the
   wider drivers every clock row is met at every crossing.

Comparator
   comparator_sign misses at every crossing where it was measured (1 to 3
   wrong decisions). The comparator's flip point is off zero by -0.75 mV at
   tt_hot_high, -1.02 mV at sf_nom, +0.34 mV at fs_nom and -2.41 mV at
   ss_fast_rc (``cmp_threshold_uv`` in the log), so the 0.25 to 0.5 mV steps
   on one side are decided wrongly. This is fault B1.
   At ss_fast_rc the held difference also jumps by about 4 mV between frames
   (-3.8 mV where +0.5 mV was set), because the holds do not settle there.

   Two of these runs do not test what the row means:

   - At ss_cold_typ the testbench read the balance with no extra input as
     -20.5 mV, so the steps were centred about 20 mV off the true balance. Only
     one of the ten decisions (-1.28 mV, decided above) had a small input, so
     its count of 1 says little.
   - At ff_hot_low the testbench first stopped with an ngspice error before
     any decision, because the clock divider started in the other parity and
     the probe ended before the strobe. The probe now runs to 250 ns, and the
     rerun at commit 39f33b9 made 2 wrong decisions of 8.
