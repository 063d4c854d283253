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
| `alc_en` | input | ambient-light cancellation on when high (tie to `vdd`, the product's mode); low holds the sink off in the dark only, and under light the sink still carries part of it (datasheet, "`alc_en` low") |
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
included. The coils, the followers, the bias, alc and the top level stay schematic with
estimated wire loads. The picture is made from the
GDS by `make layout-png` (tools/layout_png.py).

## Results

Every figure below is from `signoff run signoff/roapeak.toml` (run by `make test`) at commit
ed77848, with tia_core extracted from its present drawing (C only) and sf_buffer, bias, alc,
the coils and the top level as schematics with estimated wire loads. signoff's own printout
calls these figures "on the schematic", because three of the four cells are schematics; the
core in them is the extracted one. Every bench ties `alc_en` to `vdd`, so every row is
judged with the ambient loop present, and the locked rows are judged in the dark. Under
ambient light the loop's own noise reaches the input through the sink MKM, and the
input-referred noise rises well above the dark figures below (datasheet, "Operating
conditions"). The corners are the five locked ones: tt; slow_hot
(ss, 1.14 V, 125 C, passives wcs); slow_cold (ss, 1.14 V, -40 C, bcs); fast_cold (ff, 1.26
V, -40 C, bcs); fast_hot (ff, 1.14 V, 125 C, bcs). The margin column is the worst corner's
distance from the limit.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | margin, status |
|---|---|---|---|---|---|---|---|
| midband transimpedance (dBohm) | >= 66 | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 1.10 dB, met |
| bandwidth (GHz) | >= 1.0 | 1.652 | 1.188 | 1.896 | 2.012 | 1.669 | 0.188 GHz, met |
| bandwidth, stretch (GHz) | >= 1.5 | 1.652 | 1.188 | 1.896 | 2.012 | 1.669 | missed at slow_hot (stretch, gates nothing) |
| peaking above midband (dB) | <= 1.5 | 0.00 | 0.00 | 0.00 | 0.28 | 0.00 | 1.22 dB, met |
| high-pass corner (MHz) | < 5 | 0.99 | 0.91 | 1.26 | 1.25 | 1.81 | 3.19 MHz, met |
| loop phase margin, lesser loop (deg) | >= 50 | 76.9 | 78.0 | 76.1 | 75.4 | 80.2 | 25.4 deg, met |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | <= 450 | 138.1 | 151.9 | 127.8 | 127.3 | 159.7 | 290 nA, met |
| noise, stretch (nA rms) | <= 350 | 138.1 | 151.9 | 127.8 | 127.3 | 159.7 | met (stretch) |
| function: echo gain at every corner (dBohm) | >= 66 | 68.68 | 69.41 | 67.69 | 67.88 | 67.35 | 1.35 dB, met |
| start-up, slower of 10 ns and 20 us ramps (us) | <= 5 | 0.56 | 0.63 | 0.52 | 0.48 | 0.44 | 4.37 us, met |
| bandwidth over the coil-shorted circuit | >= 1.4 x | 1.42 | | | | | 0.02, met, tt only |
| supply power (mW) | <= 6 | 4.56 | | | | | 1.44 mW, met, tt only |
| function at tt over 8 mismatch samples, least (dBohm) | >= 66 | 68.62 | | | | | 2.62 dB, met, tt only |
| model bandwidth error (%), model against the transistors | <= 10 | 0.57 | 0.40 | 0.66 | 0.58 | 0.05 | 9.34 points, met |

Rows of the project's own, unlocked, in signoff/roapeak.toml, from the same run:

| row (bench) | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | margin, status |
|---|---|---|---|---|---|---|---|
| ambient_transimpedance, 100 uA of light (ambient, dBohm) | >= 66 | 67.92 | 68.74 | 66.94 | 67.03 | 66.87 | 0.87 dB, met |
| ambient_bandwidth, 100 uA (ambient, GHz) | >= 1.0 | 1.674 | 1.215 | 1.911 | 2.024 | 1.688 | 0.215 GHz, met |
| ambient_peaking above 50 MHz, 100 uA (ambient, dB) | <= 1.5 | 0.00 | 0.00 | 0.00 | 0.37 | 0.00 | 1.13 dB, met |
| the same with 200 uA: Zt, bandwidth, peaking above 50 MHz (printed) | | 67.75, 1.685, 0.00 | 68.59, 1.229, 0.00 | 66.79, 1.917, 0.00 | 66.88, 2.031, 0.42 | 66.71, 1.702, 0.00 | printed only |
| ambient_settling, slower edge of a 100 uA step (ambient_step, us) | <= 20 | 5.84 | 9.67 | 5.26 | 3.11 | 4.36 | 10.3 us, met |
| ambient_error, out_m lit against dark (ambient_step, mV) | <= 5 | 0.21 | 0.26 | 0.16 | 0.40 | 0.33 | 4.60 mV, met |
| ambient_overshoot (ambient_step, %) | <= 10 | 0.95 | 0.06 | 1.12 | 2.61 | 1.87 | 7.4 points, met |
| baseline_shift over 20 echoes of 100 uA (echo_train, mV) | <= 1 | 0.053 | 0.151 | 0.020 | 0.007 | 0.014 | 0.85 mV, met |
| echo_under_loop, 20 uA echo, loop on against alc_en low (echo_train, dB) | <= 0.2 | 0.002 | 0.003 | 0.000 | 0.002 | 0.001 | 0.197 dB, met |
| input_protected, vdd less the input's peak with 5 mA (overload, mV) | >= 0 | 166.8 | 38.6 | 73.7 | 276.1 | 155.6 | 38.6 mV, met |
| recovery, 2 uA echo 50 ns after 1 mA, dark (overload, dB) | <= 1 | 0.20 | 0.15 | 0.36 | 0.31 | 0.49 | 0.51 dB, met |
| recovery_in_light, 100 uA, after 1 and 5 mA (overload_light, dB) | <= 1 | 0.18 | 0.10 | 0.25 | 0.30 | 0.27 | 0.70 dB, met |
| the same under 200 uA (printed) | | 0.26 | 0.12 | 0.44 | 0.40 | 0.32 | printed only |
| alc_power_on, vk starting at vdd (alc_power_on, us) | <= 30 | 6.9 | 5.9 | 4.9 | 5.9 | 3.9 | 23.1 us, met |
| alc_offset, first stage's offset sigma over 30 samples (alc_block, mV) | <= 1.7 | 1.03 | | | | | 0.67 mV, met, tt only |

The peaking rows read the largest |Zt| above 50 MHz. Under light the response also peaks at
a few MHz, which they do not read (datasheet, "Results").

The specification places the shunt-peaking ratio on the schematic at typical: `signoff sim
signoff/roapeak.toml shunt_peaking --corner tt --schematic` gives 1.495 (1.812 GHz against
1.212 GHz with the coils shorted, at commit ed77848); with the core extracted, as in the
table, it is 1.42 (1.652 against 1.163 GHz), 1.4% above the limit. The untrimmed offset of ref - out over the 8 mismatch
samples at tt (echo bench, same run) is -3.92 to +5.05 mV (sample sigma 2.9 mV). The planted
faults (the beta multiplier's ratio devices swapped; the follower's RB entered a tenth as
long; the integrator's inputs swapped; a dummy half's gate drawn onto the main input) are
caught by the start-up row, the high-pass row, the ambient_error row (19.3 mV at slow_hot,
over the limit at four corners of five) and LVS.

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
parameter with how it is read (section "The model"). The figures below are from the model bench of the same `signoff
run signoff/roapeak.toml` (commit ed77848, tia_core extracted), with the ac bench that the
model runs beside it; t0 was read again from those run folders with `python3 -m
roapeak.model --dir build/signoff/roapeak/spec/model/CORNER --no-sim` after the gate's own
conductance was added to it:

| model figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| stage transconductance gm1_ms (mS) | 16.20 | 13.56 | 16.41 | 19.10 | 16.42 |
| input capacitance cin_ff (fF) | 243.8 | 241.7 | 246.1 | 249.2 | 247.0 |
| the input's own conductance gin_us, the clamp and the sink (uS) | 15.6 | 7.1 | 14.8 | 30.4 | 11.2 |
| RD, Rf (ohm) | 795, 3461 | 889, 3870 | 712, 3097 | 712, 3097 | 730, 3178 |
| loop gain at DC, t0 (as the loop bench reads it) | 11.68 | 10.98 | 11.22 | 12.08 | 10.54 |
| forward gain at DC, a0 | 10.01 | 9.15 | 9.42 | 10.79 | 8.91 |
| follower gain gsf | 0.856 | 0.843 | 0.862 | 0.862 | 0.835 |
| midband transimpedance (dBohm) | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 |
| bandwidth (GHz) | 1.661 | 1.193 | 1.909 | 2.024 | 1.670 |
| bandwidth error against the transistors (%) | 0.57 | 0.40 | 0.66 | 0.58 | 0.05 |
| peaking, model and transistors (dB) | 0.00, 0.00 | 0.00, 0.00 | 0.00, 0.00 | 0.34, 0.28 | 0.00, 0.00 |
| peaking error, model minus transistors (dB) | 0.00 | 0.00 | 0.00 | +0.06 | 0.00 |
| largest error against the transistors, 0.1 to 2 GHz (dB) | 0.10 | 0.04 | 0.17 | 0.15 | 0.03 |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | 137.7 | 151.1 | 127.6 | 127.1 | 159.1 |
| untrimmed offset over 8 samples, sample sigma (mV) | 3.35 | 3.51 | 3.21 | 3.19 | 3.10 |

The loop bench's dummy loop reads t0 11.69, 10.99, 11.22, 12.09 and 10.55, within 0.1% of
the model. Its main loop reads less (10.02 at tt, 5.24 at fast_hot), because at the bench's
lowest frequency, 100 kHz, alc's path from out_m through MKM to in is still closed around
the break, and the model holds vk still; with `alc_en` low the main loop reads 11.69 at tt
and 10.54 at fast_hot (a scratch copy of the loop bench, not committed). The noise bench
reads 138.1, 151.9, 127.8, 127.3 and 159.7 nA, so the model lies 0.1 to 0.5% below it.

You can change a parameter without rerunning the blocks. Give the run folder of a corner,
for example:

```
python3 -m roapeak.model --dir build/signoff/model/spec/model/fast_cold --no-sim --photodiode-ff 200
```

with `--scale NAME=FACTOR` (for example `rf=0.92`), `--coil-nh N` or `--photodiode-ff N`.
The corner's temperature is read from the run folder's header when $SIGNOFF_TEMP is unset.
At fast_cold the model predicts 1.14 dB of peaking with a 200 fF photodiode, 1.13 dB with
20 fF more on lx (`--scale clx=6.28`) and 1.41 dB with 200 fF behind 10 ohm, against 1.07,
1.06 and 1.34 dB from the transistors (`make margins`; design notes, section "The model").
The offset is the short mismatch run's. Its closed form (threshold and length mismatch of
the followers and the sinks, 2.76 to 3.01 mV over the corners) lies 2 to 4% above the
200-sample sigma. The model's 8 offset samples and the echo bench's 8 (-3.92 to +5.05 mV at
tt, above) are different draws, because ngspice draws the mismatch in the order of the
netlist and the two decks hold different circuits, so their sample sigmas differ (3.35 and
2.9 mV at tt).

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

Outside CI, on the same netlists: `make crossings` runs every bench that has a row at ten
crossings of process, supply, temperature and passives, `make headroom` runs 30 mismatch
samples of the operating point at the two hot fast corners (schematic), and `make margins`
runs the ac and loop benches at the five corners with the photodiode at 200 to 350 fF, its
series resistance at 10 and 200 ohm, 20 fF more on lx and 50 to 200 uA of ambient light,
in both forms of the extracted core. Their results are in the design notes (sections
"Crossings", "Headroom over mismatch", "Margins against the source" and "Two forms of the
extracted core"). The margins show where the source breaks a locked row: bandwidth under
1.0 GHz at slow_hot with a 350 fF photodiode (0.923 GHz) or 300 fF behind 200 ohm (0.876
GHz); in the merged form also peaking of 1.56 dB at fast_cold with 200 fF behind 10 ohm.
These are listed in signoff/pending.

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

Prerequisites on a fresh machine:

- the EDA tools on PATH: ngspice, xschem, Magic, netgen and KLayout;
- the IHP SG13G2 kit under `$PDK_ROOT` (`.ci/run` takes `/opt/pdk` when it is unset);
- `signoff`, the sign-off command, on PATH;
- the Debian packages make, patch (signoff plants the faults with it), coreutils and
  rsync, which `.ci/run` installs with apt;
- Python 3.11 with pip; `make` installs NumPy, pytest, matplotlib and KLayout's module
  from requirements.txt.

The sign-off is `signoff`, a tool that the project needs and does not contain: `signoff
run signoff/roapeak.toml` runs every bench at the locked corners and holds each figure to
the specification's limits and the project's own rows, and `signoff run
signoff/tia_core.toml` checks the drawn core (DRC, LVS, extraction and its own row). Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is listed in `signoff/pending`, the one list of what is not met or not built
yet. That list also holds the project's own misses (the margins against the source, the
stretch bandwidth, budgets of the plan) and the cells, records and review findings of later work,
under keys that are not signoff's checks. Those rows are not judged by signoff, so both
configurations end in SIGNOFF PASS while they stand open; `make test` prints the list after
the verdicts.

## Files

```
xschem/      tia_core.sch sf_buffer.sch bias.sch alc.sch  the leaf cells
             tia_core.sym sf_buffer.sym bias.sym alc.sym  their symbols, pins in the schematics' port order
spice/       roapeak.spice                                roapeak_open, roapeak
layout/      tia_core.tcl fix_gds.py                      the drawn core (Magic), EXTBlock added to the GDS
roapeak/     coil.py coil.toml measure.py                 coil model; the benches' measurements
             model.py spice.py                            the model; its SPICE reading and ngspice runs
             margins.py                                   the margins against the source (make margins)
             merged.py forms.py                           the extracted fingers merged into ng devices; both forms side by side (make merged)
             clamp.py compare.py                          the clamp's share and leakage (make clamp); one figure of two benches (make noise-loop)
benches/     photodiode.spice ac.sp shunt_peaking.sp loop.sp noise.sp echo.sp startup.sp
             ambient.sp ambient_step.sp echo_train.sp overload.sp overload_light.sp
             alc_power_on.sp alc_block.sp                 the benches of the ambient loop and the clamp
             headroom.sp tia_core_stage.sp feeds.sp
             clamp_echo.sp clamp_leak.sp noise_alc_off.sp blind_time.sp ambient_bound.sp   the records of the loop and the clamp
             model_op.sp model_stage.sp model_follower.sp model_bias.sp model_alc.sp   the model's block decks
tests/       test_*.py                                    pytest
             faults/                                      the planted faults (patches applied to a copy)
             cases/                                       a schematic placing the symbols, the model's frozen block
                                                          results, a small extracted netlist for roapeak.merged
tools/       rules.py layout_png.py sweep_coil.py         rule script, layout picture, coil sweep
             plots.py                                     the datasheet's plots
signoff/     roapeak.limits.toml (the locked limits) roapeak.toml tia_core.toml pending
sweeps/      roapeak.toml crossings.toml merged.toml      the sweeps outside CI; merged.toml holds the merged form of tia_core
doc/         datasheet.md design-notes.md design_review.rst
             zt_corners.png coil_effect.png noise_density.png echo_corners.png ambient_step.png tia_core_layout.png
```
