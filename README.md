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
| `alc_en` | input | ambient-light cancellation on when high (tie to `vdd`, the product's mode); low holds the sink off |
| `vdd` | supply | 1.14 to 1.26 V |
| `vss` | ground | substrate and return |

### Ports of tia_core

The drawn core's pins, and how the level above must join them:

| port | pin in the layout | what it carries | the level above joins |
|---|---|---|---|
| `in_m`, `in_d` | Metal2, outer end of each in track | each stage's input | each to its own fb pin, with no wire |
| `fb_m`, `fb_d` | Metal2, 1 um beyond the in pin | Rf's feedback end | to its stage's in pin |
| `out_m`, `out_d` | Metal2, on each RD drop | each stage's drain | to its follower |
| `lx_m`, `lx_d` | Metal2, top of each RD | RD's coil end | to its coil |
| `vcas`, `vbp` | Metal1 bar under the cascodes; Metal3 rail at the top | cascode and share bias | to the bias block |
| `vk`, `vcl` | Metal2 at the bottom edge; Metal4 line across the clamp row | MKM's gate and the clamp knee | to alc |
| `vss` | Metal2 and Metal3, at both ends of the vss bus | return and substrate | both pins: one alone would carry 4.48 mA, 1.02 mA/um |
| `vdd` | Metal4 strap over the vdd rail, and Metal3 at the rail's ends | supply of the shares and the clamp wells | from above, on Metal4 or higher over the strap: one Metal3 end alone would put 1.41 mA/um into the rail's end |

## Layout

![tia_core layout](doc/tia_core_layout.png)

tia_core is drawn by `layout/tia_core.tcl` (49.2 x 52.3 um): the four M1 halves of main and
dummy interdigitated ABBA with tied-off dummy fingers at the row ends, their sources on a
Metal2 and Metal3 vss bus with a vss pin at each side, the cascodes above them, each Rf
upright beside its cascode with its fb pin 1 um from its stage's in pin, the RD array
between the PMOS shares, a P+ guard ring on vss around the NMOS devices and an N+ ring on
vdd around each share. Under the in tracks a clamp row holds the ambient sinks MKM and MKD
(thick-oxide sg13_hv_nmos, two 10 um fingers on one drain strip each, under one ThickGateOx
area) side by side at the centre and, mirrored on each side, the input's two npn13G2 (the kit's
cell), its clamp PMOS (two 5 um fingers) in an N+ ring and NWell of its own, and its rhigh
just under that well and the npn pair, so that the base node's wiring stays short.
x_m and x_d, with their lifts to the cascodes, are drawn as mirror images. No ring carries
stage current, and every vss and vdd branch stays within 1 mA/um and 0.4 mA a via cut at
ff 1.26 V 125 C with 200 uA in the sink, with both vss pins joined and vdd fed from above
(design notes, section "Feed branches"). `signoff run signoff/tia_core.toml` passes DRC and
LVS, and every roapeak row is judged with this core extracted, the whole feedback wire
included; the results below were run on the drawing before the sinks and clamps. The coils, the followers, the bias
and the top level stay schematic with estimated wire loads. The picture is made from the
GDS by `make layout-png` (tools/layout_png.py).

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
| bandwidth (GHz) | >= 1.0 | 1.757 | 1.286 | 1.983 | 2.096 | 1.789 | met |
| bandwidth, stretch (GHz) | >= 1.5 | 1.757 | 1.286 | 1.983 | 2.096 | 1.789 | missed at slow_hot (stretch, gates nothing) |
| peaking above midband (dB) | <= 1.5 | 0.00 | 0.00 | 0.25 | 0.73 | 0.01 | met |
| high-pass corner (MHz) | < 5 | 1.99 | 1.82 | 2.51 | 2.51 | 3.65 | met |
| loop phase margin, lesser loop (deg) | >= 50 | 76.6 | 77.8 | 75.6 | 74.7 | 79.9 | met |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | <= 450 | 134.5 | 149.3 | 124.8 | 122.6 | 156.1 | met |
| noise, stretch (nA rms) | <= 350 | 134.5 | 149.3 | 124.8 | 122.6 | 156.1 | met (stretch) |
| function: echo gain at every corner (dBohm) | >= 66 | 68.79 | 69.49 | 67.78 | 67.97 | 67.36 | met |
| start-up, slower of 10 ns and 20 us ramps (us) | <= 5 | 0.46 | 0.52 | 0.45 | 0.35 | 0.33 | met |
| bandwidth over the coil-shorted circuit | >= 1.4 x | 1.44 | | | | | met, tt only |
| supply power (mW) | <= 6 | 4.56 | | | | | met, tt only |
| function at tt over 8 mismatch samples, least (dBohm) | >= 66 | 68.74 | | | | | met, tt only |
| model bandwidth error (%), model against the transistors | <= 10 | 0.08 | 0.47 | 0.23 | 0.14 | 0.16 | met (model bench alone, section "Model") |

The specification places the shunt-peaking ratio on the schematic at typical: `signoff sim
signoff/roapeak.toml shunt_peaking --corner tt --schematic` gives 1.52 (1.92 GHz against
1.27 GHz with the coils shorted); with the core extracted, as in the table, it is 1.44.
The untrimmed offset of ref - out over the 8 mismatch samples at tt (echo bench, same run) is
-1.70 to +4.02 mV (sample sigma 2.1 mV). The planted faults (the beta multiplier's ratio devices
swapped; the follower's RB entered a tenth as long; a dummy half's gate drawn onto the main
input) are caught by the start-up row, the high-pass row and LVS.

## Model

`roapeak/model.py` is the IP written as its small-signal equations, and `roapeak/spice.py`
holds the SPICE reading and the ngspice runs that it shares with `roapeak/margins.py`. At a
corner the model runs each block alone at its ports (tia_core with vcas driven as a port of
its own, the two followers, the bias at vcas, a short mismatch run of the followers and the
bias, and one follower with its follower or its sink one sigma of length longer), reads
named parameters at single frequencies, takes the coil's L, R and Cox from its generated
model, and evaluates closed forms: each stage's forward gain A = (Gm - Gf)/(Y_L + Gf) with
the RD + sL load, h_in = -A/(Y_I + (1 + A) Gf), the input's Miller part through the
cascode pole, the follower's input, high-pass and pole, and vcas as a node that both
stages load through M2 and the bias holds. The noise of Rf, RD, the coil, M1, the share,
Rs, RB and the followers goes each through its own transfer. The design notes list every
parameter with how it is read (section "The model"). The figures below are from `signoff
sim signoff/roapeak.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --out
build/signoff/model` at commit 4617791, tia_core extracted, with the ac bench that the
model runs beside it:

| model figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| stage transconductance gm1_ms (mS) | 16.23 | 13.58 | 16.43 | 19.14 | 16.45 |
| input capacitance cin_ff (fF) | 221.8 | 217.6 | 224.3 | 229.1 | 224.1 |
| RD, Rf (ohm) | 795, 3461 | 889, 3870 | 712, 3097 | 712, 3097 | 730, 3178 |
| loop gain at DC, t0 (as the loop bench reads it) | 12.47 | 11.35 | 11.86 | 13.50 | 10.99 |
| forward gain at DC, a0 | 10.02 | 9.16 | 9.43 | 10.81 | 8.91 |
| follower gain gsf | 0.856 | 0.843 | 0.862 | 0.862 | 0.835 |
| midband transimpedance (dBohm) | 68.26 | 69.06 | 67.28 | 67.37 | 67.14 |
| bandwidth (GHz) | 1.755 | 1.292 | 1.979 | 2.093 | 1.792 |
| bandwidth error against the transistors (%) | 0.08 | 0.47 | 0.23 | 0.14 | 0.16 |
| peaking, model and transistors (dB) | 0.00, 0.00 | 0.00, 0.00 | 0.19, 0.25 | 0.72, 0.73 | 0.01, 0.01 |
| peaking error, model minus transistors (dB) | 0.00 | 0.00 | -0.05 | -0.01 | 0.00 |
| largest error against the transistors, 0.1 to 2 GHz (dB) | 0.05 | 0.07 | 0.07 | 0.04 | 0.07 |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | 134.3 | 148.9 | 124.7 | 122.5 | 155.9 |
| untrimmed offset over 8 samples, sample sigma (mV) | 3.35 | 3.51 | 3.21 | 3.19 | 3.10 |

The loop bench reads t0 within 0.01% of these values at every corner. The noise bench reads
134.5, 149.3, 124.8, 122.6 and 156.1 nA, so the model lies 0.03 to 0.3% below it.

You can change a parameter without rerunning the blocks. Give the run folder of a corner,
for example:

```
python3 -m roapeak.model --dir build/signoff/model/spec/model/fast_cold --no-sim --photodiode-ff 200
```

with `--scale NAME=FACTOR` (for example `rf=0.92`), `--coil-nh N` or `--photodiode-ff N`.
The corner's temperature is read from the run folder's header when $SIGNOFF_TEMP is unset.
At fast_cold the model predicts 1.57 dB of peaking with a 200 fF photodiode, 1.61 dB with
20 fF more on lx (`--scale clx=6.28`) and 1.26 dB with Rf 8% smaller, against 1.58, 1.63 and
1.28 dB from the transistors (design notes, section "The model"). The offset is the short
mismatch run's. Its closed form (threshold and length mismatch of the followers and the
sinks, 2.76 to 3.01 mV over the corners) lies 2 to 4% above the 200-sample sigma. The model's 8
offset samples and the echo bench's 8 (-1.70 to +4.02 mV at tt, above) are different draws,
because ngspice draws the mismatch in the order of the netlist and the two decks hold
different circuits, so their sample sigmas differ (3.35 and 2.1 mV at tt).

`make records` runs the model at the five corners with 200 offset samples (sigma 2.69 to 2.94
mV) and lists the input-referred noise density from 10 kHz to 5 GHz; the design notes hold the
tables (section "Model records"). doc/datasheet.md is the user guide, with the plots.

The drawn core alone (`signoff run signoff/tia_core.toml`, extracted, with the thick-oxide
sinks and the clamps): zero DRC errors, an LVS match, and the main stage's bandwidth on its
own bench at 1.69, 1.21, 1.97, 2.09 and 1.68 GHz at the five corners (row of the project's
own, at least 1.0 GHz). The extracted wiring puts 21 fF on each drain node, 18.2 fF (main)
and 18.3 fF (dummy) on each input with its fb wire (5.7 and 6.5 fF of it from the sink and
the clamp), 4.6 fF on each clamp's base node b, and about 1 aF from out to in and nothing from out to fb, inside the budgets of
30 fF, 20 fF and 0.5 fF.

Outside CI, on the same netlists: `make crossings` runs the ac, loop, echo and startup benches at
ten crossings of process, supply, temperature and passives (every row met), `make headroom`
runs 30 mismatch samples of the operating point at the two hot fast corners (schematic), and
`make margins` runs the ac and loop benches at the five corners with the photodiode at 200 to
350 fF, its series resistance at 10 and 200 ohm, and 20 fF more on lx. Their results, with
the failures, are in the design notes (sections "Crossings", "Headroom over mismatch" and
"Margins against the source"). The margins show where the source breaks a locked row: peaking
above 1.5 dB at fast_cold with a 200 fF photodiode (1.58 dB) or 20 fF more on lx (1.63 dB),
and bandwidth under 1.0 GHz at slow_hot with 350 fF (0.98 GHz) or 300 fF behind 200 ohm (0.92
GHz). These are listed in signoff/pending.

## Commands

```
make          # installs the Python packages (requirements.txt), builds the netlists (xschem), the coil model and the drawn core (Magic), then runs the main job: the echo bench at tt
make test     # pytest, the rule script on the drawn core, then signoff run on each configuration in signoff/, then prints signoff/pending
```

`.ci/run` installs the Debian packages that these use and calls `make test`; `make` installs the
Python packages itself, so on a machine with the EDA tools and the kit the two commands do
the whole set-up.
Records too long for CI, whose results are in the design notes:

| target | what it runs |
|---|---|
| `make crossings` | the ac, loop, echo and startup benches and the ambient, ambient_step, echo_train, overload, overload_light and alc_power_on benches at the ten crossings of `sweeps/crossings.toml` |
| `make headroom` | M1 and M2 margins over saturation in 30 fixed-seed mismatch samples at fast_hot and ff 1.14 V 125 C wcs, in the dark and under 100 uA of ambient light |
| `make feeds` | the branch currents of tia_core's vss and vdd feeds at ff 1.26 V 125 C, in the dark and under 200 uA of ambient light |
| `make sweep-coil` | the coil's inductance against bandwidth ratio and peaking at tt |
| `make rules` | LU.b and the wide-metal spacing rules on the drawn core (tools/rules.py; also part of `make test`) |
| `make layout-png` | doc/tia_core_layout.png from the GDS |
| `make records` | the model at the five corners: input-referred noise density from 10 kHz to 5 GHz and the offset over 200 fixed-seed samples |
| `make margins` | the ac and loop benches at the five corners with the photodiode, lx and ambient-light cases of roapeak/margins.py, in both forms of the extracted core; prints the tables and the misses of locked limits |
| `make clamp` | the input clamp's share of a 20 and a 100 uA echo against a core without it, the stage's 100 uA compression and the clamp's idle leakage, at the five corners and the crossings (roapeak/clamp.py) |
| `make noise-loop` | input-referred noise with the ambient loop on against `alc_en` low, at the five corners |
| `make blind-time` | the blind time after 500 uA of ambient light for 30 us, at the five corners |
| `make ambient-bound` | the datasheet's ambient-light bound: M1 and M2 margins at 10 to 200 uA over 10 fixed-seed samples at ff 1.14 V 125 C wcs, loop on and `alc_en` low |
| `make merged` | the ac and loop benches at the five corners on the extracted core with its fingers merged into the kit's ng devices (roapeak/merged.py, sweeps/merged.toml), beside the signed-off form |
| `make model-case` | the model's block results at tt, copied into tests/cases/model_tt for tests/test_model.py |
| `make plots` | the datasheet's plots in doc/ (tools/plots.py) from build/signoff/roapeak/spec, which `signoff run signoff/roapeak.toml` leaves |

The records run on the extracted core; `SCHEMATIC=1` (for example `make crossings SCHEMATIC=1`)
runs them on every cell's schematic. `make headroom` and `make ambient-bound` probe devices by
their schematic names and always run on the schematic.

## Tools

The build needs xschem, ngspice, Magic, netgen, KLayout, Python 3.11 with NumPy, pytest,
matplotlib (for the plots) and KLayout's module, and the IHP SG13G2 kit under `$PDK_ROOT`. The sign-off is `signoff`, a
tool that the project needs and does not contain: `signoff run signoff/roapeak.toml` runs
every bench at the locked corners and holds each figure to the specification's limits, and
`signoff run signoff/tia_core.toml` checks the drawn core (DRC, LVS, extraction and its own
row). Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that all that failed is listed in `signoff/pending`, the one list of what is not met or not
built yet. That list also holds the project's own misses (the margins against the source,
the stretch bandwidth) and the cells and records of later work.

## Files

```
xschem/      tia_core.sch sf_buffer.sch bias.sch          the leaf cells
             tia_core.sym sf_buffer.sym bias.sym          their symbols, pins in the schematics' port order
spice/       roapeak.spice                                roapeak_open, roapeak
layout/      tia_core.tcl fix_gds.py                      the drawn core (Magic), EXTBlock added to the GDS
roapeak/     coil.py coil.toml measure.py model.py        coil model; the benches' measurements; the model
             margins.py                                   the margins against the source (make margins)
             merged.py forms.py                           the extracted fingers merged into ng devices; both forms side by side (make merged)
             clamp.py compare.py                          the clamp's share and leakage (make clamp); one figure of two benches (make noise-loop)
benches/     photodiode.spice ac.sp shunt_peaking.sp loop.sp noise.sp echo.sp startup.sp
             headroom.sp tia_core_stage.sp feeds.sp
             clamp_echo.sp clamp_leak.sp noise_alc_off.sp blind_time.sp ambient_bound.sp   the records of the loop and the clamp
             model_op.sp model_stage.sp model_follower.sp the model's block decks
tests/       test_*.py faults/ cases/                     pytest; planted faults; a schematic placing the symbols,
                                                          the model's frozen block results
tools/       rules.py layout_png.py sweep_coil.py         rule script, layout picture, coil sweep
             plots.py                                     the datasheet's plots
signoff/     roapeak.limits.toml (the locked limits) roapeak.toml tia_core.toml pending
sweeps/      roapeak.toml crossings.toml merged.toml      the sweeps outside CI; merged.toml holds the merged form of tia_core
doc/         datasheet.md design-notes.md design_review.rst
             zt_corners.png coil_effect.png noise_density.png echo_corners.png tia_core_layout.png
```
