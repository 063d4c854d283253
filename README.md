# roapeak

roapeak is a shunt-peaked transimpedance front end for the receive channel of an
automotive pulsed-lidar chip, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 125 C). It
turns a photodiode's light echo into a pseudo-differential voltage pulse, ref - out, for
a comparator: about 1 GHz or more at 66 dBohm or more, with low input noise. A peaking
coil in each gain stage's load recovers the bandwidth that the input capacitance takes
from a plain resistive-feedback stage, without buying it back with current or a smaller
feedback resistor. A matched dummy stage gives the reference output.

## Block diagram

```
        vdd ─┬──────────────────────┬────────────────────────────┐
           coil_m                 coil_d                        bias ── vcas, vrb, vbn
             │ lx_m                 │ lx_d                      (beta multiplier
             RD                     RD                           + start-up)
 photodiode  │                      │
 250 fF,50 Ω ├ out_m ─ Cc ─ SF ─ out ── 100 fF comparator
 + 50 fF pad │                      ├ out_d ─ Cc ─ SF ─ ref ── 100 fF
 iph ─► in ─ M1/M2 cascode          M1/M2 cascode ─ in_d ── cap_cmim 300 fF
        │    │                      │                 │
        └ fb ┴ Rf                   Rf ┴ fb_d ────────┘
   └───────────────── tia_core: both stages ─────────────┘
```

Light (current into `in`) pulls the main stage's drain down, so ref - out rises.

| block | view | what it is |
|---|---|---|
| `tia_core` | xschem (`xschem/tia_core.sch`) | main and dummy cascode common-source stages, rppd RD and Rf |
| `sf_buffer` | xschem (`xschem/sf_buffer.sch`) | cap_cmim coupling, rhigh re-bias, NMOS follower and sink |
| `bias` | xschem (`xschem/bias.sch`) | beta multiplier on rppd with start-up; vcas, vrb, vbn |
| `roapeak_coil` | SPICE written by `python -m roapeak.coil` from `roapeak/coil.toml` | current-sheet inductance, R for Q = 8 at 1 GHz, Cox/2 at each end |
| `roapeak_open`, `roapeak` | hand-written SPICE (`spice/roapeak.spice`) | the whole IP; `roapeak_open` leaves both feedback loops open for the loop bench |

## Results

Every figure is from `signoff run signoff/roapeak.toml` (the README's test command) on the
schematic with estimated wire loads: tia_core is not drawn yet, and no row is judged on an
extracted layout. Worst is the least favourable of the five locked corners (tt; slow_hot:
ss, 1.14 V, 125 C, passives wcs; slow_cold: ss, 1.14 V, -40 C, bcs; fast_cold: ff, 1.26 V,
-40 C, bcs; fast_hot: ff, 1.14 V, 125 C, bcs) unless the row is at tt alone.

| row | limit | tt | worst (corner) | bench | status |
|---|---|---|---|---|---|
| midband transimpedance | >= 66 dBohm | 67.94 | 66.68 (fast_hot) | ac | met, schematic |
| bandwidth | >= 1.0 GHz | 1.63 | 1.31 (slow_hot) | ac | met, schematic |
| bandwidth, stretch | >= 1.5 GHz | 1.63 | 1.31 (slow_hot) | ac | missed (stretch, gates nothing) |
| bandwidth over the coil-shorted circuit | >= 1.4 x | 1.67 (0.97 GHz shorted) | tt only | shunt_peaking | met, schematic |
| peaking above midband | <= 1.5 dB | 0.35 | 2.91 (fast_cold); 2.30 (slow_cold) | ac | **missed**, in signoff/pending |
| high-pass corner | < 5 MHz | 1.98 | 3.64 (fast_hot) | ac | met, schematic |
| loop phase margin (lesser of main and dummy) | >= 50 deg | 83.7 | 70.2 (fast_cold) | loop | met, schematic |
| input-referred noise, 10 kHz to 1 GHz | <= 450 nA rms | 131.7 | 155.3 (fast_hot) | noise | met, schematic |
| noise, stretch | <= 350 nA rms | 131.7 | 155.3 (fast_hot) | noise | met (stretch) |
| supply power | <= 6 mW | 2.75 | tt only | echo | met, schematic |
| function at tt, 8 mismatch samples | >= 66 dBohm | 68.27 (least sample) | tt only | echo | met, schematic |
| function at every corner | >= 66 dBohm | 68.28 | 66.65 (fast_hot) | echo | met, schematic |
| start-up, slower of 10 ns and 20 us ramps | <= 5 us | 0.49 | 0.55 (slow_hot) | startup | met, schematic |
| model bandwidth error | <= 10 % | - | - | model | not built, in signoff/pending |

Untrimmed offset of ref - out over the 8 mismatch samples at tt (echo bench): -2.63 to
+1.67 mV, sigma 1.53 mV. The planted fault (the beta multiplier's ratio devices swapped)
is caught by the start-up row. What is not built yet (the model, the drawn core, the
layout and model faults, the rule script, the crossings, the datasheet) is listed in
signoff/pending; the verdict is SIGNOFF OPEN.

## Commands

```
make          # builds the netlists (xschem) and the coil model, then runs the main job: the echo bench at tt
make test     # pytest, then signoff run on each configuration in signoff/, then prints signoff/pending
```

`.ci/run` installs the Debian and Python packages that these use and calls `make test`.
`make sweep-coil` runs the coil-inductance sweep (a record too long for CI; its results
are in the design notes, section "Coil sweep at tt").

## Tools

The build needs xschem, ngspice, Python 3.11 with NumPy and pytest, and the IHP SG13G2
kit under `$PDK_ROOT`. The sign-off is `signoff`, a tool that the project needs and does
not contain: `signoff run signoff/roapeak.toml` runs every bench at the locked corners
and holds each figure to the specification's limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in
`signoff/pending`, the one list of what is not met or not built yet.

## Files

```
xschem/      tia_core.sch sf_buffer.sch bias.sch          the leaf cells
spice/       roapeak.spice                                roapeak_open, roapeak
roapeak/     coil.py coil.toml measure.py                 coil model; the benches' measurements
benches/     photodiode.spice ac.sp shunt_peaking.sp loop.sp noise.sp echo.sp startup.sp
tests/       test_coil.py test_measure.py faults/         pytest; planted faults
tools/       sweep_coil.py                                make sweep-coil
signoff/     roapeak.limits.toml (the locked limits) roapeak.toml pending
doc/         design-notes.md design_review.rst
```
