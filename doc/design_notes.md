# Design notes

Design failures met while building the channel, each with its cause and the fix. The
figures come from the block benches that were run while designing (schematic, ideal
sources around the block) unless a note names a bench of `signoff/bugle_strip.toml`.

## Kit

- **pfet_01v8 threshold near 1 V.** Long and wide pfet_01v8 devices show |Vth| of 0.9 to
  1.05 V in the kit's continuous models, rising with finger width, and about 0.65 V at
  L = 0.15 um. At ss_cold the PMOS input pair needs a VSG of about 1.16 V, so IN cannot idle
  at the planned 0.6 V with 1.71 V of supply. We moved vref_csa to 0.33 V and vref_sh to
  1.0 V, and size every device with fingers of about 1 um (nf = W), which more than doubles
  the current of a wide single finger at the same VSG.
- **Switch dead band.** A minimum transmission gate reaches 33 kOhm at 0.9 V at ss_cold,
  because neither device has enough gate drive there. Switches that carry signal are kept
  below 0.7 V or above 1.1 V, or made wide.
- **Inline comments.** A `*` after a device on its line is read as a parameter by ngspice.
  Inline notes use `$`.
- **Long devices.** nfet_01v8 at L = 20 um and above falls outside the model bins or fails
  the operating point at ss. Long resistors of weak-inversion MOS are stacks of shorter
  devices.
- **Pseudo-resistors.** ngspice puts 1 pS of gmin on every junction, so a MOS resistor of
  hundreds of GOhm shows volt-level offsets in simulation. The filters use triode MOS chains
  of 10 to 36 MOhm instead.
- **Trapezoidal ringing.** Long transients read currents at drain sources with 0.2 to 2%
  of false error under trapezoidal integration. The start-up bench of the bias block uses
  Gear integration.

## Benches

- **Comparison in the control language.** `let x = a < b` is not an expression in
  ngspice's control language and left the TS pick undefined. The decks use `lt`.
- **Tail of a previous hit.** The inject bench first read its 1-MIP bench hit 16 us after a
  10-MIP hit, whose tail moved the 1-MIP reference by about 2%. The 1-MIP bench hit now
  comes first.
- **A pick without a pulse.** While a block did not yet pulse, the TS pick read the end of
  its window and chose TS = 0. The figures script now refuses a reading outside 0.5 to
  5.5 us, so such a run gives no figure.

## CSA

- **Folding sinks in triode.** With csa_out idling 10 mV above IN at 0.34 V, the folding
  nodes sat at 0.18 V, the sinks were half in triode, and the block alone gave 650 e.
  Rf now returns to csa_out through a 100 kOhm poly level shift at 3 uA, so csa_out
  idles 0.3 V above IN and the sinks get 0.25 V of poly degeneration.
- **Shift current noise.** The 3 uA of the level shift first came from nbias units and
  added about 110 e. It now comes from a degenerated sink, with a matched dummy on the
  mirror side so the load mirror stays 1:1.
- **I_F over corners.** Mirrors of different L track differently with temperature, and
  I_F spread four times over the corners. The replica uses stacks of one finger of the
  same geometry.
- **Long replica.** A stack at L = 40 um fell outside the model bins; it became ten
  devices of L = 4 um, later 0.5 um.
- **Cascode current.** Sinks and tail matched only through their VDS, so the cascode
  branch ran from 3.7 to 17 uA over corners. The sinks now take their own 1/21 reference.
- **Phase margin without a strip.** At Cd = 0 the margin was 25 to 42 degrees, set by the
  folding poles. A 2 pF MIM with 1.6 kOhm in series across the output brings it above 60.
- **Rf gate at power-up.** At 0.5 nA the replica took tens of microseconds to lift the
  Rf gate, so a short-channel copy precharges it while FS is high. It first landed 40 mV
  high; a wider copy lands about 10 mV high.
- **Reference noise.** The bias filter leaves 13 nV/rtHz on vref_csa at 100 kHz, several
  times the input pair's own noise. The pair gate now sees vref_csa through about
  500 MOhm of weak-inversion MOS and 20 pF, bypassed while FS is high. A first version
  hung four devices and 0.24 pF on the Rf gate, which slowed the replica after FS so much
  that the SHOUT baseline sagged by 1 mV for 20 us. Two devices fix it.

## Shaper

- **Sign of the demagnifier.** A single mirror from Rp to the summing node inverts the
  current, so R2 came out negative and the loop latched at DC. The feedback now runs
  through a PMOS common-gate input, a PMOS copy and an NMOS output mirror of 1/4.
- **Baseline and FS.** With the mirror input at a low node, Rp carried DC and shorting it
  during FS moved the baseline by 0.7 V. A flipped voltage follower holds the mirror input
  at the baseline (about 1.25 V), and Rp carries no DC.
- **Power of the demagnifier.** A 20 uA class-A demagnifier gave five times the noise of a
  plain R2 and broke the current budget. The follower is class AB, 1.25 uA standing.
- **Filters on mirror gates.** 1 MOhm poly filters added more noise below their corner
  than they removed, and MOS pseudo-resistors left the operating point undefined. Both
  were removed.
- **Common-gate well.** In its own well, the common-gate device's well diode was forward
  biased while PE was low (231 uA). Its body goes to vdd and its gate to the PE complement.
- **TS by capacitance.** Resistor segments would put signal switches in the dead band, so
  TS switches more C1 and C2 in at the summing node, which sits still. The step was first
  a third rather than 31%, for the OTA's fixed delay; it is now three eighths (see the
  peaking time at the passives-high crossings).
- **Output noise floor.** The output stage's floor of 21 to 27 nV/rtHz up to 100 MHz is
  held by an 8 pF load capacitor.
- **SHOUT latched after FS.** The output mirror can only sink from the summing node, so
  SHOUT ran to vdd after FS. During FS the summing node is held at vref_sh, the output
  stage is off and SHOUT is tied to the baseline node through 5 kOhm.

## Bias

- **Slew of the loads.** 5 uA into 5 to 6 pF of gates settled in over 2 us. The output
  branches run four times their current for 0.6 us after PE rises.
- **Chain nodes.** The inner nodes of the MOS filter chains started at a rail and dumped
  charge after FS (up to 100 mV). Every fourth node is driven while FS is high.
- **Zero-current state.** The operating point at ff_hot found the zero-current state of
  the beta multiplier; a 0.1 uA bleed keeps the start-up active.
- **Leaky pull-ups.** Separate pull-ups on the filtered outputs leaked 0.7 nA at ff_hot and
  moved pbias by 7 mV. pbias is tied to vdd through half of its bypass while PE is low.

## Whole channel

- **References dragged during FS.** In the first whole-channel run the CSA and both
  references swung with a period near 1 us during FS, and csa_out ran to 1.4 V after
  FS fell. The shaper's summing node, held at vref_sh during FS, drew 30 to 40 pF of
  charge from a divider tap of 40 kOhm shared with vref_csa. A copy of the divider at
  16 times the current now drives vref_sh and vref_csa while FS is high, and vref_sh
  carries 20 pF more against the charge of the hold switch.
- **R1 shorted onto the CSA.** Shorting all of R1 during FS put C1 directly on csa_out,
  which the CSA could not settle. The last 10 kOhm of R1 stays in series.
- **FS of 2 us.** With the whole channel loading the references, 2 us was not enough for
  the references to settle before the filters froze them. FS is now held for 3 us after
  PE rises; the bias still starts in about 1 us.
- **Replica current in the vref_csa filter.** The Rf replica puts 0.5 nA into vref_csa,
  which dropped 5 mV across the 10 MOhm filter and drifted for 50 us after FS. With the
  pair gate filtered in the CSA, the bias keeps one 0.8 MOhm section on vref_csa.
- **nbias step at FS fall.** Devices on nbias whose channels switched off or on with FS (a
  boost stack in the CSA, the boost and the class-A sink of the shaper) moved nbias by
  11 mV when FS fell, and the filter took 50 us to recover. They are now steered to vdd
  instead of switched off.
- **Start-up probe ringing.** The start-up bench read the PMOS unit current with 5 to 8%
  of alternating error at ss_cold and ff_hot under trapezoidal integration. The bench
  uses Gear integration.
- **Steady-state pulses.** The pulse bench first hit at 14 us after PE, on the tail of the
  wake-up, and its 1-MIP gain spread 9% below the 100-MIP gain over mismatch samples.
  Its hits now start 39 us after PE.
- **Gain below 1 mV/fC at ss_hot.** With C2 at 7.71 pF, mismatch samples of the pulse bench
  read 0.98 mV/fC at ss_hot (and about 1.13 at tt). C2 is now 7.4 pF and Rp 54.6 kOhm, so
  R2 C2 is unchanged; the pulse bench at ss_hot then read at least 1.020 mV/fC over its
  eight samples.
- **Injector mirror off by 6% at the process corners.** The inject bench read the test
  charge 8.3% low at ss_cold and 3% high at ff_hot, at 10 MIPs. The sink carried 181 nA at
  ss_cold against 192 nA at tt, with equal drain and gate voltages: the kit's corner models
  shift one instance of nf = 100 differently from one of nf = 1 (a check of the two
  alone gave -5.8% at ss, 0 at tt and +5.5% at ff). The diode is now ten instances of the
  sink's own unit, each with m = 10; the inject bench then read at most 2.5% at tt, 2.7%
  at ss_cold and 4.5% at ff_hot.

## Wake-up

The first channel missed 10 us at ff_hot and ff_cold and in two of its eight mismatch
samples at tt, and the attempts below were made on it. The baseline, not the gain, sets
every late figure. The final design meets the row on the schematic (5.4 to 7.5 us) and
misses it on the extracted core at ss_cold and ss_hot (12.35 and 12.2 us).

- **Attempt 1, repeated units in the demagnifier.** The corner models shift an instance
  of many fingers by 2 to 3% against one finger (a check of nf = 8 and nf = 32 against
  nf = 1 gave +3.1% and +2.4% at ss, -2.1% and -1.3% at ff). The devices compared in the
  demagnifier and its cancelling source are now repeated units. The wakeup bench at
  ss_cold did not move (11.7 us), so this was not the cause there, but the change stays.
- **Attempt 2, C1 left off its final charge.** At ss_cold the CSA settles late in FS, and
  the current that charges C1 pulled vref_sh 24 mV low at 2.8 us through the fast divider.
  With 10 kOhm left of R1, C1 still lagged csa_out and X by about 7 mV when FS fell, and
  that charge came out as a 14 mV positive pulse at SHOUT 2 us later. The fast divider
  now runs at 32 times the slow one, the vref_sh bypass is twice as wide, and 3 kOhm of
  R1 is left during FS. The wakeup bench then read 7.5 us at ss_cold (from 11.7) and
  3.2 us at ss_hot, but 9.2 us at tt (from 3.2) and 13.2 us at ff_hot (from 11.8): the
  old lag of C1 had partly cancelled the negative tail below.
- **Attempt 3, the CSA at FS release.** Runs of the quiet wake-up alone (debug decks, tt,
  schematic) split the remaining tail into two parts of about 0.5 mV each at 10 us. With
  the detector leakage set to zero the tail stayed. Ideal sources in place of vref_csa,
  vref_sh, pbias and nbias, or of the Rf gate, did not remove it. The level shift read
  1.9 mV low during FS, because the precharge and return currents of the Rf gate, both
  boosted about tenfold during FS, differ there by some 19 nA, and the step that follows
  FS lands across Rf. Moving the precharge source and the return sink to vref_csa removed
  that step, but the baseline at 10 us did not improve (-1.06 mV against -1.02 mV).
  Switching the precharge off after FS, with no return, left the operating point of the
  channel in a dead state. Neither variant was kept.
- **The leakage takeover.** During FS the reset switch carries the detector leakage, and
  Rf carries none. After FS, Rf must build about 6 mV across itself to carry 100 pA, and
  until it does the leakage integrates on Cf. The CR-RC turns that ramp into a baseline
  offset of about I_leak times the gain times R2 C2 over 0.37, or 0.7 mV, which decays
  with Cf U_T / I_F, some 40 us. With the leakage on, the baseline at 10 us was 0.45 mV
  lower than with it off (tt, schematic). Every other error at FS release must therefore
  stay below about 0.5 mV.

## Test mode

- **A bare part reads high.** A 10-MIP test injection with no strip bonded gives a pulse
  6 to 9.9% larger than on the 10 pF strip, and about 0.1 us earlier (stability bench,
  every corner, schematic). The loop stays stable (phase margin 63 to 77 degrees). The
  likely cause is the CSA's closed-loop output resistance, which adds to R1 and falls as
  the loop gain rises with the feedback factor; no run has split it out yet. The project
  row holds the difference within 10%, so a tester that calibrates on bare parts must
  allow for it.

## Noise revision

The first channel read 731 e at tt and 812 e at ss_hot (noise bench, schematic). The bench
now splits the ENC into three bands and by block from the per-device integrated noise,
which showed where it came from.

- **Bias flicker at SHOUT.** The SHOUT level and the current left at X followed the bias
  currents, so the flicker of the bias core reached SHOUT with the DC gain R2. The bias now
  runs four cores in parallel with paired output diodes, and the demagnifier's standing
  currents are poly-degenerated nbias units. The bias share fell from 391 e to about 90 e
  at tt. Larger filter capacitors on pbias and nbias were tried as well and removed again,
  because they slowed the wake-up more than they cut the noise.
- **Demagnifier noise.** The undegenerated output mirror gave more than the noise of a
  plain R2. A demagnification of six with an add source, each unit on its own poly foot,
  brought the shaper share from 467 e to about 370 e at tt.
- **Where it stood.** With the CSA driver in, the noise bench read 498 e at tt and 544 e
  at ss_hot (schematic), before the shaper changes below. The final design reads 394 to
  486 e over the corners on the schematic and 423 to 519 e on the extracted core. The two pair devices of the CSA (181 and 173 e), the shaper pair
  (149 and 129 e) and R1 (136 e) lead. The band above 1 MHz (264 e at tt) scales with Cc
  and CL of the shaper OTA: Cc of 32 pF and CL of 24 pF gave 452 e at tt but slowed the
  wake-up at ss_hot, so they were not kept.

## Charge on the strip

- **Loaded gain of the CSA.** The folded cascode drove R1 directly, so its gain in the
  signal band was about gm R1, or 125, and the 10-MIP peak was 13% lower on 20 pF than with
  no strip. A common-source PMOS driver after the folded cascode lifts the loaded gain.
  The charge bench then reads a loss of -1.3 to 0.6% on 20 pF over the five corners
  (schematic). The loop drives R1 through 8 kOhm of poly in series, which keeps the
  peaking time that the shaper was sized for, and that resistor is shorted while FS is
  high so that C1 follows the driver.
- **Margin at small strips.** A nulling resistor of 2.8 kOhm with a 6 pF Miller capacitor
  holds the phase margin above 60 degrees at Cd = 1 pF on the schematic.

## CSA wake-up at the slow corners

The driver stage first made the wake-up worse at the slow corners: 16.8 us at ss_cold
with a late gain error of 24 to 30%, and 14.6 us at ss_hot (wakeup bench, schematic).

- **Sink gates at power-up.** One pbias unit took 1.2 us to lift the 9 pF of folding-sink
  gates at ss_cold. Until then stage1 sat above vdd, kicked through Cc when the shaper's
  X came up, the driver sink pulled drive to 0 V and dragged IN to 0.09 V through the
  reset switch and the level shift. The loop recovered near 3.3 us, overshot, and left
  the shift capacitor charged past its level, so C1 of the shaper was left 39 mV off its
  final charge at the FS fall. Four copies of the sink reference now join the sink gate
  while FS is high and keep running on their own diodes afterwards, so pbias and the gate
  see no step. The wakeup bench went to 8.3 us at ss_cold and 5.4 us at ss_hot. The
  copies cost 36 uW.
- **Scaled boost diode.** A single boost diode on one resistor of half length held the
  sink gate 3.7 mV off during FS, because the resistor ends do not scale. The boost is
  built from repeated units.
- **Shift capacitor.** At 1 pF the FS loop rang on a 20 pF strip with a period near
  1.2 us and left the shift node 0.26 V above IN, which Rf at I_F takes hundreds of
  microseconds to pull back. The 2 pF stays.
- **Reset dummy.** Once the CSA settled, the FS edge stepped drive by +0.8 mV at tt and
  +1.5 mV at ff_cold, since most of the switch charge lands on the strip side. A dummy as
  wide as the switch brings the tt step to zero.
- **Shift drop during FS.** The boosted precharge current of the Rf gate exceeded its
  return by 20 to 100 nA, so the shift dropped less during FS and drive still had to rise
  6 to 18 mV through Cf after FS, fed by the leakage. A return sink an eighth wider than
  its diode removes most of it. The wakeup bench then read 3.79, 9.54, 6.67, 7.50 and
  3.19 us (tt, ss_cold, ss_hot, ff_cold, ff_hot, schematic, with the bias and shaper of
  that time).

## References at the FS release

- **Own taps made it worse.** Driving vref_sh and vref_csa from their own divider taps
  during FS, in place of the fast copy divider, and also moving the PMOS wells to the tap,
  and splitting the divider in two tables, each slowed the wake-up. All three were
  reverted, and the wakeup and baseline benches now print each reference's error held at
  the end of FS and after the release.
- **Leakage at ff_hot.** vref_sh sits 15 to 17 mV high at the end of FS at ff_hot (baseline
  bench, eight samples, schematic). The cause is the leakage of the off bypass of the copy
  divider, whose gate is at 0 V after FS, through the 36 MOhm filter chain.
- **Baseline error at 10 us by cause, earlier netlist.** Each cause was switched off alone
  in debug copies of the baseline bench (schematic, own-tap variant of the bias, nominal),
  and the table holds the change of the baseline at 10 us. The sum exceeded the 1 mV at
  every corner.

| cause at 10 us | tt | ss_hot | ff_hot |
|---|---|---|---|
| leakage takeover, with the junctions on IN | -0.46 mV | -0.50 mV | -0.55 mV |
| imbalance of the current cancelled at X | 0 | +0.01 mV | -0.25 mV |
| references at the FS release | -0.38 mV | +0.73 mV | +0.25 mV |
| switch charge and the rest | -0.21 mV | -0.64 mV | -0.40 mV |

- **Held error against the step at release.** An operating point with 0.5 nA forced
  into vref_sh moved it by 17.45 mV but SHOUT by only 0.04 mV, so the error held at the
  end of FS matters little. What reaches SHOUT is a move of vref_sh after the shaper's
  hold switch opens. Holding the bypasses 0.6 us past FS brought vref_sh within 0.2 mV
  nominally, but in mismatch samples vref_sh then stepped by up to 8 mV after the hold
  had opened and SHOUT tails reached +95 mV. The bypasses open on FS again.
- **Bypass leakage fixed.** The bypass is now two switches in series whose middle node is
  tied to the unfiltered tap after FS, with the inner switch's body on that node. The
  vref_sh error at ff_hot went from +16 mV to -0.03 mV (baseline bench, schematic).
- **Copy divider of repeated units.** The fast divider is 32 units of the slow string, so
  the taps agree within 3 uV with FS high in DC at ss_hot. The single slow unit still
  spreads vref_sh by about 2 mV over the mismatch samples.
- **Load at FS fall.** At ss_hot the shaper's hold switch still carries about 3.7 uA when
  FS falls, through about 1 kOhm of fast divider and the bypasses, which leaves vref_sh
  6 to 9.5 mV low. It is the shaper still settling, not a ratio error.
- **nbias during FS.** The shaper's precharge moved the bias node drive_n by -2.6 to
  +1.5 mV through 5 kOhm, and the FS edges put +1.5 mV behind the nbias filter, so the
  start-up bench read 2.88 us at ss_cold. Fourteen repeated output units switch in on
  drive_n during FS, the nbias bypass is 8 um wide and held for 0.6 us after FS. The
  start-up bench then read 0.98, 1.26, 1.37, 0.78 and 0.84 us (tt, ss_cold, ss_hot,
  ff_cold, ff_hot, schematic). Four permanent diode units, or six switched ones, were
  tried first and left ss_cold near 2.8 us.
- **Saving device currents.** `save @m...[id]` placed before `reset` is dropped without an
  error, and the vector keeps its operating-point value. Such saves go after `reset`.

- **Baseline error at 10 us, final design.** Debug copies of the baseline bench (final
  schematic, nominal) read SHOUT 10 us after PE against its operating point. The detector
  leakage was set to zero in one copy, and in another vref_sh and vref_csa were ideal
  sources at their final values from the start. A part is the whole run less the copy
  without it. The parts do not add up at ss_hot, where the ideal references leave a
  larger error than the real ones, so the imbalance at X and the switch charge were not
  split out of the rest. The random imbalance at X is held by the imbalance row and was
  not run in this table, and the table was not run on the extracted core, whose wake-up
  misses 10 us at ss_cold and ss_hot (rows wakeup and wakeup_mismatch in
  `signoff/pending`).

| at 10 us after PE | tt | ss_hot | ff_hot |
|---|---|---|---|
| whole run | -0.55 mV | +0.05 mV | -0.46 mV |
| with no detector leakage | -0.10 mV | +0.54 mV | -0.08 mV |
| with ideal references | -0.47 mV | +1.29 mV | -0.72 mV |
| leakage takeover (whole less no leakage) | -0.45 mV | -0.49 mV | -0.38 mV |
| references at FS release (whole less ideal) | -0.07 mV | -1.24 mV | +0.27 mV |

## Shaper wake-up and noise

- **SHOUT slew at PE rise.** Cc was held at vdd while powered down, and the follower and
  its copy (w = 8, l = 4, 0.53 uA) slewed alone through about 47 pC. Through C2 and the
  hold at X this dragged vref_sh by up to 60 mV for 2 us at ss_hot. Rz is now opened and
  comp tied to vss while PE is low, and a small boost device shares the follow gate during
  FS.
- **SHOUT approach through 4.9 kOhm.** With a larger Cc, stage1 was held only by a 1 um
  switch, so comp drifted and SHOUT sat 9 mV low at FS release, an error that stays on C2
  and decays with R2 C2. The FS path from SHOUT to the mirror input is now 1.2 kOhm and
  the stage1 hold switch 8 um.
- **Fold boost.** The fold boost put stage1 42 mV below its balance during FS, and X
  stepped by 14 mV when FS fell. It was removed.
- **Baseline dip at FS release.** A wide follower boost (W/L of 16) or four times wider FS
  switches on the mirror input dipped the baseline by 12 to 16 mV at the release. The
  boost is now W/L of 4 and the switches keep their first width. Fading the boost out
  with an RC made the wake-up worse (8.9 us at ss_hot).
- **Noise above 1 MHz.** Cc of 32 pF and CL of 24 pF cut the ENC to 438 e at tt, but the
  OTA's bandwidth halved and the peaking reached 2.62 us at ss_hot, and 100 MIPs rang on
  CL: the drive of the 37 uA class-A stage nearly cut off, the peaking read 1.3 us and the
  gain 20% high at ff_cold. Shortening R1 by 5% gained only 0.04 us. Cc is now 24 pF with
  the pair and tail at 1.5 times the current and the output stage at 55 uA, which keeps
  the first bandwidth. The noise bench then read 453 e at tt and 491 e at ss_hot, with the
  band above 1 MHz at 187 e (from 266) at tt (schematic).
- **What is left of the shaper's noise.** At ss_hot R1 gives 127 e, the demagnifier about
  170 e (xout 110 e, since its degeneration is only about 0.15 gm R at 90 nA and 0.18 V of
  headroom stops a larger resistor, and the common-gate device 75 e) and the pair 77 and
  74 e. The aim of 410 e at the worst corner is not reached.
- **The shaper alone.** A debug deck of bias, shaper and buffer with csa_out ideal at its
  level put the shaper's own wake-up at 3.3 us at ss_hot (from 5.5) and 5.5 us at tt
  (from 3.7), where a dip of about 14 mV on the mirror input at FS release leaves a tail
  of -3 mV.

## Peaking time at the passives-high crossings

- **The fault.** With fast transistors, res_high_po and the MIM capacitors high, 70 C and
  1.89 V, the pulse bench read 2.52 us at 1 MIP and 2.54 to 2.55 us at 100 MIPs (whole
  channel, CSA and shaper extracted, TS = 0 from a reading of 2.539 us). tt with the
  passives high at 70 C read 2.513 us, and ss_hot reached 2.497 us over its eight
  samples at 100 MIPs. The crossings had crossed the passives only against tt
  transistors at 1.8 V; `crossings/crossings.toml` now also crosses them against ff and
  ss transistors and at 1.71 and 1.89 V.
- **Causes.** A part with the passives high keeps TS = 0, so its peaking time rests on
  the RC alone, and TS = 0 was centred too high for it. The common-gate device's drain sat
  on follow, one VSG below vdd, so its VSD fell one for one as vdd rose: 0.331 V at 1.71 V
  and 0.182 V (gm/gds 26) at 1.89 V, ff with the passives high at 70 C (schematic
  operating point). R2 then grew with vdd when hot. A 100-MIP pulse also peaks up to
  0.11 us after a 1-MIP pulse; the shaper alone, driven by an ideal step, does the same,
  and with a plain poly R2 in place of the demagnifier it peaked at 2.311 and 2.313 us,
  so the lag is the demagnifier's, at its small standing current.
- **Fold.** The common-gate drain now reaches follow through a folded NMOS cascode, so its
  VSD is mirror_in less the cascode's bias: 0.62 to 0.67 V at ff hot at both supplies,
  with at least 0.23 V across the cascode at the hot corners (schematic operating point).
  Six standing units sink from the fold and a half add source returns one through the
  cascode, so the nbias noise still cancels at X.
- **Failed attempts on the fold.** (1) The cascode gate taken from mirror_in, with a
  start device: during FS the loop wound up, mirror_in stayed high for over 10 us, the TS
  reading read 3.14 us at ff with the passives high at 1.89 V, and the extracted
  operating point at ff_hot failed (csa_out at 1.685 V). The common-gate current is now
  steered straight onto follow while FS is high. (2) A PMOS clamp from the fold to
  follow: the operating point failed at ss_cold and the wake-up read 18 us. (3) Three
  units in the fold instead of one: SHOUT stepped 21 mV at the FS release at ff_hot.
  (4) The cascode bias from the add source's gate: that gate takes about 3 us to come
  up, and the extracted wake-up read 14.4 us at tt. (5) The cascode bias from pbias: its
  route coupled 8.35 fF to fs_b and kicked the CSA's tail by 1.1 mV at the FS release, so
  the baseline at ff_cold was not settled by 18 us. The bias now stands on two diodes fed
  from nbias through a small mirror, inside the shaper.
- **Recentring.** R1 is 7% and Rp 6% shorter (62.3 and 32.9 kOhm, R2 six times Rp),
  about 0.94 of the former RC, and TS switches in three eighths more C1 and C2 instead of a third, so
  a fast cold part at TS = 1 stays above 1.6 us. The TS threshold of 1.85 us is kept.
- **Lag at 100 MIPs, not mended.** A cascoded output mirror cut the spread between 1 and
  100 MIPs from 0.10 to 0.065 us, but raised the 1-MIP gain by 1.3 to 2.2% at ff_cold,
  too near the top of the gain window; smaller follower and output-mirror devices did
  not shorten the lag. Neither was kept.
- **Result.** On the extracted core (pulse bench, 1, 10 and 100 MIPs): the crossings read
  1.640 us (ss, passives low, -20 C, 1.89 V) to 2.446 us (ff, passives high, 70 C,
  1.71 V), with 2.288 to 2.433 us at ff, passives high, 70 C, 1.89 V and 2.257 to
  2.390 us at tt, passives high, 70 C (`doc/crossings.md`, no mismatch). The five corners
  with eight samples read 1.650 (ff_cold, TS = 1) to 2.370 us (ss_hot) and 1.031 to
  1.371 mV/fC. A part just below the TS threshold (RC 1.015, tt, schematic) peaks at
  2.128 to 2.367 us at -20 and 70 C (`doc/rc_case.md`). On the schematic the corners read
  1.568 us at ff_cold, under 1.6 us: the RC is centred on the extracted core.
- **Other rows.** The shorter shaping raises the ENC at ss_hot to 530 e from 519.5 (CSA
  350 e from 345, shaper 374 from 363, by block in the noise bench), 2% on a listed miss.
  The wake-up reads 3.58 to 11.47 us (from 4.7 to 12.35) and with mismatch 3.45 to
  12.46 us (from 4.3 to 13.4); on the schematic two tt samples now read 9.94 and
  10.04 us (from at most 8.6 us), not split by cause yet. The INL reads 0.05 to 0.10%, the test injection at most
  5.20% and the charge left on 20 pF -2.1 to -1.0% (full sign-off run, extracted).
- **Operating point after a long run.** In the supply-ripple deck the operating point with
  PE low that follows the 20 us TS-pick run now needs gmin or source stepping at ss_cold
  and ff_hot, which stops `make user-figures`; the same operating point alone converges
  with no stepping. Both runs are waived in `doc/user_figures.md` with that reason, and
  their operating points with PE high land on the settled baseline.
- **Misses at the new crossings.** The bias start-up reads 3.21 to 3.25 us with the
  passives low at 1.71 V (tt at -20 C, ss at -20 and 70 C), and the charge bench finds
  SHOUT still 34 mV above its baseline at the hit on 20 pF with the passives high at
  -20 C and 1.89 V (tt and ff). The code before this change reads the same at the tt
  crossings (startup and charge benches, extracted). Both are listed in
  `signoff/pending`, not mended here.
- **Bias start-up eroded.** The start-up bench reads 1.95 us at ss_cold against 1.21
  before (limit 2 us; 0.86 to 1.39 us at the other corners). The cascode's bias comes up
  about 1 us after nbias at ss_cold; the six sinks then pull follow down while the
  common-gate device is still off, and the swing of the fold node reaches nbias through
  the sinks' gate-drain capacitance (startup deck at ss_cold with the fold nodes saved,
  extracted). The bias sink at l = 2 instead of 8, four times the current, read 1.48 us at
  ss_cold and 0.75 to 1.26 us elsewhere, with the wake-up at 4.13 to 11.47 us, on the
  extracted netlist edited by hand. It has not been through the pulse, noise and crossing
  runs, so it is not in this design.

## Layout

- **Fingers extracted one by one.** Magic extracts every finger as its own transistor, so
  the raw extracted netlist ran 25 times slower than the schematic. The merge script joins
  the fingers of each schematic device into one instance and keeps every wiring
  capacitance. Inner nets carry a label on their first track, since the merge finds
  devices by their nets and Magic names an unlabelled net by its position.
- **MIM top plate.** A full met4 sheet over a MIM added Magic's met4 to met3 overlap,
  some 4.5% of the capacitor, although capm shields it. The top plate is now reached by
  met4 strips at a 4 um pitch, which halves it (845 to 428 fF on a 100 um square).
- **Long resistors.** A resistor longer than 120 um is drawn as series segments, which
  LVS merges again.
- **Dummies on signal nets.** A matched group's end dummies are shorted onto the net that
  the end of the strip exposes, so the pair, sink and cascode dummies hang on the folding
  nodes, the tail and stage1 of the CSA. They carry no current but add their junctions.
- **Folding nodes of the extracted CSA.** The interdigitated pair and sinks leave each
  folding node with about 1.5 pF of wiring, 0.55 pF of it between the two. The CSA's
  phase margin at Cd = 1 pF and none fell from 61 to 78 degrees on the schematic to 38 to
  49 on the extracted block, and the FS loop, which cycles during FS on the schematic too,
  was not settled when FS fell, so SHOUT stepped 100 mV and took 18 us (baseline bench,
  tt, extracted). Removing only the coupling between the folding nodes in the extracted
  netlist gave back 5 degrees. A Miller capacitor of 9.8 pF in place of 6 pF gave 58 to
  66 degrees (stability bench, tt, extracted) and kept the 20 pF charge loss at 1.8%.
  It also lowered the FS loop's crossover toward the zero of the 2 pF shift capacitor,
  and at ff_cold the FS loop cycled with a period near 1.2 us until FS fell, after which
  csa_out stayed near 1.17 V, vref_sh was pulled 36 mV and the wake-up read 16 us (full
  run, extracted). A 3.3 pF shift capacitor settles it: the baseline bench read 5.9 us
  at ff_cold and 4.7 us at tt with a small-strip margin of at least 57 degrees (extracted).
  A 9.8 pF capacitor with a 5 pF shift capacitor read the same margin but 7.0 us at tt,
  and 6 pF with a 5.6 kOhm nulling resistor left 47 degrees at tt.
- **Gain and peaking of the extracted chain.** The extracted chain read about 3% less
  gain and 8% more peaking time than the schematic (pulse bench, nominal): 1.017 to
  1.039 mV/fC and up to 2.55 us at ss_hot. Cf and the shaper's MIM units went from 20.5
  to 20.3 um, and R1 and Rp are 4% shorter.
- **Extraction against the merged netlist.** With `extracted` pointing at the merged
  netlist, `signoff extract` refused to run while that file did not exist yet, and the
  merge needs Magic's netlist first. Each block's configuration takes the path from a
  variable, which `make extracted` sets empty while Magic extracts.

## Model

The model bench's 1-MIP peak against the transistors' (row model_peak, at most 3%) took
three attempts, each run with `signoff sim signoff/bugle_strip.toml model` on the extracted
core.

- **Attempt 1, OTA as a lag.** The shaper OTA entered as a first-order lag fitted to the
  shaper's closed loop above 100 kHz, and the CSA's open-loop gain was read as drive over
  IN. The model read 10.2% low at tt. Fitting the closed loop from 3 kHz to 300 kHz gave a
  complex pole pair (t1 + t2 = 3.0 us, t1 t2 = 2.9 us2) where the two RC products give two
  real ones: the OTA's finite gain, with the admittance that the current balance leaves at
  X, raises the gain in the band, which a lag cannot do.
- **Attempt 2, the OTA around its loop.** The shaper now is Y1 / (Y2 + (Y1 + Y2 + Yx)/A),
  with A read from X to SHOUT (370 at low frequency, 2.5 MHz unity at tt) and Yx from the
  current balance at X. The shaper matched its AC run within 1% up to 300 kHz, and the model
  read 1.9% low at tt. The rest was in the CSA: drive over IN has the wrong sign (about
  +1250), because the reference side of the input pair follows the output more than IN
  moves, so IN moves against the charge. The closed loop's capacitance is 2% above the
  netlist's Cf, and it falls, not rises, on the larger strip.
- **Attempt 3, the CSA from its closed loop.** The CSA is read from the admittance of its
  closed loop on 10 and 20 pF, (s Cf + G)(1 + 1/(A0 beta) + s/(beta w_u)): the shift of its
  capacitance with the strip gives A0 (about -1100, so about 1.2% more charge than Cf alone
  on 10 pF), and the fall of its unity frequency gives the capacitance at IN (1.4 pF). R2 is
  read at low frequency and corrected for the OTA's error there. The model now holds the
  transistors' peak within -0.30 to +0.57% at the five corners.
- **R2's DC curve.** A DC sweep of a current into X needed gmin stepping at every point,
  6 minutes a corner, and SHOUT jumped back up at 4 uA. A 1 ms ramp to 3.2 uA gives the same
  curve within 1.2 mV (the ramp's current into C2) in 16 s.
- **ENC slope.** With every CSA device taken as a series source, the model's ENC slope was
  18 e/pF against the transistors' 12.6 at tt. The CSA's bias network and its output
  resistor do not act at the input: their noise at SHOUT is flat or falls with the strip
  (by half from 1 to 20 pF, tt). They now go with the fixed sources, and the slope reads
  14.4 e/pF. The rest of the gap is that fall, which the model does not carry.
- **Model bench under the C2 fault.** With C2 one unit short, the 100-MIP peak at ff_cold
  drew more current into X than the 3.2 uA ramp covered, and the bench stopped with no
  figure, so the fault run read as a crash, not a catch (full `signoff run`). The ramp now
  reaches 3.6 uA, and the model's INL is taken over the charges that the curve reaches,
  with `model_inl_top_mips` printed beside it. The fault is caught by model_gain at ff_cold
  and ff_hot.
