# bugle-strip datasheet

bugle-strip is a one-channel charge readout hard macro on SKY130 for silicon micro-strip
trackers. A charge-sensitive amplifier (CSA) integrates the strip's charge, a CR-RC shaper
turns the step into a pulse at SHOUT that peaks 1.6 to 2.5 us after the hit, and a source
follower copies SHOUT to BUF for the production tester. The channel is power-pulsed: it
draws leakage only while PE is low and is back within its gain and baseline 3.6 us after
PE rises (wakeup bench, tt, extracted core). A MIM capacitor injects a test charge set by
the tester's current.

## Block diagram

```
        ICAL   TE
          |    |
       +--v----v--+
       | bs_inject |  ICAL/100 gated by TE into node N, 0.5 pF MIM to IN
       +----+------+
            |
 IN --------+--->[ bs_csa ]--csa_out--->[ bs_shaper ]--+--> SHOUT
 strip           PMOS-pair folded       R1-C1 in,       |
                 cascode, PMOS driver,  C2 || 6 Rp back, +-->[ bs_buffer ]--> BUF
                 Cf 0.85 pF, MOS Rf     TS on C1, C2          NMOS follower
            ^ vref_csa, pbias, nbias   ^ vref_sh, nbias        ^ nbias
            +-----------[ bs_bias ]-----------------------------+
               beta multiplier, filtered bias and references; PE, FS
```

The shaper's feedback resistor R2 is demagnified: a mirror copies one sixth of the current
of a 33 kOhm poly resistor Rp into the summing node, so that it acts as about 190 kOhm
(R2 as the model bench reads it, tt, extracted). The CSA and the shaper are drawn
(`doc/bs_csa_layout.png`, `doc/bs_shaper_layout.png`); the bias generator, the injector
and the buffer are schematic.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | analog in | strip; electrons flow in; idles at vref_csa, about 0.34 V |
| SHOUT | analog out | shaper output; baseline 1.14 to 1.27 V over the corners (noise bench), pulses down by about 1.2 mV/fC |
| BUF | analog out | follower of SHOUT for the tester, into 20 pF; about 0.44 V at rest (`tools/decks/user_buf.sp`, tt, ss_cold, ff_hot) |
| ICAL | analog in | test current from the tester, sunk by an on-chip mirror of ratio 1/100; tie to VSS when unused |
| PE | digital in | 1 powers the channel; 0 draws only leakage |
| FS | digital in | 1 bypasses the bias filters and the high-value resistors; held high while PE is low and for 3 us after PE rises |
| TE | digital in | while high, ICAL/100 is drawn from node N; a pulse of width T injects (ICAL/100) T of electrons |
| TS | digital in | static peaking-time select: 0 for 1.75 us, 1 for 2.25 us nominal (1 MIP, tt, extracted) |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -20 to 70 C |
| Strip | 10 pF with 100 pA of leakage (the specification's detector); 0 to 20 pF were simulated |
| Input charge | 1 to 100 MIPs, 1 MIP = 24000 electrons = 3.845 fC |
| BUF load | 20 pF |
| Pins PE, FS, TE, TS | CMOS levels from a 1 kOhm source with 5 ns edges, as the benches drive them |

## Power-down and wake-up

While PE is low every bias gate is tied to its rail, the CSA output is tied to VSS and IN
rests at VSS through the reset switch, so the channel draws leakage only (see the current
with PE low below). FS must be high while PE is low and for 3 us after PE rises. During FS
the bias filters are driven from low impedances and the CSA's Rf and the shaper's R1 and R2
are shorted, so every long time constant starts at its final charge. When FS falls, the
detector's leakage moves from the bypass to Rf and leaves a baseline offset at SHOUT that
decays over about 60 to 100 us, below 1 mV by 10 us at every corner on the schematic.

TS is chosen per part at 27 C from the tester's own reading, a 10-MIP test injection timed
from TE rise to the BUF peak: TS is set to 1 when that reading is below 1.85 us, and held at
every temperature. Test injection must start from a reset node N: before each TE pulse the
tester raises FS for 2 us and then waits 15 us. For 1 and 10 MIPs at T = 200 ns, ICAL is
1.9225 uA and 19.225 uA.

## Figures at every corner

The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 70 C),
ff_cold (1.89 V, -20 C) and ff_hot (1.89 V, 70 C), with resistors and capacitors high at ss
and low at ff. Each figure is the specification's or the project's row as the sign-off
run judged it, on the whole channel in ngspice with the CSA and the shaper extracted from
their layout (Magic, capacitance only) and the other blocks as schematics. A range in a
cell spans the fixed-seed mismatch samples of that corner, and for the imbalance it is the
three-sigma band about the mean. Noise is an estimate from `.noise`, since ngspice devices
are silent in a transient. The table is written by `tools/datasheet_table.py` from the
`spec/values.csv` of a whole `signoff run signoff/bugle_strip.toml`; n/a marks a corner
that the row does not run.

<!-- figures: written by tools/datasheet_table.py from a signoff run; do not edit -->
| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|---|
| Peak gain at the shaper output | 1 to 1.4 | mV/fC | 1.16 to 1.215 | 1.032 to 1.084 | 1.031 to 1.074 | 1.318 to 1.363 | 1.32 to 1.371 | bench pulse, 8 samples a corner, transistors, CSA and shaper extracted, the rest schematic |
| Peaking time at the shaper output | 1.6 to 2.5 | us | 1.72 to 1.871 | 2.101 to 2.272 | 2.212 to 2.37 | 1.65 to 1.84 | 1.75 to 1.909 | bench pulse, 8 samples a corner, transistors, CSA and shaper extracted, the rest schematic |
| Integral nonlinearity of peak against charge, 1 to 100 MIPs | at most 1 | % FS | 0.05328 | 0.0979 | 0.04664 | 0.0547 | 0.04901 | bench linearity, transistors, CSA and shaper extracted, the rest schematic |
| ENC at Cd = 10 pF with series, leakage and flicker noise, from .noise | at most 500 | e | 490.3 | 457.5 | 530 | 427.8 | 488 | bench noise, transistors, CSA and shaper extracted, the rest schematic |
| ENC slope b of ENC = a + b Cd, fitted at 1, 5, 10 and 20 pF (stretch) | at most 15 | e/pF | 12.94 | 10.1 | 12.28 | 11.64 | 13.98 | bench model, transistors' .noise at 1, 5, 10 and 20 pF, CSA and shaper extracted, the rest schematic |
| Wake-up from power-enable to baseline within 1 mV and gain within 2% | at most 10 | us | 3.58 | 11.47 | 11.24 | 5.71 | 6.88 | bench wakeup, transistors, CSA and shaper extracted, the rest schematic |
| Wake-up, stretch goal (stretch) | at most 5 | us | 3.58 | 11.47 | 11.24 | 5.71 | 6.88 | bench wakeup, transistors, CSA and shaper extracted, the rest schematic |
| Bias generator start-up from power-enable to the reference current within 1% of its settled value, inside the fast-settle interval | at most 2 | us | 1.146 | 1.951 | 1.391 | 0.9476 | 0.8574 | bench startup, transistors, CSA and shaper extracted, the rest schematic |
| Supply power with the channel on | at most 0.8 | mW | 0.7876 | n/a | n/a | n/a | n/a | bench power, transistors, CSA and shaper extracted, the rest schematic |
| Test-injection peak against bench-injected charge at 1 and 10 MIPs, before any trim, at the buffer into 20 pF | at most 10 | % | 2.216 to 2.878 | 0.5194 to 2.641 | 1.64 to 2.381 | 2.102 to 3.938 | 1.769 to 5.198 | bench inject, transistors, CSA and shaper extracted, the rest schematic |
| Whole channel from power-enable: a 10-MIP hit at the shaper output | 1 to 1.4 | mV/fC | 1.175 | n/a | n/a | n/a | n/a | bench chain, transistors, CSA and shaper extracted, the rest schematic |
| Whole channel from power-enable: a 10-MIP hit at the shaper output, every corner | 1 to 1.4 | mV/fC | 1.175 | 1.06 | 1.053 | 1.328 | 1.331 | bench chain, transistors, CSA and shaper extracted, the rest schematic |
| CSA loop phase margin, Cd = 10 pF | at least 45 | deg | 82.15 to 85.65 | 83.34 to 86.28 | 82.18 to 85.58 | 82.25 to 86.03 | 81.7 to 85.5 | bench stability, transistors, CSA and shaper extracted, the rest schematic |
| Shaper loop phase margin, loaded by the buffer | at least 45 | deg | 66.77 | 67.16 | 66.53 | 63.86 | 64.01 | bench stability, transistors, CSA and shaper extracted, the rest schematic |
| Model against transistors, 1-MIP peak at the shaper output | at most 3 | % | 0.7346 | 0.1523 | 0.1671 | 0.6574 | 0.4448 | bench model, model against transistors, CSA and shaper extracted, the rest schematic |
| CSA loop phase margin with Cd = 1 pF and with no strip | at least 45 | deg | 58.46 to 65.63 | 63.53 to 69.72 | 59.64 to 66.43 | 57.07 to 64.58 | 55.14 to 63.24 | bench stability, transistors, CSA and shaper extracted, the rest schematic |
| 10-MIP test injection at BUF with no strip bonded, against the same on the 10 pF strip | at most 10 | % | 0.6938 | 0.5425 | 0.551 | 1.495 | 1.041 | bench stability, transistors, CSA and shaper extracted, the rest schematic |
| Baseline settling after power-enable with fixed-seed mismatch samples, for the imbalance of the demagnifier | at most 10 | us | 3.45 to 8.42 | n/a | 10.24 to 12.46 | n/a | 5.98 to 8.66 | bench baseline, 8 samples a corner, transistors, CSA and shaper extracted, the rest schematic |
| Three-sigma random imbalance of the demagnifier's cancelled current at the summing node X, either sign | -17 to 17 | nA | -4.868 to 8.478 | n/a | -3.564 to 8.095 | n/a | -3.864 to 10.46 | bench imbalance, 30 samples a corner, transistors, CSA and shaper extracted, the rest schematic |
| Charge left on a 20 pF strip by the CSA, 10-MIP hit at the shaper output against no strip | at most 4 | % | -1.003 | -0.9974 | -0.989 | -2.092 | -1.741 | bench charge, transistors, CSA and shaper extracted, the rest schematic |
| Gain at SHOUT that the model predicts from the netlist's capacitors and the block runs, held to the specification's window | 1 to 1.4 | mV/fC | 1.208 | 1.068 | 1.059 | 1.348 | 1.359 | bench model, model, CSA and shaper extracted, the rest schematic |
<!-- end of figures -->

The rows that miss their limit are listed in `signoff/pending` with their reasons: the ENC
at ss_hot and the wake-up at ss_cold and ss_hot on the extracted core, which the schematic
meets (ENC 397 to 495 e, wake-up 4.5 to 7.4 us), and the wake-up with mismatch at ss_hot,
which the schematic reads at 3.8 to 10.04 us (one tt sample 0.04 us over). The schematic
reads the peaking time down to 1.57 us at ff_cold: the shaper's RC is centred on the
extracted core, which this table gives.

## The model

A Python model (`bugle/model.py`) describes the channel by its equations: the CSA as a
charge gain 1/Cf with its loop gain, from which a fraction 1/(A0 beta) of the charge stays
on the strip, the CR-RC with its two time constants and the shaper OTA's finite gain and
speed, and the follower. Its noise is a series white, a series flicker and a parallel term
at the CSA input through the CR-RC weighting, plus the sources that do not depend on the
strip (shaper, bias, buffer). The model bench (`bugle/model_bench.py`) builds it at each
corner from block runs of the same netlists: the MIM values from the netlist at the corner,
the CSA's closed loop on two strips, R1, R2 and the OTA from AC runs of the shaper in the
channel, R2's large-signal curve from a slow current ramp, and the noise of every device at 10 pF. It then compares the model
with the transistors. The figures below are the model bench's, extracted core.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| 1-MIP gain at SHOUT, transistors (mV/fC) | 1.200 | 1.066 | 1.061 | 1.339 | 1.353 | model bench, transistors |
| 1-MIP gain at SHOUT, model (mV/fC) | 1.208 | 1.068 | 1.059 | 1.348 | 1.359 | model bench, model |
| model against transistors, 1-MIP peak (%) | +0.73 | +0.15 | -0.17 | +0.66 | +0.44 | model bench |
| peaking time, transistors (us) | 1.743 | 2.129 | 2.235 | 1.676 | 1.771 | model bench, transistors |
| peaking time, model (us) | 1.770 | 2.156 | 2.241 | 1.691 | 1.782 | model bench, model |
| ENC at 10 pF, transistors (e) | 490 | 458 | 530 | 428 | 488 | model bench, `.noise` |
| ENC = a + b Cd, transistors (e, e/pF) | 382 + 12.9 Cd | 375 + 10.1 Cd | 428 + 12.3 Cd | 333 + 11.6 Cd | 371 + 14.0 Cd | model bench, `.noise` at 1, 5, 10, 20 pF |
| ENC = a + b Cd, model (e, e/pF) | 357 + 14.7 Cd | 354 + 11.8 Cd | 410 + 13.9 Cd | 305 + 13.6 Cd | 345 + 15.9 Cd | model bench, model |
| INL at 8 charges, 1 to 100 MIPs, model (% FS) | 0.109 | 0.062 | 0.114 | 0.113 | 0.102 | model bench, model |

TS is 0 at tt and the ss corners and 1 at the ff corners, as the tester's pick gives. The
model holds the transistors' peak within 0.8% at every corner. Its ENC slope is 1.6 to
2.0 e/pF above the transistors' because the noise of the CSA's bias network, which the
model carries at its 10 pF value, falls on the larger strips in the transistors.

Records too long for CI run through the model (`make model-records`, `doc/model_records.md`):
ENC from 0 to 20 pF at every corner, the linearity at 100 charges from 1 to 100 MIPs
(0.11 to 0.22% of full scale), and the TS pick over RC factors of 0.74 to 1.3 at -20, 27 and
70 C, where every part lands within 1.6 to 2.5 us.

## Curves

The plots of `tools/datasheet_plots.py` name their runs in `doc/plots/README.md`; the ENC
plot is written by `tools/model_records.py` from the model bench runs behind
`doc/model_records.md`. All are on the extracted core.

SHOUT pulses at 1, 10 and 100 MIPs for both TS settings (bench pulse, and the deck
`tools/decks/pulse_ts.sp` for the setting that the pick did not choose):

![Pulse shapes](plots/pulse_shapes.png)

Peak against charge with the INL, 0.053% of full scale (bench linearity):

![Linearity](plots/linearity.png)

ENC against the strip at every corner with the tt fit, and the noise by block at 10 pF
(model bench, model lines and transistor dots):

![ENC against the strip](plots/enc_vs_cd.png)

The wake-up from the PE step, 3.6 us to a baseline within 1 mV (bench wakeup):

![Wake-up](plots/wakeup.png)

Test injection against the same bench charge at BUF, from +2.7% at 1 MIP to -2.3% at 20 MIPs
(deck `tools/decks/inject_sweep.sp`):

![Test injection](plots/injection.png)

The drawn blocks, from the GDS that CI builds:

![bs_csa](bs_csa_layout.png)
![bs_shaper](bs_shaper_layout.png)

## Questions the rows do not cover

These figures come from `make user-figures` (`tools/user_figures.py`, `doc/user_figures.md`,
which gives every run), on the whole channel with the CSA and the shaper extracted, without
mismatch. Recovery, the BUF range and the supply ripple were run at tt, ss_cold and ff_hot
only; the current with PE low at every corner.

**Recovery after the largest hit.** After 100 MIPs the CSA output returns through Rf at a
few hundred picoamperes, and SHOUT sits 1.1 to 3.6 mV above its baseline until csa_out is
back.

| Corner | 100-MIP peak (mV) | Baseline within 1 mV after | 1-MIP gain within 2% from |
|---|---|---|---|
| tt | 448 | 1.01 ms | 20 us, the first probe (worst +1.6%) |
| ss_cold | 399 | 1.38 ms | 20 us, the first probe (worst +1.3%) |
| ff_hot | 510 | 0.75 ms | 0.75 ms (+2.1 to +2.5% from 20 us to 0.5 ms) |

**Linear range at BUF.** SHOUT is linear to 100 MIPs (INL 0.05 to 0.10% of full scale), but
the follower bends at the bottom of its swing. A least-squares line through the BUF peaks
from 1 MIP up to the charge stays within 1% of its full scale up to:

| Corner | BUF at rest (V) | Linear to 1% up to | 1 to 100 MIPs at BUF |
|---|---|---|---|
| tt | 0.441 | 75 MIPs | 2.6% |
| ss_cold | 0.441 | 95 MIPs | 1.3% |
| ff_hot | 0.441 | 60 MIPs | 4.3% |

A tester that reads charges above 60 MIPs must read SHOUT, or correct BUF by its curve.

**Supply ripple at SHOUT.** The gain from VDD to SHOUT at the operating point is only
-13 to -15 dB up to 100 kHz and -5 to -7 dB at 1 MHz, so SHOUT's baseline follows VDD by
about 0.18 V/V. 1 mV of supply ripple in the shaper's band moves SHOUT by about 0.2 mV,
the peak of about 0.16 fC (1000 electrons). The supply of the channel must be kept apart
from switching logic and filtered.

| Corner | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|---|
| tt | -15.4 dB | -14.3 dB | -13.1 dB | -5.7 dB | -11.9 dB |
| ss_cold | -15.1 dB | -14.2 dB | -14.2 dB | -5.3 dB | -13.4 dB |
| ff_hot | -15.3 dB | -14.2 dB | -13.1 dB | -7.2 dB | -10.1 dB |

**Current with PE low.** With PE low, FS high, TE low and ICAL tied to VSS, the channel
draws leakage only, settled over 1 to 2 ms after PE falls:

| tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|
| 5.9 nA | 0.55 nA | 8.9 nA | 4.3 nA | 384 nA |
