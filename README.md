# roapeak

roapeak is a shunt-peaked transimpedance front end for the receive channel of an
automotive pulsed-lidar chip, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V, -40 to 125 C). It
turns a photodiode's light echo into a pseudo-differential voltage pulse, ref - out, for
a comparator: 1 GHz or more at 66 dBohm or more, with low input noise. A peaking coil in
each gain stage's load recovers the bandwidth that the input capacitance takes from a
plain resistive-feedback stage, without buying it back with current or a smaller
feedback resistor. A PMOS share from the constant-gm reference adds input-device current
below the cascode, so the gain stage keeps its loop gain hot without more drop across RD.
A matched dummy stage gives the reference output.

## Block diagram

```
        vdd ──┬─────────────────────────────────────┬──────────────────────┐
            coil_m                                coil_d                  bias ── vcas vrb vbn vbp
              │ lx_m                                │ lx_d                (beta multiplier, start-up)
              RD                                    RD
      ┌── Rf ─┤ out_m ── Cc ─ SF ── out     ┌── Rf ─┤ out_d ── Cc ─ SF ── ref
      fb      M2 ── vcas                    fb_d    M2 ── vcas        (100 fF comparator
      │       │ x ── MS (PMOS share)        │       │ x ── MS          on out and ref)
 iph ─┴─ in ──M1 gate        cap_cmim ──────┴ in_d ─M1 gate
              │              300 fF                 │
 photodiode   vss                                   vss
 250 fF, 50 Ω, 50 fF pad
      └────────────── tia_core: both stages, drawn ──────┘
```

Light (current into `in`) pulls the main stage's drain down, so ref - out rises.

| block | view | what it is |
|---|---|---|
| `tia_core` | xschem (`xschem/tia_core.sch`), drawn in Magic (`layout/tia_core.tcl`) | main and dummy cascode common-source stages, rppd RD and Rf, PMOS share into each cascode node |
| `sf_buffer` | xschem (`xschem/sf_buffer.sch`) | cap_cmim coupling, rhigh re-bias, NMOS follower and sink |
| `bias` | xschem (`xschem/bias.sch`) | beta multiplier on rppd with start-up; vcas, vrb, vbn, vbp |
| `roapeak_coil` | SPICE written by `python -m roapeak.coil` from `roapeak/coil.toml` | 57 nH octagonal spiral: current-sheet inductance, R for Q = 8 at 1 GHz, Cox/2 at each end |
| `roapeak_open`, `roapeak` | hand-written SPICE (`spice/roapeak.spice`) | the whole IP; `roapeak_open` leaves both feedback loops open for the loop bench |

### Ports of roapeak

| port | direction | what it carries |
|---|---|---|
| `in` | input | photodiode current (light flows into the pin) |
| `out` | output | main follower output, falls with light; drives a 100 fF comparator input |
| `ref` | output | dummy follower output, the comparator's reference |
| `vdd` | supply | 1.14 to 1.26 V |
| `vss` | ground | substrate and return |

## Layout

![tia_core layout](doc/tia_core_layout.png)

tia_core is drawn by `layout/tia_core.tcl` (41 x 40 um): the four M1 halves of main and
dummy interdigitated ABBA with tied-off dummy fingers at the row ends, the cascodes above
them, the PMOS shares in their own wells beside one rppd array of RD and Rf (dummy
resistors at its ends), and a substrate tie ring. `signoff run signoff/tia_core.toml`
passes DRC and LVS, and every roapeak row is judged with this core extracted. The coils,
the followers, the bias and the top level stay schematic with estimated wire loads. The
picture is made from the GDS by `make layout-png` (tools/layout_png.py).

## Results

Every figure below is from `signoff run signoff/roapeak.toml` (run by `make test`) with
tia_core extracted from its drawn layout (C only) and sf_buffer, bias, the coils and the top
level as schematics with estimated wire loads. signoff's own printout calls these figures
"on the schematic", because two of the three cells are schematics; the core in them is the
extracted one. The corners are the five locked ones: tt; slow_hot (ss, 1.14 V, 125 C,
passives wcs); slow_cold (ss, 1.14 V, -40 C, bcs); fast_cold (ff, 1.26 V, -40 C, bcs);
fast_hot (ff, 1.14 V, 125 C, bcs).

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | status |
|---|---|---|---|---|---|---|---|
| midband transimpedance (dBohm) | >= 66 | 68.26 | 69.06 | 67.28 | 67.37 | 67.14 | met |
| bandwidth (GHz) | >= 1.0 | 1.75 | 1.28 | 1.97 | 2.09 | 1.78 | met |
| bandwidth, stretch (GHz) | >= 1.5 | 1.75 | 1.28 | 1.97 | 2.09 | 1.78 | missed at slow_hot (stretch, gates nothing) |
| peaking above midband (dB) | <= 1.5 | 0.00 | 0.00 | 0.27 | 0.75 | 0.01 | met |
| high-pass corner (MHz) | < 5 | 1.99 | 1.82 | 2.51 | 2.51 | 3.65 | met |
| loop phase margin, lesser loop (deg) | >= 50 | 76.5 | 77.7 | 75.4 | 74.5 | 79.7 | met |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | <= 450 | 134.7 | 149.5 | 125.0 | 122.7 | 156.2 | met |
| noise, stretch (nA rms) | <= 350 | 134.7 | 149.5 | 125.0 | 122.7 | 156.2 | met (stretch) |
| function: echo gain at every corner (dBohm) | >= 66 | 68.80 | 69.50 | 67.79 | 67.99 | 67.37 | met |
| start-up, slower of 10 ns and 20 us ramps (us) | <= 5 | 0.46 | 0.52 | 0.45 | 0.35 | 0.33 | met |
| bandwidth over the coil-shorted circuit | >= 1.4 x | 1.44 | | | | | met, tt only |
| supply power (mW) | <= 6 | 4.56 | | | | | met, tt only |
| function at tt over 8 mismatch samples, least (dBohm) | >= 66 | 68.71 | | | | | met, tt only |
| model bandwidth error (%), model against the transistors | <= 10 | 0.0017 | 0.0095 | 0.0009 | 0.0007 | 0.0017 | met |

The specification places the shunt-peaking ratio on the schematic at typical: `signoff sim
signoff/roapeak.toml shunt_peaking --corner tt --schematic` gives 1.52 (1.92 GHz against
1.27 GHz with the coils shorted); with the core extracted, as in the table, it is 1.44.
The untrimmed offset of ref - out over the 8 mismatch samples at tt (echo bench, same run) is
-1.70 to +4.02 mV (sample sigma 2.1 mV). The planted faults (the beta multiplier's ratio devices
swapped; the follower's RB entered a tenth as long; a dummy half's gate drawn onto the main
input) are caught by the start-up row, the high-pass row and LVS.

## Model

`roapeak/model.py` takes tia_core as six ports (each stage's in with fb joined, out and lx),
the two followers as one block and a short mismatch run of the followers and the bias, all
simulated at the run's corner through their ports, and solves the whole IP's nodal equations
with the photodiode, the coils and the wire loads around them. The `model` bench of
`signoff/roapeak.toml` runs it beside the ac bench. Its figures, with tia_core extracted (same
`signoff run`):

| model figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| midband transimpedance (dBohm) | 68.26 | 69.06 | 67.28 | 67.37 | 67.14 |
| bandwidth (GHz) | 1.749 | 1.284 | 1.973 | 2.085 | 1.783 |
| largest error against the transistors, 0.1 to 2 GHz (dB) | 0.0003 | 0.0009 | 0.0009 | 0.0009 | 0.0008 |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | 134.85 | 149.56 | 125.17 | 122.89 | 156.37 |
| untrimmed offset over 8 samples, sample sigma (mV) | 3.35 | 3.51 | 3.21 | 3.19 | 3.10 |

`make records` runs the model at the five corners with 200 offset samples (sigma 2.69 to 2.94
mV) and lists the input-referred noise density from 10 kHz to 5 GHz; the design notes hold the
tables (section "Model records"). doc/datasheet.md is the user guide, with the plots.

The drawn core alone (`signoff run signoff/tia_core.toml`, extracted): zero DRC errors, an LVS
match, and the main stage's bandwidth on its own bench at 1.75, 1.28, 2.01, 2.13 and 1.73 GHz
at the five corners (row of the project's own, at least 1.0 GHz). The extracted wiring puts
22 fF on each drain node, 11 to 12 fF on each input and about 1 aF from out to in, inside the
budgets of 30 fF, 20 fF and 2 fF.

Outside CI, on the same netlists: `make crossings` runs the ac, loop, echo and startup benches at
ten crossings of process, supply, temperature and passives, and `make headroom` runs 30
mismatch samples of the operating point at the two hot fast corners (schematic). Their
results, with the failures, are in the design notes (sections "Crossings" and "Headroom over
mismatch").

## Commands

```
make          # builds the netlists (xschem), the coil model and the drawn core (Magic), then runs the main job: the echo bench at tt
make test     # pytest, the rule script on the drawn core, then signoff run on each configuration in signoff/, then prints signoff/pending
```

`.ci/run` installs the Debian and Python packages that these use and calls `make test`.
Records too long for CI, whose results are in the design notes:

| target | what it runs |
|---|---|
| `make crossings` | the ac, loop, echo and startup benches at the ten crossings of `sweeps/crossings.toml` |
| `make headroom` | M1 and M2 margins over saturation in 30 fixed-seed mismatch samples at fast_hot and ff 1.14 V 125 C wcs |
| `make sweep-coil` | the coil's inductance against bandwidth ratio and peaking at tt |
| `make rules` | LU.b and the wide-metal spacing rules on the drawn core (tools/rules.py; also part of `make test`) |
| `make layout-png` | doc/tia_core_layout.png from the GDS |
| `make records` | the model at the five corners: input-referred noise density from 10 kHz to 5 GHz and the offset over 200 fixed-seed samples |
| `make plots` | the datasheet's plots in doc/ (tools/plots.py) from build/signoff/roapeak/spec, which `signoff run signoff/roapeak.toml` leaves |

## Tools

The build needs xschem, ngspice, Magic, netgen, KLayout, Python 3.11 with NumPy, pytest,
matplotlib (for the plots) and KLayout's module, and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off is `signoff`, a
tool that the project needs and does not contain: `signoff run signoff/roapeak.toml` runs
every bench at the locked corners and holds each figure to the specification's limits, and
`signoff run signoff/tia_core.toml` checks the drawn core (DRC, LVS, extraction and its own
row). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed is listed in `signoff/pending`, the one list of what is not met or not
built yet.

## Files

```
xschem/      tia_core.sch sf_buffer.sch bias.sch          the leaf cells
             tia_core.sym sf_buffer.sym bias.sym          their symbols, pins in the schematics' port order
spice/       roapeak.spice                                roapeak_open, roapeak
layout/      tia_core.tcl fix_gds.py                      the drawn core (Magic), EXTBlock added to the GDS
roapeak/     coil.py coil.toml measure.py model.py        coil model; the benches' measurements; the model
benches/     photodiode.spice ac.sp shunt_peaking.sp loop.sp noise.sp echo.sp startup.sp
             headroom.sp tia_core_stage.sp
             model_op.sp model_stage.sp model_follower.sp the model's block decks
tests/       test_*.py faults/ cases/                     pytest; planted faults; a schematic placing the symbols
tools/       rules.py layout_png.py sweep_coil.py         rule script, layout picture, coil sweep
             plots.py                                     the datasheet's plots
signoff/     roapeak.limits.toml (the locked limits) roapeak.toml tia_core.toml pending
sweeps/      roapeak.toml crossings.toml                  the sweeps outside CI
doc/         datasheet.md design-notes.md design_review.rst
             zt_corners.png coil_effect.png noise_density.png echo_corners.png tia_core_layout.png
```
