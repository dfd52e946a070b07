# bugle-strip

bugle-strip is a one-channel charge readout hard macro on SKY130 for a silicon
micro-strip tracker. A charge-sensitive amplifier (CSA) integrates the strip charge, a
CR-RC shaper with a demagnified feedback resistor turns the step into a pulse that peaks
about 1.8 us later, and a source follower drives the production tester. A bias generator
powers the channel down between bunch trains and wakes it fast, and a MIM capacitor
injects a test charge. Every block is hand-written ngspice SPICE on nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po.

```
        ICAL   TE
          |    |
       +--v----v--+
       | bs_inject |  ICAL/100 gated by TE into node N, 0.5 pF MIM to IN
       +----+------+
            |
 IN --------+--->[ bs_csa ]--csa_out--->[ bs_shaper ]--+--> SHOUT
 strip           PMOS-pair folded       R1-C1 in,       |
 10 pF           cascode, PMOS driver,  C2 || N Rp back, +-->[ bs_buffer ]--> BUF
 100 pA          Cf 0.85 pF, Rf by a    TS on C1, C2          NMOS follower, 20 pF
                 replica
            ^ vref_csa, pbias, nbias   ^ vref_sh, nbias        ^ nbias
            +-----------[ bs_bias ]-----------------------------+
               beta multiplier, start-up, filtered bias and references,
               fast divider and filter bypass while FS is high; PE, FS
```

## Results

The CSA and the shaper are drawn, and every row simulates their extracted netlists
(Magic, capacitance only, with each device's fingers merged back into one instance); the
bias, injector and buffer are schematic. The extracted figures below come from one
`signoff sim signoff/bugle_strip.toml` of every bench at its rows' corners and samples,
which runs what `signoff run` runs. The schematic column comes from the same benches with
`--schematic`. The tt column is the typical corner (1.8 V, 27 C), over eight fixed-seed
mismatch samples where the row has them; the corners column spans tt, ss_cold, ss_hot,
ff_cold and ff_hot. Every part of the specification is built; the unmet rows are listed
in `signoff/pending` with their figures.

| Row | Limit | tt, extracted | Corners, extracted | Corners, schematic | Bench | Status |
|---|---|---|---|---|---|---|
| Peak gain at SHOUT | 1.0 to 1.4 mV/fC | 1.160 to 1.215 | 1.031 to 1.371 | 1.053 to 1.373 | pulse, 8 samples a corner | met |
| Peaking time | 1.6 to 2.5 us | 1.72 to 1.87 | 1.65 to 2.37 | 1.57 to 2.31 | pulse, 8 samples a corner | met on the extracted core, not on the schematic |
| INL, 1 to 100 MIPs | at most 1% FS | 0.05 | 0.05 to 0.10 | | linearity | met |
| ENC at Cd = 10 pF | at most 500 e | 490 | 428 to 530 | 397 to 495 | noise | met on the schematic, not extracted |
| Wake-up | at most 10 us | 3.6 | 3.6 to 11.47 | 4.5 to 7.4 | wakeup | met on the schematic, not extracted |
| Wake-up with mismatch | at most 10 us | 3.5 to 8.4 | 3.5 to 12.46 | 3.8 to 10.04 | baseline, 8 samples at tt, ss_hot, ff_hot | not met |
| Bias start-up | at most 2 us | 1.15 | 0.86 to 1.95 | | startup | met |
| Supply power | at most 0.8 mW | 0.788 | tt only | | power | met |
| Test injection, 1 and 10 MIPs | within 10% | 2.2 to 2.9 | 0.5 to 5.2 | | inject | met |
| Test injection with no strip, against the strip | within 10% | 0.69 | 0.54 to 1.50 | | stability | met |
| Charge left on 20 pF | at most 4% | -1.0 | -2.1 to -1.0 | | charge | met |
| Demagnifier imbalance, 3 sigma | within 17 nA | 8.5 | 8.1 to 10.5 | | imbalance, 30 samples at tt, ss_hot, ff_hot | met |
| Whole channel, 10-MIP hit | 1.0 to 1.4 mV/fC | 1.18 | 1.05 to 1.33 | | chain | met |
| CSA phase margin, Cd = 10 and 20 pF | at least 45 deg | 82 to 86 | 82 to 86 | | stability | met |
| CSA phase margin, Cd = 1 pF and none | at least 45 deg | 58 to 66 | 55 to 70 | | stability | met |
| Shaper phase margin | at least 45 deg | 67 | 64 to 67 | | stability | met |
| Model against transistors, 1-MIP peak at SHOUT | within 3% | 0.73 | 0.15 to 0.73 | | model | met |
| Gain that the model predicts (own row) | 1.0 to 1.4 mV/fC | 1.208 | 1.059 to 1.359 | | model | met |
| ENC slope b of a + b Cd, 1 to 20 pF (stretch) | at most 15 e/pF | 12.9 | 10.1 to 14.0 | | model, `.noise` at 1, 5, 10, 20 pF | met |
| Wake-up (stretch) | at most 5 us | 3.6 | 3.6 to 11.47 | 4.5 to 7.4 | wakeup | not met |

The ENC and wake-up rows miss only on the extracted core, at ss_hot and ss_cold. The
wake-up with mismatch misses on the extracted core at ss_hot, and on the schematic by
0.04 us on one tt sample (10.04 us), which the extracted core meets (at most 8.42 us). The
peaking time misses only on the schematic, 1.57 us at ff_cold: the shaper's RC is centred
on the extracted core, whose wiring lengthens the peaking time by about 5%. Of the 3% margin that we aim for inside a
window, only the top of the gain falls short on the extracted core: 1.371 mV/fC at
ff_hot, 2.1% under 1.4. The gain keeps 3.1% above its bottom (1.031 at ss_hot), and the
peaking time 3.1% above 1.6 us (ff_cold) and 5.2% below 2.5 us (ss_hot). The bias
start-up keeps only 2.5% (1.95 us at ss_cold; see the design notes). SHOUT idles at
1.14 V (ss_hot) to 1.27 V (ff_cold)
(`shout_op_v` of the noise bench in the same extracted run).

Each drawn block also has its own configuration of kind analog (`signoff/bs_csa.toml`,
`signoff/bs_shaper.toml`). It runs Magic and KLayout DRC, the LVS match and the extraction
of that block alone, and one row on it: the CSA's loop phase margin on 10 pF with the
shaper's input network as its load (bench csa_alone), and the shaper's phase margin
driven from an ideal source (bench shaper_alone). The CSA's configuration also holds the
layout fault, a patch to the layout script that drops one column of contacts in every
resistor head, which the LVS check must catch.

The crossings of the ranges that the corners do not reach were run once with each
block's shortest bench, into `doc/crossings.md` (`make crossings`): fast and hot at
1.71 V; tt transistors with resistors and capacitors high and low at -20 C and 70 C, at
1.71, 1.8 and 1.89 V; fast transistors with the passives high and slow ones with the
passives low, at both ends of supply and temperature. Two rows missed there, as they do
on the code before issue 15, and are listed in `signoff/pending`: the bias start-up with
the passives low at 1.71 V (3.21 to 3.25 us), and the charge bench on 20 pF with the
passives high at -20 C and 1.89 V, where SHOUT has not settled by the hit. The peaking
time read 1.640 us (ss, passives low, -20 C, 1.89 V) to 2.446 us (ff, passives high,
70 C, 1.71 V), without mismatch. A part whose shaper RC sits at 0.87 and at 1.015 of
nominal, the second just below the TS threshold, was run once on a patched copy, into
`doc/rc_case.md` (`make rc-case`, schematic): both pick TS = 1 at 27 C and peak within
1.87 to 2.37 us at -20 C and 70 C.

## Model

`bugle/model.py` is a small-signal model of the channel that reads like its equations:
the CSA as a charge gain 1/Cf with its loop gain and the charge left on the strip, the
CR-RC with its two time constants around the shaper OTA's finite gain and speed, the
follower, and the noise as series white, series flicker and parallel terms at the CSA
input through the CR-RC weighting, plus the sources that do not depend on the strip. The
bench `model` (`bugle/model_bench.py`, a command bench of `signoff/bugle_strip.toml`) builds
it at each corner from runs of the same netlists: the MIM values of the netlist at that
corner, AC runs of the whole channel on 10 and 20 pF, R2's DC curve, and the noise of every
device at 10 pF. It prints the model's 1-MIP peak, gain and peaking time beside the
transistors', and the ENC fit a + b Cd of the transistors' `.noise` at 1, 5, 10 and 20 pF.
The model holds the transistors' peak within 0.8% at every corner (extracted core); its
ENC slope reads 1.6 to 2 e/pF above the transistors'. `make model-records` runs the records
that are too long for CI through the model into `doc/model_records.md`: ENC from 0 to
20 pF, the linearity at 100 charges and the TS pick over the RC range.

`doc/datasheet.md` is the channel's datasheet, with every figure by corner and its source.

## Planted faults

Each fault of `signoff/` is a patch that `signoff run` applies to a copy of the project,
whose first lines say that it is a deliberate test bug:

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/c2_unit_short.patch` | C2 one unit short (eight of nine), drawn so too | row model_gain: the model reads C2 from the extracted netlist, and its gain leaves the window at ff_hot |
| `tests/faults/miller_cap_small.patch` | the CSA's Miller capacitor drawn at the shift capacitor's 41 x 41 um | row csa_phase_margin_small_strip |
| `tests/faults/resistor_head_contacts.patch` | one column of contacts short in every resistor head (layout) | LVS of `signoff/bs_csa.toml` |

## Ports

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | analog in | strip; electrons flow in; idles at vref_csa, about 0.34 V |
| SHOUT | analog out | shaper output; baseline 1.14 to 1.27 V over the corners, pulses down by about 1.2 mV/fC |
| BUF | analog out | follower of SHOUT for the tester, into 20 pF; about 0.44 V at rest |
| ICAL | analog in | test current from the tester, sunk by an on-chip mirror of ratio 1/100; tie to VSS when unused |
| PE | digital in | 1 powers the channel; 0 draws only leakage |
| FS | digital in | 1 bypasses the bias filters and the high-value resistors; held high while PE is low and for 3 us after PE rises |
| TE | digital in | while high, ICAL/100 is drawn from node N; a pulse of width T injects (ICAL/100) T of electrons |
| TS | digital in | static peaking-time select: 0 for 1.75 us, 1 for 2.25 us nominal (1 MIP, tt, extracted) |

Test injection must start from a reset node N. Before each TE pulse the tester raises FS
for 2 us and then waits 15 us, so that the channel has settled again. For 1 MIP and 10
MIPs at T = 200 ns, ICAL is 1.9225 uA and 19.225 uA.

TS is chosen per part at 27 C from the tester's own reading: a 10-MIP test injection, TE
rise to the BUF peak. TS is set to 1 when that reading is below 1.85 us, and then held at
every temperature. Every bench that depends on the shaper picks TS the same way.

## Set-up

On a fresh machine with the SKY130 PDK under `$PDK_ROOT`, ngspice and `signoff`:

    make signoff      # the main job: every configuration in signoff/, whole
    make test         # the tests

Both install the Python packages of `requirements.txt` first. `bash .ci/run` does both
and prints `signoff/pending`.

The sign-off is the machine's `signoff` command, which the project needs and does not
contain. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, with its figure and reason.

## Layout

`layout/draw.py` draws bs_csa and bs_shaper with gdstk from the sizes in their
schematics, into `build/gds/` (`make layout`). Matched devices are interleaved in
common-centroid rows with shorted dummies (the CSA's input pair, folding sinks, cascodes
and loads; the shaper's pair, loads, demagnifier units and standing-current units), and
the rest are packed in rows by type. Cf is one MIM unit in a ring of dummy units, and C1,
C2 and their TS parts are 44 units of the same size spread through one array with a
dummy ring. Long resistors are series segments. Rows connect through met2 tracks and met3
spines, a substrate tap ring surrounds each block, and every port is labelled on met3.
`make extracted` runs each block's extraction and writes the merged netlists that the
rows simulate; `make plots` writes the pictures below from the GDS, and prints the sizes in
the table. No GDS is committed.

| Block | Size | Picture |
|---|---|---|
| bs_csa | 221 x 935 um | `doc/bs_csa_layout.png` |
| bs_shaper | 311 x 1268 um | `doc/bs_shaper_layout.png` |

![bs_csa](doc/bs_csa_layout.png)
![bs_shaper](doc/bs_shaper_layout.png)

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one block a file, and `bugle_strip.spice`, which wires them |
| `benches/` | one ngspice deck a bench, and the detector model |
| `bugle/` | the figures of each bench, computed from the waveforms its deck writes; the model (`model.py`) and its bench (`model_bench.py`) |
| `layout/` | the layout script, the finger merge of the extracted netlists and the plots |
| `tools/gmid.py` | gm/ID tables of nfet_01v8 and pfet_01v8 from the kit, into `build/gmid/` |
| `tools/crossings.py`, `tools/rc_case.py`, `tools/model_records.py` | the runs outside CI and their records in `doc/` |
| `tools/datasheet_plots.py`, `tools/datasheet_table.py`, `tools/user_figures.py` | the datasheet's plots, its table of figures by corner, and the figures that no row covers |
| `tests/faults/` | the planted faults, as patches |
| `signoff/` | the locked limits and corners, the project's configurations and pending list |
| `crossings/` | the crossing corners, for `make crossings` only |
| `doc/` | the datasheet, design notes, the design review table, the records of the runs outside CI, `plots/` |

`make gmid` builds the tables, and `python3 tools/gmid.py lookup pfet tt 0.5 14` reads a
point. `make bench BENCH=pulse CORNER=ss_cold` runs one bench at one corner.

## Run time

Wall time of one ngspice run of each deck at tt on the extracted core, from the run
folders of the full run above (one thread each, with five to nine runs sharing the eight
cores of this project's build machine):

| Bench | s |
|---|---|
| imbalance | 9 |
| power | 12 |
| startup | 18 |
| chain | 25 |
| baseline | 25 |
| pulse | 41 |
| noise | 43 |
| charge | 57 |
| stability | 93 |
| linearity | 100 |
| wakeup | 133 |
| inject | 198 |
| model | 96 |

The model bench's time is that of the whole command at tt in the latest CI run (its
capacitor deck and its channel deck, one after the other); the others are from the earlier
full run. The full run made 195 such runs (five corners; eight mismatch samples for the pulse rows
and, at three corners, for the baseline; thirty at three corners for the imbalance) and
took 103 CPU minutes; the model bench adds five more, and the two circuit faults rerun
their rows at every corner on a rebuilt copy. The whole CI job (`bash .ci/run` on a clean
clone with an empty HOME: the tests, the layout and its extraction, the three
configurations of `signoff/`, the planted faults and the pending list) took 2491 s of wall
time on the eight cores, for the commit of issue 15, with nothing else running; that is
over the 30 minutes that CI aims at.
