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

For a receiver in daylight, an ambient-light cancellation loop (cell alc with the sink MKM
at the input) carries the DC photocurrent of ambient light, so that the stage keeps its
operating point and its bandwidth, and an input clamp on each input holds the input under
vdd through echoes of up to 5 mA from retroreflectors. Both are on in the product's mode
(`alc_en` high), and every figure below is taken with them, in the dark unless it names
ambient light.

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

 in ── MKM (sink, gate vk) ── vss        in_d ── MKD (held off) ── vss
 in ── clamp (MPC on vcl, two npn) ── vss   in_d ── clamp, the same
 out_m, out_d ── alc: low-pass each, integrate out_d - out_m onto vk ── vk, vcl
                 alc_en low, or the bias not started: vk pulled to vss
```

## Ports

| port | direction | what it carries |
|---|---|---|
| `in` | input | photodiode current (light flows into the pin) |
| `out` | output | main follower output, falls with light; drives a 100 fF comparator input |
| `ref` | output | dummy follower output, the comparator's reference; drives a 100 fF comparator input |
| `alc_en` | input | ambient-light cancellation on when high (tie to `vdd`, the product's mode); low holds the sink off in the dark only (see "`alc_en` low") |
| `vdd` | supply | 1.14 to 1.26 V |
| `vss` | ground | substrate and return |

## Operating conditions

| condition | value |
|---|---|
| supply `vdd` | 1.14 to 1.26 V |
| temperature | -40 to 125 C |
| source on `in` | photodiode of 250 fF with 50 ohm in series, plus a 50 fF pad |
| load on `out` and on `ref` | 100 fF comparator input each |
| supply power, no light | 4.56 mW at tt; 4.34 (slow_hot), 3.68 (slow_cold), 5.26 (fast_cold) and 6.11 mW (fast_hot) |
| ambient (DC) photocurrent on `in` | up to 200 uA with `alc_en` high; up to 20 uA with `alc_en` low |

The ambient-light bound is the largest DC photocurrent, of 10, 20, 50, 100 and 200 uA, at
which every input device and cascode stays above saturation in each of 10 fixed-seed
mismatch samples at ff, 1.14 V, 125 C with wcs passives (`make ambient-bound`, schematic).
With `alc_en` high the least margin is still 21.0 mV at 200 uA, the largest current tried.
With `alc_en` low 20 uA leaves 1.3 mV in the worst sample, and 50 uA takes an input device
or cascode 4.3 mV below saturation in one sample of 10. These bounds come from the
schematic (run at commit ed77848). The
supply power is the echo bench's mean supply power before the echo (same run as the
results below); the specification limits it at tt only, where it is 4.56 mW against 6 mW.
The listed powers do not cover fast transistors at 1.26 V and 125 C, a condition that is
neither a corner nor a crossing. There the power is higher than fast_hot's.

The specification's rows are met in the dark. Under ambient light the loop's own noise
reaches the input through the sink MKM, whose gm grows with the light, so the
input-referred noise rises well above the dark figures in the results table. It fails 450
nA rms with 100 uA at some corners and with 200 uA at every corner (design notes, "Noise
with the loop on against alc_en low").

Every figure in this datasheet is taken at the five corners below.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow_hot | ss | 1.14 V | 125 C | wcs |
| slow_cold | ss | 1.14 V | -40 C | bcs |
| fast_cold | ff | 1.26 V | -40 C | bcs |
| fast_hot | ff | 1.14 V | 125 C | bcs |

## Ambient light, overload and power-on

**Ambient-light cancellation (`alc_en` high).** alc low-passes each stage's drain (40 kohm
rhigh into 1.0 pF, about 4 MHz) and integrates out_d - out_m onto vk, the gate of the
thick-oxide sink MKM on the main input. Light lowers out_m, so vk rises until MKM carries
the ambient photocurrent and Rf carries none of it; out_m then sits within 0.4 mV of its
dark value (row ambient_error). The dummy's sink MKD is held off, so the dummy's operating
point never moves with the light. The loop crosses over at about 0.2 to 0.6 MHz at 100 uA (alc's schematic notes), so ref - out
keeps a high-pass corner of 0.91 to 1.81 MHz in the dark (the follower's coupling) and 0.70
to 1.21 MHz with 100 uA of light: an echo of a few ns passes, and the ambient level does
not. A 100 uA step of light, either way, settles within 5 mV of the dark level in 3.1 to
9.7 us with at most 2.6% overshoot (ambient_step plot below). 20 echoes of 100 uA at 1 us
intervals under 100 uA of light move the baseline of ref - out by at most 0.15 mV, and a
20 uA echo in the dark reads the same with the loop on and with `alc_en` low within 0.003
dB.

**`alc_en` low.** In the dark MEN holds vk at vss and the sink is off. Under light the
integrator stays on, and only its output is pulled down. Light lowers out_m, the first
stage pulls o1 down, and MCS (8u/2u) overpowers MEN (0.5u/2u), so vk rises and the sink
carries part of the light. That share depends on the corner, so the IP is then not a plain
transimpedance stage. Ambient light must stay within 20 uA in this mode (operating
conditions). In the dark the loop adds at most 0.63% to the input-referred noise against
`alc_en` low (design notes, `make noise-loop`).

**Input clamp.** Each input (main and dummy alike) has two npn13G2 to vss whose base MPC
feeds from the input. MPC's gate vcl sits one PMOS knee below a replica of M1's gate
voltage (in alc), so the clamp stays off at the input's idle voltage at every temperature
and turns on when an echo lifts the input. With a 5 mA, 2 ns echo the input stays 38.6 mV
(slow_hot) or more under vdd. Idle, each clamp leaks 0.25 to 0.47 uA at 125 C and up to
0.87 uA at -40 C (fast_cold) from its input, the same on both inputs; it takes at most
0.085 dB of a 20 or 100 uA echo against the same circuit without it (`make clamp`, design
notes). Its devices add about 13 fF to each input (a scratch ac estimate at tt, not a
recorded run), over the architecture's 5 fF budget; each smaller clamp tried let the input
rise above vdd with 5 mA (design notes, "The clamp"). The bandwidth rows are met with it, and the
miss is listed in signoff/pending.

**After a strong echo.** A 1 mA echo holds out_m near 0 V for about 3 ns. A 2 uA echo 50
ns later reads within 0.49 dB of a lone one in the dark (fast_hot), and 2 uA echoes 50 ns
to 1 us after a 1 mA or a 5 mA echo read within 0.30 dB under 100 uA of light and 0.44 dB
under 200 uA. The loop has no hold; the kick of a strong echo stays inside these figures.

**Power-on.** alc holds vk at vss until the bias has started. With
vk starting at vdd (a supply dip) while the supply ramps, a 20 uA echo reads within 1 dB
of its settled height 3.9 to 6.9 us after the ramp's end (row alc_power_on).

**Light beyond the sink's range.** 500 uA for 30 us is beyond the sink at the slow corners,
where out_m falls 127 to 378 mV; after the light goes dark the IP is blind for 5.4 us there
(2.4 us at tt, 1.4 us at the fast corners; `make blind-time` at commit ed77848, tia_core extracted; the schematic gives the same).

## Using roapeak

The IP is the SPICE subcircuit `roapeak` in `spice/roapeak.spice` (ports `in out ref alc_en
vdd vss`). You can place it in a netlist as it is, or build it in your own xschem schematic
from the four leaf cells. Their symbols are `xschem/tia_core.sym`, `xschem/sf_buffer.sym`,
`xschem/bias.sym` and `xschem/alc.sym`. Wire them as `roapeak_open` in `spice/roapeak.spice` does:

| pins | connect to |
|---|---|
| tia_core `in_m` and `fb_m` | the photodiode (`in`) |
| tia_core `in_d` and `fb_d` | a 300 fF cap_cmim (14.14 um square) to `vss`, equal to photodiode and pad |
| tia_core `lx_m` and `lx_d` | `vdd`, each through its own coil |
| tia_core `out_m` | `in` of one sf_buffer, whose `out` is the pin `out` |
| tia_core `out_d` | `in` of a second sf_buffer, whose `out` is the pin `ref` |
| tia_core `vcas`, `vbp` | bias `vcas`, `vbp` |
| sf_buffer `vrb`, `vbn` (both buffers) | bias `vrb`, `vbn` |
| alc `out_m`, `out_d` | tia_core `out_m`, `out_d` (the drains, beside the followers) |
| alc `vk`, `vcl` | tia_core `vk`, `vcl` (the sink's gate and the clamps' gate) |
| alc `alc_en` | the pin `alc_en`: `vdd` for the product's mode, `vss` for the mode of "`alc_en` low" above |
| alc `vbn`, `vbp` | bias `vbn`, `vbp` |
| `vdd`, `vss` of every cell | the supply and ground; tia_core's two vss pins (Metal2 and Metal3, one at each end of its source bus) must both be joined, and its vdd is fed from above on Metal4 or higher over the strap (one Metal3 end pin alone would overload the rail's end) |

Each symbol's pins are in the order of its schematic's ports. Note that xschem orders a
netlist's `.subckt` ports by the symbol's pins once a symbol sits beside its schematic, so
a reordered pin list would rewire the IP without any error. `fb_m` and `fb_d` are separate
pins only so that the loop bench can open each feedback loop. Each is drawn 1 um from its
stage's in pin, and the feedback wire up to it is part of the extracted core, so join each
fb pin to its in pin directly, with no wire of your own between them.

The coil is the subcircuit `roapeak_coil` (ports `a b`), a lumped model of a 57 nH
octagonal spiral on TopMetal2 (9 turns, 370 um across, Q of 8 at 1 GHz) that `python -m
roapeak.coil` writes from `roapeak/coil.toml`. It has no symbol and is not drawn yet. Put
its `a` end on `vdd`, so that the oxide capacitance at that end sits on an AC ground and
only the other end's is part of the peaking network.

The bias block needs no external reference, and it starts by itself from the supply
ramp. It reaches its operating point within 0.63 us of the end of the ramp at every
corner (0.56 us at tt, results table).

### What the outputs do

Light pulls the main stage's drain down, so `out` falls and ref - out rises. A 20 uA echo
gives a pulse of 47 to 59 mV over the corners (see the echo plot). Each stage is AC
coupled into its follower, and the follower's gate is re-biased at `vrb`, so `out` and
`ref` each sit one follower gate-source voltage below `vrb`, whatever the stages' drain
levels. The sf_buffer schematic's notes give 0.22 to 0.47 V for `out` over the corners
and crossings, from the follower's own deck. That range does not cover fast transistors at
1.26 V and 125 C, where `out` and `ref` both sit above 0.47 V. Your comparator must accept
an input common mode in that range, and a higher one wherever fast silicon can run at 1.26 V
and 125 C.

Because of the AC coupling, the response falls below its high-pass corner (0.91 to 1.81
MHz in the dark), and ref - out returns to its baseline after each echo. The baseline is
the untrimmed offset between main and dummy. It is -3.92 to +5.05 mV over 8 mismatch
samples at tt (sample standard deviation 2.9 mV). Over 200 samples the model puts its standard
deviation at 2.7 to 2.9 mV at the five corners, with the worst sample at 8.8 mV, so a
comparator threshold of about 9 mV above the baseline clears it.

## Results

The figures below come from `signoff run signoff/roapeak.toml` at commit ed77848. In that
run tia_core is extracted from its drawn layout (capacitance only), while sf_buffer, bias,
alc, the coils and the top level are schematics with estimated wire loads, and `alc_en` is
tied to `vdd`. signoff prints these figures as "on the schematic" because three of the four
cells are schematics; the core in them is the extracted one. In the source column,
"extracted core" means this netlist. The margin is the worst corner's distance from the
limit.

| row | limit | tt | slow_hot | slow_cold | fast_cold | fast_hot | margin | source |
|---|---|---|---|---|---|---|---|---|
| midband transimpedance at 50 MHz (dBohm) | >= 66 | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 1.10 dB | extracted core |
| -3 dB bandwidth (GHz) | >= 1.0 (stretch 1.5) | 1.65 | 1.19 | 1.90 | 2.01 | 1.67 | 0.19 GHz | extracted core |
| peaking above midband (dB) | <= 1.5 | 0.00 | 0.00 | 0.00 | 0.28 | 0.00 | 1.22 dB | extracted core |
| high-pass corner (MHz) | < 5 | 0.99 | 0.91 | 1.26 | 1.25 | 1.81 | 3.19 MHz | extracted core |
| loop phase margin, lesser loop (deg) | >= 50 | 76.9 | 78.0 | 76.1 | 75.4 | 80.2 | 25.4 deg | extracted core |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | <= 450 (stretch 350) | 138.1 | 151.9 | 127.8 | 127.3 | 159.7 | 290 nA | extracted core |
| echo gain, 20 uA echo (dBohm) | >= 66 | 68.68 | 69.41 | 67.69 | 67.88 | 67.35 | 1.35 dB | extracted core |
| start-up, slower of 10 ns and 20 us ramps (us) | <= 5 | 0.56 | 0.63 | 0.52 | 0.48 | 0.44 | 4.37 us | extracted core |
| Zt with 100 uA of ambient light (dBohm) | >= 66 | 67.92 | 68.74 | 66.94 | 67.03 | 66.87 | 0.87 dB | extracted core |
| bandwidth with 100 uA (GHz) | >= 1.0 | 1.67 | 1.21 | 1.91 | 2.02 | 1.69 | 0.21 GHz | extracted core |
| peaking above 50 MHz with 100 uA (dB) | <= 1.5 | 0.00 | 0.00 | 0.00 | 0.37 | 0.00 | 1.13 dB | extracted core |
| Zt, bandwidth, peaking above 50 MHz with 200 uA | printed | 67.75, 1.69, 0.00 | 68.59, 1.23, 0.00 | 66.79, 1.92, 0.00 | 66.88, 2.03, 0.42 | 66.71, 1.70, 0.00 | | extracted core |
| settling after a 100 uA step, slower edge (us) | <= 20 | 5.84 | 9.67 | 5.26 | 3.11 | 4.36 | 10.3 us | extracted core |
| out_m lit against dark (mV) | <= 5 | 0.21 | 0.26 | 0.16 | 0.40 | 0.33 | 4.60 mV | extracted core |
| overshoot after either edge (%) | <= 10 | 0.95 | 0.06 | 1.12 | 2.61 | 1.87 | 7.4 points | extracted core |
| baseline shift over 20 echoes of 100 uA (mV) | <= 1 | 0.053 | 0.151 | 0.020 | 0.007 | 0.014 | 0.85 mV | extracted core |
| 20 uA echo, loop on against `alc_en` low (dB) | <= 0.2 | 0.002 | 0.003 | 0.000 | 0.002 | 0.001 | 0.197 dB | extracted core |
| vdd less the input's peak, 5 mA echo (mV) | >= 0 | 166.8 | 38.6 | 73.7 | 276.1 | 155.6 | 38.6 mV | extracted core |
| 2 uA echo 50 ns after 1 mA, dark (dB off) | <= 1 | 0.20 | 0.15 | 0.36 | 0.31 | 0.49 | 0.51 dB | extracted core |
| 2 uA echoes after 1 and 5 mA, 100 uA of light (dB off) | <= 1 | 0.18 | 0.10 | 0.25 | 0.30 | 0.27 | 0.70 dB | extracted core |
| the same under 200 uA (dB off) | printed | 0.26 | 0.12 | 0.44 | 0.40 | 0.32 | | extracted core |
| power-on with vk starting at vdd (us) | <= 30 | 6.9 | 5.9 | 4.9 | 5.9 | 3.9 | 23.1 us | extracted core |

The first eight rows are the specification's locked rows; the rest are the project's own
rows for the ambient loop and the clamp (signoff/roapeak.toml).

The peaking rows read the largest |Zt| above 50 MHz against its 50 MHz value. Under light
the response also peaks at a few MHz, where the ambient loop's crossover, which rises with
MKM's gm, meets the followers' high-pass. That peak is larger than 1.5 dB with 200 uA at tt
and at the fast corners.

| row at tt | limit | value | source |
|---|---|---|---|
| bandwidth over the circuit with both coils shorted | >= 1.4 x | 1.42 (1.65 against 1.16 GHz) | extracted core |
| the same ratio on the schematic | >= 1.4 x | 1.495 (1.812 against 1.212 GHz) | schematic |
| supply power, no light (mW) | <= 6 | 4.56 | extracted core |
| echo gain over 8 mismatch samples, least (dBohm) | >= 66 | 68.62 | extracted core |
| untrimmed offset of ref - out over the same samples (mV) | none | -3.92 to +5.05 | extracted core |
| alc's first-stage offset over 30 samples, sigma (mV) | <= 1.7 | 1.03 | alc schematic |
| model bandwidth error, worst of the five corners | <= 10 % | 0.66 % (slow_cold) | model against extracted core |

Every row is met. The stretch bandwidth of 1.5 GHz is missed at slow_hot (1.19 GHz); it is
a stretch row and gates nothing. The noise meets its stretch of 350 nA rms at every
corner. The coil ratio with the core extracted, 1.42, is 1.4% above its limit; the
specification places it on the schematic at typical (`signoff sim signoff/roapeak.toml
shunt_peaking --corner tt --schematic`, 1.495).

Between the five corners, `make crossings` runs every bench with a row at ten further
crossings of process (tt, ss, ff, sf, fs), supply (1.14 to 1.26 V), temperature (-40 to
125 C) and passives (bcs, wcs), with tia_core extracted (commit ed77848). Every row is met
at every crossing. The least bandwidth over the corners and crossings is 1.140 GHz at ff,
1.14 V, 125 C with wcs passives (against slow_hot's 1.188 GHz); the least transimpedance
67.13 dBohm (ss, 1.14 V, 125 C, bcs), which is also where the input comes closest to vdd
with 5 mA (40.9 mV under it); the supply power at the crossings reaches 5.68 mW at tt and
125 C. The design notes give every crossing (section "Crossings").

The drawn core is also checked on its own by `signoff run signoff/tia_core.toml`, with
zero DRC errors and an LVS match. Its main stage alone reaches 1.69, 1.21, 1.97, 2.09 and
1.68 GHz at tt, slow_hot, slow_cold, fast_cold and fast_hot on the extracted netlist. The
extraction holds the whole feedback wire: Rf stands beside its cascode and its fb pin lies
1 um from the in pin, so the top level joins them with no wire.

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

![Ambient-light step](ambient_step.png)

out_m, less its dark value, as 100 uA of ambient light is switched on (100 ns edge) and
off again 30 us later, at the five corners, from the ambient_step bench. The first
excursion of each edge (a few hundred mV, given in the legend) runs off the scale so that
the 5 mV band in which the settling row is judged can be read. The legend gives the slower
edge's settling time.

![tia_core layout](tia_core_layout.png)

The drawn core, 49.2 x 52.3 um, rendered from the GDS that `layout/tia_core.tcl` writes
(`make layout-png`).

## Model

`roapeak/model.py` is roapeak written as its small-signal equations. At a corner it runs
each block alone at its ports, reads named parameters at single frequencies, and evaluates
closed forms for the transimpedance, bandwidth, noise and offset of ref - out. With s = j
omega, each stage is

```
Gm(s)   = gm1 (1 - s tau_z) / (1 + s tau_x)                  cascode transconductance
Gf(s)   = 1/Rf + s Cio                                       feedback
Y_I(s)  = Gin + s (Cin - Cm + Cfb) + s Cm / (1 + s tau_m) + Y_S   input, Miller part through x
Y_S(s)  = s Cpad + s Cj / (1 + s Cj Rs)                      the photodiode
Z_lx(s) = 1 / (s (Clx + Cw_lx + Cox/2) + 1 / (R_L + s L))     the coil to vdd
Y_F(s)  = gf + s Cf + s^2 kf / (1 + s/omega_sf)               the follower's input
Y_A(s)  = s cl / (1 + s rl cl) + s ca                         alc's low-pass at each drain
Y_L(s)  = go - s^2 ko + s (Cout + Cw_out) + Y_F + Y_A + 1 / (RD + Z_lx)   load at out
A(s)    = (Gm - Gf) / (Y_L + Gf)                             forward gain
h_in(s) = -A / (Y_I + (1 + A) Gf)                            out per ampere into in, vcas held
```

and the follower adds kcc gsf s tau / (1 + s tau) / (1 + s/omega_sf) with tau = RB (Cc +
Cg). vcas is a node of its own. The bias holds it with its conductance and capacitance,
both M2 gates load it, and each stage couples into it and out of it through M2, so the main
stage's swing at out reaches the dummy's out and its own. The noise sums Rf, RD, the
coil's R, M1 and the share (a drain current into the cascode node, which reaches out
through the cascode pole), the photodiode's Rs, the sink MKM, the clamps, RB and the
followers, each through its own transfer. vk and vcl are held at the operating point that
alc gives them, and the sinks' and clamps' capacitance and the clamp's conductance are read
in the input admittance at the ports. You can run it at any corner of `signoff/roapeak.toml`:

```
signoff sim signoff/roapeak.toml model --corner slow_hot --out build/signoff/model
```

It prints its parameters (gm1_ms, cin_ff, cout_ff, clx_ff, l_nh, rd_ohm, rf_ohm, gsf and
more) beside its figures, the transistors' bandwidth, transimpedance and peaking from the
ac bench run beside it, the bandwidth error, the peaking error and the largest dB error
from 0.1 to 2 GHz. It also prints the loop gain at DC (t0), as the loop bench reads it
with the loop broken between Rf's end and the gate, and the forward gain at DC (a0):

```
t0 = gm1 / (go + 1/(RD + R_L) + 1/(Rf + 1/Gin)) * (1/Gin) / (Rf + 1/Gin)
a0 = (gm1 - 1/Rf) / (go + 1/Rf + 1/(RD + R_L))
```

where Gin, the input's own conductance (the clamp and the sink), loads Rf at the break. You
can change a parameter without rerunning the blocks, for a quick look at a different
photodiode, coil or Rf. Give the run folder of the corner:

```
python3 -m roapeak.model --dir build/signoff/model/spec/model/slow_hot --no-sim --photodiode-ff 200
```

(also `--coil-nh N` and `--scale NAME=FACTOR`). With `--ambient-ua N` the blocks run with N uA
of DC photocurrent into in, which MKM carries, and the model prints MKM's gm (sink_gm_ms)
and counts its channel noise; `signoff sim sweeps/roapeak.toml model_ambient` runs it at 100
uA. The model holds vk still, so under light it reads the midband about 0.25 dB high, and
it leaves out alc's own noise on vk, so its noise under light is not the circuit's. The
corner's temperature is read from the run folder's header when $SIGNOFF_TEMP is unset.

The figures below are from the model bench of the same `signoff run
signoff/roapeak.toml` (commit ed77848, tia_core extracted); t0 was read again from its run
folders with `--no-sim` after the gate's own conductance was added to it.

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| stage transconductance gm1 (mS) | 16.20 | 13.56 | 16.41 | 19.10 | 16.42 |
| input capacitance cin (fF) | 243.8 | 241.7 | 246.1 | 249.2 | 247.0 |
| the input's own conductance gin, the clamp and the sink (uS) | 15.6 | 7.1 | 14.8 | 30.4 | 11.2 |
| loop gain at DC, t0 | 11.68 | 10.98 | 11.22 | 12.08 | 10.54 |
| forward gain at DC, a0 | 10.01 | 9.15 | 9.42 | 10.79 | 8.91 |
| midband transimpedance (dBohm) | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 |
| bandwidth (GHz) | 1.661 | 1.193 | 1.909 | 2.024 | 1.670 |
| bandwidth error against the transistors (%) | 0.57 | 0.40 | 0.66 | 0.58 | 0.05 |
| peaking (dB) | 0.00 | 0.00 | 0.00 | 0.34 | 0.00 |
| peaking error against the transistors (dB) | 0.00 | 0.00 | 0.00 | +0.06 | 0.00 |
| largest error 0.1 to 2 GHz (dB) | 0.10 | 0.04 | 0.17 | 0.15 | 0.03 |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | 137.7 | 151.1 | 127.6 | 127.1 | 159.1 |
| offset over 8 samples, sample sigma (mV) | 3.35 | 3.51 | 3.21 | 3.19 | 3.10 |

t0 is the loop gain as the loop bench's dummy loop reads it (within 0.1%). The main loop
reads less at the bench's 100 kHz, because alc's path through MKM is still closed there
and the model holds vk still.

At tt, 48.3% of the output noise power comes from the two Rf, 26.6% from M1, 6.5% from the
shares, 5.9% from the followers, 4.6% from RB, 3.1% from the photodiode's series resistance,
2.5% from RD, 2.0% from the clamps' idle noise, 0.4% from the sink MKM and 0.2% from the
coils (model bench of the same run).

`make records` runs the model at the five corners with 200 offset samples and lists the
input-referred noise density from 10 kHz to 5 GHz (run at commit ed77848, tia_core
extracted). Near 100 MHz the density is 3.3 to 4.2 pA/sqrt(Hz) (highest at fast_hot), and
at 1 GHz 5.3 to 7.3 pA/sqrt(Hz). The standard
deviation of the offset over the 200 samples is 2.69 to 2.94 mV, and no sample exceeds
8.81 mV. The design notes give the whole tables (section "Model records").

## Margins against the source

`make margins` runs the ac and loop benches at the five corners with the photodiode and
the coil node moved from their nominal values, one case at a time, with tia_core extracted
(each finger its own device, as signed off). The worst corner of each case, from the run at
commit ed77848:

| case | transimpedance (dBohm) | bandwidth (GHz) | peaking above 50 MHz (dB) | phase margin (deg) |
|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 67.10 | 1.188 | 0.28 | 75.4 |
| Cj 200 fF | 67.10 | 1.335 | 1.07 | 75.5 |
| Cj 300 fF | 67.10 | 1.048 | 0.00 | 75.3 |
| Cj 350 fF | 67.09 | 0.923 (slow_hot, missed) | 0.00 | 75.2 |
| Rs 10 ohm | 67.10 | 1.224 | 0.63 | 75.4 |
| Rs 200 ohm | 67.09 | 1.035 | 0.00 | 75.4 |
| Cj 200 fF, Rs 10 ohm | 67.10 | 1.361 | 1.34 | 74.9 |
| Cj 300 fF, Rs 200 ohm | 67.09 | 0.876 (slow_hot, missed) | 0.00 | 75.3 |
| lx +20 fF | 67.10 | 1.236 | 1.06 | 75.2 |
| ambient 100 uA | 66.87 | 1.215 | 0.37 | 75.4 |
| ambient 200 uA | 66.71 | 1.229 | 0.42 | 75.5 |

Transimpedance is the least over the corners (fast_hot), bandwidth the least (slow_hot),
peaking the largest (fast_cold) and phase margin the least (fast_cold in every case).
Every case meets every row at every corner except two at slow_hot: a 350 fF photodiode,
or 300 fF behind 200 ohm, takes the bandwidth under 1.0 GHz. Cj at 300 fF alone keeps
1.048 GHz, so the bandwidth fails between 300 and 350 fF. A lighter photodiode raises the
peaking at fast_cold, to 1.34 dB at worst (200 fF behind 10 ohm), 0.16 dB inside the limit.

In the merged form of the extracted core (the kit's multi-finger devices, see the design
notes, section "Two forms of the extracted core") the same cases read 3 to 7% more
bandwidth and more peaking: slow_hot's bandwidth is 0.943 GHz with 350 fF and 0.887 GHz
with 300 fF behind 200 ohm, and fast_cold's peaking reaches 1.56 dB with 200 fF behind
10 ohm, over the limit. Which form silicon follows is not known, so plan on a photodiode
of 200 to 300 fF with a series resistance of 10 to 200 ohm, and keep a 200 fF photodiode's
series resistance above 10 ohm. The design notes give every corner of both forms (sections
"Margins against the source" and "Margins in the merged form").

## Open items

signoff/pending lists what is not met or not built yet. Every row of the specification is
met at the five corners with tia_core extracted, and the four planted faults are caught
(three by rows of `signoff run signoff/roapeak.toml`, one by LVS in `signoff run
signoff/tia_core.toml`). These limits of this release remain:

- Only tia_core is drawn. The coils, the followers, the bias, alc and the top level are
  schematics with estimated wire loads, and the coil's inductance comes from the
  current-sheet expression, not from a field solver.
- The stretch bandwidth of 1.5 GHz is missed at slow_hot (1.19 GHz).
- The bandwidth falls under 1.0 GHz at slow_hot with a 350 fF photodiode, or 300 fF behind
  200 ohm (section "Margins against the source"); in the merged form of the extraction a
  200 fF photodiode behind 10 ohm also takes fast_cold's peaking to 1.56 dB.
- The clamp adds about 13 fF to each input, over the architecture's 5 fF budget.
- Keep ambient photocurrent within the bound under "Operating conditions" (200 uA with
  `alc_en` high, 20 uA with it low). Light beyond the sink's range leaves the IP blind for
  up to 5.4 us after it goes dark (500 uA for 30 us at slow_hot and slow_cold).
- The leading edge's walk against echo amplitude and the rejection of supply ripple are
  not yet recorded.
- Which form of the extracted core silicon follows is not known: the merged form (the
  kit's multi-finger devices) reads 3 to 7% more bandwidth and up to 0.16 dB more peaking
  at the nominal source than the signed-off form, in which each finger is its own device.
