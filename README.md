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
 10 pF           cascode, Cf 0.8 pF,    C2 || N Rp back, +-->[ bs_buffer ]--> BUF
 100 pA          Rf by a replica        TS on C1, C2          NMOS follower, 20 pF
            ^ vref_csa, pbias, nbias   ^ vref_sh, nbias        ^ nbias
            +-----------[ bs_bias ]-----------------------------+
               beta multiplier, start-up, filtered bias and references,
               fast divider and filter bypass while FS is high; PE, FS
```

## Results

Every figure below comes from one `signoff run signoff/bugle_strip.toml` on the
schematic netlists, with junction areas and estimated wire loads and no layout. The tt
column is the typical corner (1.8 V, 27 C), over eight fixed-seed mismatch samples where
the row has them. The corners column spans tt, ss_cold, ss_hot, ff_cold and ff_hot.
Rows that are not met, and the parts of the specification not built yet, are listed in
`signoff/pending`.

| Row | Limit | tt | Corners | Bench | Status |
|---|---|---|---|---|---|
| Peak gain at SHOUT | 1.0 to 1.4 mV/fC | 1.16 to 1.22 | 1.02 to 1.37 | pulse, 8 samples a corner | met |
| Peaking time | 1.6 to 2.5 us | 1.74 to 1.88 | 1.68 to 2.38 | pulse, 8 samples a corner | met |
| INL, 1 to 100 MIPs | at most 1% FS | 0.10 | 0.06 to 0.35 | linearity | met |
| ENC at Cd = 10 pF | at most 500 e | 731 | 636 to 812 | noise | not met |
| Wake-up | at most 10 us | 9.2 | 3.2 to 13.2 | wakeup | not met |
| Wake-up with mismatch | at most 10 us | 3.2 to 11.0 | tt only | wakeup, 8 samples | not met |
| Bias start-up | at most 2 us | 1.02 | 0.86 to 1.02 | startup | met |
| Supply power | at most 0.8 mW | 0.646 | tt only | power | met |
| Test injection, 1 and 10 MIPs | within 10% | 2.5 to 2.6 | 0.1 to 4.5 | inject | met |
| Test injection with no strip, against the strip | within 10% | 7.8 | 6.0 to 9.9 | stability | met |
| Whole channel, 10-MIP hit | 1.0 to 1.4 mV/fC | 1.19 | 1.05 to 1.33 | chain | met |
| CSA phase margin, Cd = 10 pF | at least 45 deg | 96 | 94 to 98 | stability | met |
| CSA phase margin, Cd = 1 pF and none | at least 45 deg | 64 to 77 | 63 to 77 | stability | met |
| Shaper phase margin | at least 45 deg | 57 | 50 to 59 | stability | met |
| Model against transistors | within 3% | | | no model yet | not built |
| ENC slope (stretch) | at most 15 e/pF | | | no model yet | not built |
| Wake-up (stretch) | at most 5 us | 9.2 | 3.2 to 13.2 | wakeup | not met |

## Ports

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | analog in | strip; electrons flow in; idles at vref_csa, about 0.34 V |
| SHOUT | analog out | shaper output; baseline about 1.25 V, pulses down by about 1.2 mV/fC |
| BUF | analog out | follower of SHOUT for the tester, into 20 pF; about 0.48 V at rest |
| ICAL | analog in | test current from the tester, sunk by an on-chip mirror of ratio 1/100; tie to VSS when unused |
| PE | digital in | 1 powers the channel; 0 draws only leakage |
| FS | digital in | 1 bypasses the bias filters and the high-value resistors; held high while PE is low and for 3 us after PE rises |
| TE | digital in | while high, ICAL/100 is drawn from node N; a pulse of width T injects (ICAL/100) T of electrons |
| TS | digital in | static peaking-time select: 0 for 1.75 us, 1 for 2.3 us nominal |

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

## Layout of the repository

| Path | Content |
|---|---|
| `spice/` | one block a file, and `bugle_strip.spice`, which wires them |
| `benches/` | one ngspice deck a bench, and the detector model |
| `bugle/` | the figures of each bench, computed from the waveforms its deck writes |
| `tools/gmid.py` | gm/ID tables of nfet_01v8 and pfet_01v8 from the kit, into `build/gmid/` |
| `signoff/` | the locked limits and corners, the project's configuration and pending list |
| `doc/` | design notes and the design review table |

`make gmid` builds the tables, and `python3 tools/gmid.py lookup pfet tt 0.5 14` reads a
point. `make bench BENCH=pulse CORNER=ss_cold` runs one bench at one corner.

## Run time

CPU time of one ngspice run of each deck at tt, from the run folders of a whole
`signoff run` (one thread each, on this project's build machine):

| Bench | CPU s |
|---|---|
| startup | 3.9 |
| power | 3.8 |
| chain | 5.5 |
| noise | 9.3 |
| pulse | 10.0 |
| stability | 16.7 |
| linearity | 22.1 |
| wakeup | 34.3 |
| inject | 42.6 |

A whole `signoff run` makes 84 such runs (five corners, and eight mismatch samples for
the pulse rows and for the wake-up at tt) and took 24 CPU minutes, 3.2 minutes of wall
time on eight cores. The whole CI job, from the tests to the pending list, took
194 s of wall time on a clean clone.
