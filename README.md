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

Figures are from `signoff sim signoff/bugle_strip.toml BENCH --corner tt` on the
schematic netlists (junction areas and estimated wire loads, no layout). The rows at
the other corners and the open items are listed in `signoff/pending`.

RESULTS_TABLE

## Ports

| Pin | Type | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IN | analog in | strip; electrons flow in; idles at vref_csa, about 0.34 V |
| SHOUT | analog out | shaper output; baseline about 1.25 V, pulses down by 1.13 mV/fC |
| BUF | analog out | follower of SHOUT for the tester, into 20 pF; about 0.48 V at rest |
| ICAL | analog in | test current from the tester, sunk by an on-chip mirror of ratio 1/100; tie to VSS when unused |
| PE | digital in | 1 powers the channel; 0 draws only leakage |
| FS | digital in | 1 bypasses the bias filters and the high-value resistors; held high while PE is low and for 3 us after PE rises |
| TE | digital in | while high, ICAL/100 is drawn from node N; a pulse of width T injects (ICAL/100) T of electrons |
| TS | digital in | static peaking-time select: 0 for 1.75 us, 1 for 2.3 us nominal |

Test injection must start from a reset node N. Before each TE pulse the tester raises FS
for 2 us and then waits 10 us, so that the channel has settled again. For 1 MIP and 10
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

RUNTIME_TABLE
