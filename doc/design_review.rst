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
