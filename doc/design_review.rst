Design review
=============

The plan was reviewed before any design work, and a second reading of the plan found four
more cases. Each row gives the failing case, its severity, the fix and the bench or test
that covers it. Benches are the decks of ``signoff/bugle_strip.toml``; a figure named
there is printed at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rf as a 0.3 to 1 GOhm linear MOS saturates at 22 to 99 pA, below the 100 pA
       leakage, so csa_out rails at ss_cold.
     - blocks every row
     - Rf is set by its saturation current, I_F of 380 to 580 pA from a replica at every
       corner.
     - noise bench prints ``csa_out_op_v`` and ``in_op_v`` at every corner; wakeup bench
   * - 2
     - A demagnified R2 with N = 10 on a one-stage shaper cannot source 20 uA into
       24 kOhm: gain 0.77 to 0.96 mV/fC and 7% INL at 100 MIPs.
     - blocks gain, INL
     - Two-stage shaper OTA with a class-A output, N of 4, mirror at 10 uA or more.
     - linearity bench (``inl_pct``), pulse bench at 100 MIPs
   * - 3
     - A plain demagnifier mirror is noisier than the resistor it replaces.
     - erodes ENC
     - Degenerated mirror in strong inversion.
     - noise bench (``enc_e``)
   * - 4
     - The shaper OTA's white noise reaches SHOUT up to its unity-gain frequency.
     - blocks ENC
     - OTA band-limited by its compensation; .noise integrated to 100 MHz.
     - noise bench
   * - 5
     - The CSA's output resistance adds to R1, so the gain lands near 1.0 mV/fC at ss_hot.
     - blocks gain at ss
     - R1 is cut to suit, and the pulse bench sets the final values.
     - pulse bench with 8 mismatch samples at every corner
   * - 6
     - The bias filters freeze their error when FS falls.
     - blocks wake-up
     - Every filter capacitor is driven from a low impedance during FS.
     - wakeup bench (``vref_sh_error_mv``, ``vref_csa_error_mv``), startup bench
   * - 7
     - A test charge of Cinj VCAL carries the MIM's absolute tolerance of 13%.
     - blocks test injection
     - Charge-mode injector: ICAL/100 gated by TE into node N, coupled through Cinj.
     - inject bench at every corner
   * - 8
     - Folding sinks at a 0.33 V folding node run at high gm/ID and are noisy.
     - erodes ENC
     - csa_out idles 0.3 V above IN through a poly level shift in the Rf return, so the
       sinks get 0.25 V of degeneration.
     - noise bench
   * - 9
     - The CPU time of the benches was underestimated.
     - erodes CI time
     - Planted faults aim at rows without samples; run times are recorded.
     - README run-time table
   * - 10
     - The tester reads the peaking time from TE rise to the BUF peak, which runs about
       0.14 us later than the impulse reading at SHOUT. A part with RC at 0.87 of nominal
       reads 1.66 us at TS = 0, keeps TS = 0 and peaks at 1.52 us. The benches also chose
       TS again at each temperature.
     - ships parts below the peaking limit
     - TS is picked once at 27 C from the tester's own reading, a 10-MIP test injection
       from TE rise to the BUF peak, with TS = 1 below 1.85 us, and held at every
       temperature. With this threshold the pick flips near RC of 0.96 at tt, where the
       TS = 0 peaking of 1.74 to 1.88 us scales to about 1.67 us at the least (an
       estimate, not a run). A case at a chosen RC is not built yet and is listed as
       pending.
     - pulse, linearity, noise, wakeup, chain and inject benches (``ts_reading_us``,
       ``ts_setting``); the figures script refuses a reading outside 0.5 to 5.5 us
   * - 11
     - Each 10-MIP test injection lowers node N by about 75 mV and nothing restores it
       between pulses, so a tester that repeats injections sees the charge collapse.
     - blocks test injection
     - FS resets N to the dump level. Before each TE pulse the tester raises FS for 2 us
       and waits 15 us.
     - inject bench: 25 injections of 10 MIPs in one on-period, then one of 1 MIP, each
       against a bench hit, at every corner
   * - 12
     - The CSA loop gain rises 3.3 and 4.4 times at Cd = 1 pF and with no strip, so a
       CSA that just meets 45 degrees at 10 pF oscillates on the tester.
     - blocks test mode
     - The CSA's phase margin is held at 45 degrees at Cd = 1 pF and with no strip, and a
       10-MIP test injection with no strip is compared with the same on the strip. The
       bare part reads 6 to 9.9% high over the corners, which uses most of the 10% of the
       project row.
     - stability bench, project rows ``csa_phase_margin_small_strip`` and
       ``inject_no_strip`` at every corner
   * - 13
     - A random imbalance of the demagnifier's cancelled standing current leaves a
       baseline step after FS that decays with R2 C2, and no wake-up run had mismatch.
     - blocks wake-up
     - The ratioed devices of the demagnifier and its cancelling source are repeated
       units, so the corner models no longer shift them apart. A budget for the random
       part is not set yet and is listed as pending.
     - wakeup bench, project row ``wakeup_mismatch`` with eight fixed-seed samples at tt
