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

## Ports

| port | direction | what it carries |
|---|---|---|
| `in` | input | photodiode current (light flows into the pin) |
| `out` | output | main follower output, falls with light; drives a 100 fF comparator input |
| `ref` | output | dummy follower output, the comparator's reference; drives a 100 fF comparator input |
| `alc_en` | input | ambient-light cancellation on when high (tie to `vdd`, the product's mode); low holds the sink off |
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
| ambient (DC) photocurrent on `in` | up to 200 uA with `alc_en` high; up to 20 uA with `alc_en` low |

The ambient-light bound is the largest DC photocurrent, of 10, 20, 50, 100 and 200 uA, at
which every input device and cascode stays above saturation in each of 10 fixed-seed
mismatch samples at ff, 1.14 V, 125 C with wcs passives (`make ambient-bound`, schematic).
With `alc_en` high the least margin is still 20.7 mV at 200 uA, the largest current tried.
With `alc_en` low 50 uA takes the main cascode 4.6 mV below saturation in one sample of 10.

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
| `vdd`, `vss` of every cell | the supply and ground; tia_core has a vss pin at each side of its source bus and a vdd pin at each end of its rail, and each pair must be joined |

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
| -3 dB bandwidth (GHz) | >= 1.0 (stretch 1.5) | 1.76 | 1.29 | 1.98 | 2.10 | 1.79 | extracted core |
| peaking above midband (dB) | <= 1.5 | 0.00 | 0.00 | 0.25 | 0.73 | 0.01 | extracted core |
| high-pass corner (MHz) | < 5 | 1.99 | 1.82 | 2.51 | 2.51 | 3.65 | extracted core |
| loop phase margin, lesser loop (deg) | >= 50 | 76.6 | 77.8 | 75.6 | 74.7 | 79.9 | extracted core |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | <= 450 (stretch 350) | 134.5 | 149.3 | 124.8 | 122.6 | 156.1 | extracted core |
| echo gain, 20 uA echo (dBohm) | >= 66 | 68.79 | 69.49 | 67.78 | 67.97 | 67.36 | extracted core |
| start-up, slower of 10 ns and 20 us ramps (us) | <= 5 | 0.46 | 0.52 | 0.45 | 0.35 | 0.33 | extracted core |

| row at tt | limit | value | source |
|---|---|---|---|
| bandwidth over the circuit with both coils shorted | >= 1.4 x | 1.44 (1.76 against 1.22 GHz) | extracted core |
| the same ratio on the schematic | >= 1.4 x | 1.52 (1.92 against 1.27 GHz) | schematic |
| supply power, no light (mW) | <= 6 | 4.56 | extracted core |
| echo gain over 8 mismatch samples, least (dBohm) | >= 66 | 68.74 | extracted core |
| untrimmed offset of ref - out over the same samples (mV) | none | -1.70 to +4.02 | extracted core |
| model bandwidth error, worst of the five corners | <= 10 % | 0.47 % (slow_hot) | model against extracted core (model bench alone, section "Model") |

Every row is met. The stretch bandwidth of 1.5 GHz is missed at slow_hot
(1.29 GHz). It is a stretch row and gates nothing. The noise meets its stretch of 350 nA
rms at every corner. The schematic ratio comes from `signoff sim signoff/roapeak.toml
shunt_peaking --corner tt --schematic`, which the specification places on the schematic
at typical.

The drawn core is also checked on its own by `signoff run signoff/tia_core.toml`, with
zero DRC errors and an LVS match. Its main stage alone reaches 1.75, 1.28, 2.02, 2.14 and
1.75 GHz at tt, slow_hot, slow_cold, fast_cold and fast_hot on the extracted netlist. The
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

![tia_core layout](tia_core_layout.png)

The drawn core, 41.8 x 41.2 um, rendered from the GDS that `layout/tia_core.tcl` writes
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
with the loop broken between Rf's end and the gate, and the forward gain at DC (a0). You
can change a parameter without rerunning the blocks, for a quick look at a different
photodiode, coil or Rf. Give the run folder of the corner:

```
python3 -m roapeak.model --dir build/signoff/model/spec/model/slow_hot --no-sim --photodiode-ff 200
```

(also `--coil-nh N` and `--scale NAME=FACTOR`). With `--ambient-ua N` the blocks run with N uA
of DC photocurrent into in, which MKM carries, and the model prints MKM's gm (sink_gm_ms)
and counts its channel noise; `signoff sim sweeps/roapeak.toml model_ambient` runs it at 100
uA. The model holds vk still, so under light it reads the midband about 0.25 dB high. The corner's temperature is read from the
run folder's header when $SIGNOFF_TEMP is unset. At fast_cold such predictions came within
0.03 dB of the transistors' peaking for a 200 fF photodiode, 20 fF more on lx and Rf 8%
smaller (1.57, 1.61 and 1.26 dB against 1.58, 1.63 and 1.28 dB). The figures below are from
`signoff sim signoff/roapeak.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot -j
2 --out build/signoff/model` at commit 4617791, with tia_core extracted. They were not rerun
by a whole `signoff run`. They predate the sinks, the clamps and alc; the design notes give
the model's figures on the present core's schematic (section "The model").

| figure | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| stage transconductance gm1 (mS) | 16.23 | 13.58 | 16.43 | 19.14 | 16.45 |
| input capacitance cin (fF) | 221.8 | 217.6 | 224.3 | 229.1 | 224.1 |
| loop gain at DC, t0 | 12.47 | 11.35 | 11.86 | 13.50 | 10.99 |
| forward gain at DC, a0 | 10.02 | 9.16 | 9.43 | 10.81 | 8.91 |
| midband transimpedance (dBohm) | 68.26 | 69.06 | 67.28 | 67.37 | 67.14 |
| bandwidth (GHz) | 1.755 | 1.292 | 1.979 | 2.093 | 1.792 |
| bandwidth error against the transistors (%) | 0.08 | 0.47 | 0.23 | 0.14 | 0.16 |
| peaking (dB) | 0.00 | 0.00 | 0.19 | 0.72 | 0.01 |
| peaking error against the transistors (dB) | 0.00 | 0.00 | -0.05 | -0.01 | 0.00 |
| largest error 0.1 to 2 GHz (dB) | 0.05 | 0.07 | 0.07 | 0.04 | 0.07 |
| input-referred noise, 10 kHz to 1 GHz (nA rms) | 134.3 | 148.9 | 124.7 | 122.5 | 155.9 |
| offset over 8 samples, sample sigma (mV) | 3.35 | 3.51 | 3.21 | 3.19 | 3.10 |
| offset over 8 samples, largest (mV) | +6.02 | +6.40 | +5.67 | +5.62 | +5.40 |

At tt, 51.0% of the output noise power comes from the two Rf, 25.9% from M1, 6.3% from the
shares, 6.1% from the followers, 4.8% from RB, 3.3% from the photodiode's series resistance
and 2.6% from RD and the coils.

`make records` runs the model at the five corners with 200 offset samples and lists the
input-referred noise density from 10 kHz to 5 GHz. Near 100 MHz the density is 3.2 to 4.1
pA/sqrt(Hz) (highest at fast_hot), and at 1 GHz 5.1 to 7.1 pA/sqrt(Hz). The standard
deviation of the offset over the 200 samples is 2.69 to 2.94 mV, and no sample exceeds
8.81 mV. The design notes give the whole tables (section "Model records").

## Margins against the source

`make margins` runs the ac and loop benches at the five corners with the photodiode and
the coil node moved from their nominal values. The worst corner of each case:

| case | transimpedance (dBohm) | bandwidth (GHz) | peaking (dB) | phase margin (deg) |
|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 67.14 | 1.286 | 0.73 | 74.7 |
| Cj 200 fF | 67.14 | 1.446 | 1.58 (fast_cold, missed) | 74.8 |
| Cj 300 fF | 67.14 | 1.128 | 0.00 | 74.6 |
| Cj 350 fF | 67.13 | 0.984 (slow_hot, missed) | 0.00 | 74.5 |
| Rs 10 ohm | 67.14 | 1.327 | 1.12 | 74.7 |
| Rs 200 ohm | 67.13 | 1.105 | 0.00 | 74.7 |
| Cj 200 fF, Rs 10 ohm | 67.14 | 1.474 | 1.89 (fast_cold, missed) | 74.0 |
| Cj 300 fF, Rs 200 ohm | 67.13 | 0.922 (slow_hot, missed) | 0.00 | 74.6 |
| lx +20 fF | 67.14 | 1.353 | 1.63 (fast_cold, missed) | 74.4 |

The nominal photodiode with 10 or 200 ohm in series, and 300 fF with the nominal 50 ohm,
meet every row at every corner. A lighter photodiode (200 fF) or more capacitance on the
coil node takes fast_cold's peaking over 1.5 dB, and 350 fF, or 300 fF behind 200 ohm,
takes slow_hot's bandwidth under 1.0 GHz. The design notes give every corner (section
"Margins against the source").

## Open items

signoff/pending lists what is not met or not built yet. Every row of the specification is
met at the five corners with tia_core extracted, and the three planted faults are caught.
These limits of this release remain:

- Only tia_core is drawn. The coils, the followers, the bias and the top level are
  schematics with estimated wire loads, and the coil's inductance comes from the
  current-sheet expression, not from a field solver.
- The stretch bandwidth of 1.5 GHz is missed at slow_hot (1.29 GHz).
- The source margins above are missed at fast_cold (lighter photodiode, lx +20 fF) and
  slow_hot (350 fF, or 300 fF behind 200 ohm).
- Keep ambient photocurrent within the bound under "Operating conditions" (200 uA with
  `alc_en` high, 20 uA with it low). Light beyond the sink's range leaves the IP blind for
  up to 5.4 us after it goes dark (500 uA for 30 us at slow_hot and slow_cold).
- The leading edge's walk against echo amplitude is not yet recorded.
- Magic extracts each finger of tia_core's devices as a device of its own, which adds gate
  fringe capacitance, so the extracted figures are somewhat pessimistic.
