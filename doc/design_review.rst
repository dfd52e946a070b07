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
     - Demagnification of six, each mirror and standing-current unit on its own poly foot.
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
       units, so the corner models no longer shift them apart. The random part is held
       within 17 nA at three sigma (row R12 below).
     - imbalance bench, project row ``demagnifier_imbalance``; baseline bench, project
       row ``wakeup_mismatch`` with eight fixed-seed samples at tt, ss_hot and ff_hot

Review of the revision
----------------------

The revision after the first cut changed three rules of the plan, and a review of it
found five more faults. Rows R10 to R14 follow that review's numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - A baseline taken from a filtered reference carries that reference's error at FS
       release, and a copy divider mismatches the slow string by about 1 mV sigma.
     - blocks wake-up
     - The copy divider is 32 repeated units of the slow string, and its bypasses are two
       switches in series with a guarded middle node. The held error turned out to reach
       SHOUT only through a move of vref_sh after the shaper's hold opens; the spread of
       the single slow unit (about 2 mV) still stands.
     - wakeup and baseline benches (``vref_sh_held_error_mv``,
       ``vref_sh_released_error_mv`` and the same for vref_csa), project row
       ``wakeup_mismatch``
   * - R11
     - A loaded gain of 500 leaves 3.6% of the charge on 10 pF and 6.4% on 20 pF.
     - erodes ENC and the bare-part reading
     - A common-source PMOS driver inside bs_csa after the folded cascode.
     - charge bench (``gain_0p_mv_fc``, ``gain_10p_mv_fc``, ``gain_20p_mv_fc``,
       ``loss_10p_pct``, ``loss_20p_pct``), project row ``charge_kept_20p``
   * - R12
     - The demagnifier's imbalance decays with R2 C2, longest at ss_hot, and mismatch ran
       only at tt.
     - blocks wake-up at ss_hot
     - Standing currents from degenerated nbias units, sized to hold the imbalance within
       17 nA at three sigma; wake-up mismatch samples at tt, ss_hot and ff_hot.
     - imbalance bench, project row ``demagnifier_imbalance`` (30 samples at three
       corners); project row ``wakeup_mismatch``
   * - R13
     - The worst-corner noise budget did not add up (about 410 e needed at the worst
       corner).
     - erodes ENC margin
     - Four bias cores in parallel, degenerated demagnifier units, a larger shaper pair
       with Cc 24 pF and CL 24 pF. The noise bench splits the ENC by band and by block
       from the per-device integrated noise. The aim of 410 e is not reached.
     - noise bench (``enc_band_*_e``, ``enc_block_*_e``, ``enc_device_*_e``), tests of
       the noise arithmetic
   * - R14
     - A source follower between csa_out and R1 has no headroom at ss_cold.
     - blocks INL and range at ss_cold
     - The second stage is a common-source PMOS driver inside bs_csa, and the loop is
       checked at 0, 1, 10 and 20 pF.
     - linearity bench at ss_cold; stability bench at four strip values

Findings of the first-cut runs
------------------------------

Runs of the first landed channel (schematic) gave six findings. Rows F1 to F6 keep their
order.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ENC 731 e at tt and 812 e at ss_hot, from bias flicker at SHOUT, a noisy
       demagnifier and the output stage's floor above 1 MHz.
     - blocks ENC
     - As R13.
     - noise bench at every corner
   * - F2
     - The review table said the demagnifier mirror was degenerated in strong inversion;
       the netlist had its sources on vss.
     - wrong record
     - Every demagnifier unit and standing-current unit stands on its own poly foot,
       and row 3 above now matches the netlist.
     - noise bench (``enc_device_shaper_out_e``); imbalance bench
   * - F3
     - The CSA's open-loop gain of about 125 at signal frequencies left 13% of the
       charge on 20 pF.
     - erodes ENC and the bare-part reading
     - As R11.
     - charge bench, project rows ``charge_kept_20p`` and ``inject_no_strip``
   * - F4
     - Wake-up with mismatch at ff_hot: five of eight samples missed 10 us.
     - blocks wake-up
     - Guarded reference bypasses, the sink-gate boost of the CSA and the shaper's
       precharge changes (see the design notes).
     - baseline bench, project row ``wakeup_mismatch``
   * - F5
     - Gain and peaking sat 2.2% inside their windows, and extraction moves both.
     - erodes gain and peaking margin
     - Cf, the shaper units, R1 and Rp were re-centred on the extracted chain.
     - pulse bench, eight samples at every corner, extracted
   * - F6
     - 1-MIP steps at Cd = 0, 1 and 10 pF show no overshoot.
     - none
     - No action.
     - stability bench at 0, 1, 10 and 20 pF
   * - F7
     - Peaking 2.55 us at ff, passives high, 70 C, 1.89 V: TS = 0 sat high; common-gate
       VSD shrank with VDD.
     - misses peaking
     - Folded cascode under the common-gate device; RC recentred; TS step 3/8.
     - pulse bench at the crossings
