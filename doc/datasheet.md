# roapeak datasheet

roapeak is the analog front end of a pulsed-lidar receive channel on IHP SG13G2. It
converts the current of a photodiode's light echo into a pseudo-differential voltage
pulse (ref - out) that a comparator can time. It gives at least 66 dBohm and 1 GHz from a
250 fF photodiode with low input noise, on one 1.2 V supply.

Each of its two gain stages is a cascode common-source stage with resistive feedback.
A coil in series with the load resistor (shunt peaking) recovers the bandwidth that the
photodiode's capacitance would otherwise take, without more current or a smaller
feedback resistor. A PMOS current share from the constant-gm reference adds current to
the input device below the cascode, so the loop gain holds up when hot without more drop
across the load. A matched dummy stage, whose input sees a capacitor equal to photodiode
and pad, gives the reference output. Source followers, AC coupled to the stages, drive
the comparator.

## Block diagram

```
        vdd ─┬──────────────────────┬────────────────────────────┐
           coil_m                 coil_d                        bias ── vcas, vrb, vbn, vbp
             │ lx_m                 │ lx_d                      (beta multiplier
             RD                     RD                           + start-up)
 photodiode  │                      │
 250 fF,50 Ω ├ out_m ─ Cc ─ SF ─ out ── 100 fF comparator
 + 50 fF pad │                      ├ out_d ─ Cc ─ SF ─ ref ── 100 fF
 iph ─► in ─ M2 cascode ─ x ─ MS    M2 ─ x ─ MS   in_d ── cap_cmim 300 fF
        │    │              (PMOS   │             │
        │    M1              share) M1            │
        └ fb ┴ Rf                   Rf ┴ fb_d ────┘
   └───────────────── tia_core: both stages, drawn ─────┘
```

## Ports

| port | direction | what it carries |
|---|---|---|
| `in` | input | photodiode current (light flows into the pin) |
| `out` | output | main follower output, falls with light; drives a 100 fF comparator input |
| `ref` | output | dummy follower output, the comparator's reference; drives a 100 fF comparator input |
| `vdd` | supply | 1.14 to 1.26 V |
| `vss` | ground | substrate and return |

## Operating conditions

| condition | value |
|---|---|
| supply `vdd` | 1.14 to 1.26 V |
| temperature | -40 to 125 C |
| source on `in` | photodiode of 250 fF with 50 ohm in series, plus a 50 fF pad |
| load on `out` and on `ref` | 100 fF comparator input each |
| supply power | 4.56 mW at tt, no light |

Every figure in this datasheet is taken at the five corners below.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_hot | ss | 1.14 V | 125 C | wcs |
| slow_cold | ss | 1.14 V | -40 C | bcs |
| fast_cold | ff | 1.26 V | -40 C | bcs |
| fast_hot | ff | 1.14 V | 125 C | bcs |

## Using roapeak

The IP is the SPICE subcircuit `roapeak` in `spice/roapeak.spice` (ports `in out ref vdd
vss`). You can place it in a netlist as it is, or build it in your own xschem schematic
from the three leaf cells. Their symbols are `xschem/tia_core.sym`, `xschem/sf_buffer.sym`
and `xschem/bias.sym`. Wire them as `roapeak_open` in `spice/roapeak.spice` does:

| pins | connect to |
|---|---|
| tia_core `in_m` and `fb_m` | the photodiode (`in`) |
| tia_core `in_d` and `fb_d` | a 300 fF cap_cmim (14.14 um square) to `vss`, equal to photodiode and pad |
| tia_core `lx_m` and `lx_d` | `vdd`, each through its own coil |
| tia_core `out_m` | `in` of one sf_buffer, whose `out` is the pin `out` |
| tia_core `out_d` | `in` of a second sf_buffer, whose `out` is the pin `ref` |
| tia_core `vcas`, `vbp` | bias `vcas`, `vbp` |
| sf_buffer `vrb`, `vbn` (both buffers) | bias `vrb`, `vbn` |
| `vdd`, `vss` of every cell | the supply and ground |

Each symbol's pins are in the order of its schematic's ports. Note that xschem orders a
netlist's `.subckt` ports by the symbol's pins once a symbol sits beside its schematic, so
a reordered pin list would rewire the IP without any error. `fb_m` and `fb_d` are separate
pins only so that the loop bench can open each feedback loop.

The coil is the subcircuit `roapeak_coil` (ports `a b`), a lumped model of a 57 nH
octagonal spiral on TopMetal2 (9 turns, 370 um across, Q of 8 at 1 GHz) that `python -m
roapeak.coil` writes from `roapeak/coil.toml`. It has no symbol and is not drawn yet. Put
its `a` end on `vdd`, so that the oxide capacitance at that end sits on an AC ground and
only the other end's is part of the peaking network.

The bias block needs no external reference, and it starts by itself from the supply
ramp. It reaches its operating point within 0.52 us of the end of the ramp at every
corner.

### What the outputs do

Light pulls the main stage's drain down, so `out` falls and ref - out rises. A 20 uA echo
gives a pulse of 47 to 60 mV over the corners (see the echo plot). Each stage is AC
coupled into its follower, and the follower's gate is re-biased at `vrb`, so `out` and
`ref` each sit one follower gate-source voltage below `vrb`, whatever the stages' drain
levels. The sf_buffer schematic's notes give 0.22 to 0.47 V for `out` over the corners
and crossings, from the follower's own deck. Your comparator must accept an input common
mode in that range.

Because of the AC coupling, the response falls below its high-pass corner (1.8 to 3.7
MHz), and ref - out returns to its baseline after each echo. The baseline is the
untrimmed offset between main and dummy. It is -1.70 to +4.02 mV over 8 mismatch samples
at tt (sample standard deviation 2.1 mV). Over 200 samples the model puts its standard
deviation at 2.7 to 2.9 mV at the five corners, with the worst sample at 8.8 mV, so a
comparator threshold of about 9 mV above the baseline clears it.

## Results

The figures below come from `signoff run signoff/roapeak.toml`. In that run tia_core is
extracted from its drawn layout (capacitance only), while sf_buffer, bias, the coils and
the top level are schematics with estimated wire loads. signoff prints these figures as
"on the schematic" because two of the three cells are schematics; the core in them is the
extracted one. In the source column, "extracted core" means this netlist.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| midband transimpedance at 50 MHz (dBohm) | >= 66 | 68.26 | 69.06 | 67.28 | 67.37 | 67.14 | extracted core |
| -3 dB bandwidth (GHz) | >= 1.0 (stretch 1.5) | 1.75 | 1.28 | 1.97 | 2.09 | 1.78 | extracted core |
| peaking above midband (dB) | <= 1.5 | 0.00 | 0.00 | 0.27 | 0.75 | 0.01 | extracted core |
| high-pass corner (MHz) | < 5 | 1.99 | 1.82 | 2.51 | 2.51 | 3.65 | extracted core |
| loop phase margin, lesser loop (deg) | >= 50 | 76.5 | 77.7 | 75.4 | 74.5 | 79.7 | extracted core |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | <= 450 (stretch 350) | 134.7 | 149.5 | 125.0 | 122.7 | 156.2 | extracted core |
| echo gain, 20 uA echo (dBohm) | >= 66 | 68.80 | 69.50 | 67.79 | 67.99 | 67.37 | extracted core |
| start-up, slower of 10 ns and 20 us ramps (us) | <= 5 | 0.46 | 0.52 | 0.45 | 0.35 | 0.33 | extracted core |

| row at tt | limit | value | source |
|---|---|---|---|
| bandwidth over the circuit with both coils shorted | >= 1.4 x | 1.44 (1.75 against 1.22 GHz) | extracted core |
| the same ratio on the schematic | >= 1.4 x | 1.52 (1.92 against 1.27 GHz) | schematic |
| supply power, no light (mW) | <= 6 | 4.56 | extracted core |
| echo gain over 8 mismatch samples, least (dBohm) | >= 66 | 68.71 | extracted core |
| untrimmed offset of ref - out over the same samples (mV) | none | -1.70 to +4.02 | extracted core |
| model bandwidth error, worst of the five corners | <= 10 % | 0.0095 % (slow_hot) | model against extracted core |

Every row is met. The stretch bandwidth of 1.5 GHz is missed at slow_hot
(1.28 GHz). It is a stretch row and gates nothing. The noise meets its stretch of 350 nA
rms at every corner. The schematic ratio comes from `signoff sim signoff/roapeak.toml
shunt_peaking --corner tt --schematic`, which the specification places on the schematic
at typical.

The drawn core is also checked on its own by `signoff run signoff/tia_core.toml`, with
zero DRC errors and an LVS match. Its main stage alone reaches 1.75, 1.28, 2.01, 2.13 and
1.73 GHz at tt, slow_hot, slow_cold, fast_cold and fast_hot on the extracted netlist.

## Plots

Every plot below is made by `make plots` (tools/plots.py) from the folder of the same
`signoff run signoff/roapeak.toml`, with tia_core extracted and the other blocks
schematic.

![Transimpedance at the five corners](zt_corners.png)

The transimpedance |Zt| of ref - out at the five corners, with the 66 dBohm limit. The
legend gives each corner's midband value and -3 dB bandwidth.

![Transimpedance with and without the coils](coil_effect.png)

The transimpedance at tt with the coils, and with both coils shorted (their oxide
capacitance left on `vdd`), from the shunt_peaking bench.

![Input-referred noise density](noise_density.png)

The output noise density of ref - out over |Zt(f)| at the five corners. Below the
high-pass corner |Zt| falls, so the density referred through it rises. The noise row
itself refers the integrated output noise through the midband transimpedance.

![Echo response](echo_corners.png)

ref - out around the 20 uA echo (0.3 ns edges, 2 ns flat) at the five corners. Each
corner's own pre-echo baseline is subtracted, and time is counted from the echo's start.

![tia_core layout](tia_core_layout.png)

The drawn core, 41 x 40 um, rendered from the GDS that `layout/tia_core.tcl` writes
(`make layout-png`).

## Model

`roapeak/model.py` computes the transimpedance, bandwidth, noise and untrimmed offset of
ref - out from the blocks. At a corner, it simulates tia_core through its six ports (each
stage's in with fb joined, out and lx), the two followers through their inputs, and a
short mismatch run of the followers and the bias, and then solves the nodal equations of
the whole IP with the photodiode, the coils and the wire loads around them. You can run it
at any corner of `signoff/roapeak.toml`:

```
signoff sim signoff/roapeak.toml model --corner slow_hot
```

It prints its own figures, the transistors' bandwidth and transimpedance from the ac bench
run beside it (circuit_bw_ghz, circuit_zt_db), the bandwidth error and the largest dB error
from 0.1 to 2 GHz. Its log lists the shares of the output noise and each offset sample.
The figures below are from that command at the five corners, with tia_core extracted.

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| midband transimpedance (dBohm) | 68.26 | 69.06 | 67.28 | 67.37 | 67.14 |
| bandwidth (GHz) | 1.749 | 1.284 | 1.973 | 2.085 | 1.783 |
| bandwidth error against the transistors (%) | 0.0017 | 0.0095 | 0.0009 | 0.0007 | 0.0017 |
| largest error 0.1 to 2 GHz (dB) | 0.0003 | 0.0009 | 0.0009 | 0.0009 | 0.0008 |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | 134.85 | 149.56 | 125.17 | 122.89 | 156.37 |
| offset over 8 samples, sample sigma (mV) | 3.35 | 3.51 | 3.21 | 3.19 | 3.10 |
| offset over 8 samples, largest (mV) | +6.02 | +6.40 | +5.67 | +5.62 | +5.40 |

At tt, 85.8% of the output noise power comes from tia_core, 10.8% from the followers and
3.4% from the photodiode's series resistance and the coils.

`make records` runs the model at the five corners with 200 offset samples and lists the
input-referred noise density from 10 kHz to 5 GHz. Near 100 MHz the density is 3.2 to 4.1
pA/sqrt(Hz) (highest at fast_hot), and at 1 GHz 5.1 to 7.1 pA/sqrt(Hz). The standard
deviation of the offset over the 200 samples is 2.69 to 2.94 mV, and no sample exceeds
8.81 mV. The design notes give the whole tables (section "Model records").

## Open items

The project's pending list is empty: every row of the specification is met at the five
corners with tia_core extracted, and the three planted faults are caught. These limits of
this release remain:

- Only tia_core is drawn. The coils, the followers, the bias and the top level are
  schematics with estimated wire loads, and the coil's inductance comes from the
  current-sheet expression, not from a field solver.
- The stretch bandwidth of 1.5 GHz is missed at slow_hot (1.28 GHz).
- Magic extracts each finger of tia_core's devices as a device of its own, which adds gate
  fringe capacitance, so the extracted figures are somewhat pessimistic.
