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
