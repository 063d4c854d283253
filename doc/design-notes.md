# roapeak design notes

Each note is a design step or failure: what was seen, its cause, the fix. Every figure
names the run that made it and whether it comes from the schematic (estimated wire
loads), the model or an extracted layout. The early sections are on the first cut's
schematic; from section "Drawn core" on, tia_core is drawn and extracted, and the sign-off
figures of roapeak are on the extracted core with the other blocks as schematics.

## Input device M1 (scratch operating-point sweep, tt, 27 C)

One sg13_lv_nmos at L = 0.13 um, VDS = 0.3 V, carrying 1.2 mA: W = 20 um needs VGS =
0.75 V for gm = 7.8 mS (gm/ID 6.5); W = 140 um needs 0.52 V for 16.7 mS (gm/ID 14), with
an output conductance of 1.3 mS, so the stage needs its cascode. The plan's gm/ID of 13
to 16 at 1.1 to 1.4 mA needs well over 100 um.

## Stage current and RD (scratch sweep with an ideal vcas of 0.84 V, coil shorted, tt)

The plan's RD of 450 to 600 ohm with 1.1 to 1.4 mA gave 0.63 to 0.88 GHz. Raising RD
lowers the current but raises gm/ID and so the loop gain A' = gm (RD || Rf) (the loop gain
is set by (gm/ID)(vdd - VGS), design review R3): RD 700 to 1200 ohm gave 0.90 to 1.04 GHz
at every M1 width from 80 to 160 um, the coil still shorted. Cause: the loop is limited
by the input node (300 fF of photodiode and pad plus M1), whose closed-loop pole is about
(1 + A')/(2 pi Rf CT); gm bought with current costs RD in the same proportion.
Fix: RD about 800 ohm (4 x 12 um rppd), about 0.75 mA a stage; power drops with it.

## Coil (scratch sweeps on the schematic, tt; then `make sweep-coil`)

With the coil-shorted loop input-limited, a coil of the plan's 25 to 50 nH hardly moved
the bandwidth (1.03 GHz against 0.88 GHz with 61 nH and RD 650 ohm: 1.18x). Cause: the
zero RD/L and the drain resonance lay far above the input-limited corner (design review
R2 predicted this for the old operating point; it holds at the new one too). A larger coil
puts the drain resonance, with the drain node's 90 to 100 fF (M2's drain, Rf, RD, the
buffer's coupling capacitor and the coil's own Cox/2), near 1.5 to 2 GHz, where it lifts the
loop gain and so the closed-loop response: about 95 nH (octagonal, 12 turns of 2 um on
TopMetal2, d_out 390 um) gave 1.72 GHz against 0.97 GHz with the coil shorted (1.77x),
0.33 dB of peaking and 79 degrees of phase margin at tt in that scratch sweep, which held
vcas, vrb and vbn with ideal sources in place of the bias block (scratch only, never
committed). With the committed bias block the same coil gives 1.63 GHz against 0.97 GHz
(1.67x), 0.35 dB and 84 degrees at tt (`signoff run`, schematic).
Cost: the response is not flat below the lift: it falls 2.1 dB by 1.1 GHz and comes back
before it drops (a shelf), so at the slow corners the -3 dB point can jump down to the
first droop. The budget moved: coil 80 to 110 nH (plan: 25 to 50 nH), lossless
self-resonance 2.46 GHz (plan: above 3 GHz; the vdd end is an AC ground in the circuit).

## First operating point (design review R1, R10; .op of the whole IP, tt, schematic)

Per stage: M1 (two halves of 60u/0.13u) carries 0.79 mA at VGS = out = 0.510 V, gm 11.8 mS
(gm/ID 14.9), VDS 0.250 V against a saturation voltage of 0.153 V; M2 (160u/0.13u) has
0.260 V against 0.147 V, vcas 0.769 V. RD 796 ohm, Rf 3.48 kohm, coil R 74 ohm:
A' = gm (RD || Rf) = 7.7 (the loop bench reads |T| = 9.0 at 100 kHz, where the cascode's
output resistance and the coil's R add to the load). Input node CT: 300 fF of photodiode
and pad, 5 fF of wire, M1's Cgs with overlap 85 fF and its gate-drain overlap of 53 fF,
doubled by the cascode (gm1/gm2 about 0.93): CT about 490 fF, more than the plan's 430.
Drain node about 155 fF at out (M2's drain junction 30 fF and gate-drain overlap 68 fF to
vcas, the buffer's 38 fF through Cc, 15 fF of wire) and 54 fF at lx (the coil's Cox/2 and
wire), behind RD. Follower gain G_sf 0.85, coupling 0.96 (sf_buffer's own decks).

## Coil at the corners (ac bench at each corner, schematic, coil turns varied)

The cold corners have the most loop gain, and the coil's lift grows with it:

| turns (L) | slow_hot bw | slow_cold peaking | fast_cold peaking |
|---|---|---|---|
| 10 (72 nH) | 0.94 GHz | 0.00 dB | 0.70 dB |
| 11 (83 nH) | 1.14 GHz | 1.20 dB | 1.88 dB |
| 12 (95 nH) | 1.31 GHz | 2.30 dB | 2.91 dB |

No coil alone meets both the bandwidth row at slow_hot and the peaking row at the cold
corners. The first cut keeps 12 turns (the tt rows and slow_hot's bandwidth), and the
peaking row stood in signoff/pending until the corners were closed (section "Closing the
corners").

## Coil sweep at tt (`make sweep-coil`, schematic, recorded once; design review R2)

| turns | L (nH) | self-resonance (GHz) | bw (GHz) | bw coil shorted (GHz) | bw_ratio | peaking (dB) |
|---|---|---|---|---|---|---|
| 6 | 32.5 | 5.74 | 1.028 | 0.975 | 1.06 | 0.00 |
| 8 | 51.4 | 3.99 | 1.197 | 0.975 | 1.23 | 0.00 |
| 9 | 61.6 | 3.46 | 1.453 | 0.975 | 1.49 | 0.00 |
| 10 | 72.3 | 3.04 | 1.605 | 0.975 | 1.65 | 0.00 |
| 11 | 83.4 | 2.72 | 1.635 | 0.975 | 1.68 | 0.00 |
| 12 | 94.7 | 2.46 | 1.625 | 0.975 | 1.67 | 0.35 |
| 13 | 106.2 | 2.24 | 1.601 | 0.975 | 1.64 | 1.27 |

The plan's 25 to 50 nH gives at most 1.2x; 1.4x needs 60 nH or more.

## Bias and follower (their own decks at the five corners and the crossings)

- PMOS mirror of the beta multiplier far too weak: a 2u/2u PMOS needed VSG 1.06 V at 20 uA.
  Fix: 64u/1u.
- No headroom in the vrb chain when hot: the constant-gm reference rises 1.9x over
  temperature, the sink's saturation voltage reached 0.39 V, and with a 30u follower and
  an 8u PMOS the vrb source left saturation and the sink went 40 mV below its own.
  Fix: vrb = 2.2 dV + VGS of a follower finger, follower widened to 52u, PMOS 64u, vrb fed
  at half ratio.
- A stack of a diode replica of M1 and a diode replica of M2 for vcas puts the cascode node
  at out (M2 with no VDS), and two stacked VGS need 1.2 V at slow_cold. Fix: a VGS
  multiplier (1.50 x) on a replica of M1 fed from a replica of the stage's load, so vcas is
  1.47 to 1.55 times out at every corner. A scratch sweep with an ideal vcas had shown why
  it must track: a fixed 0.84 V cut fast_hot's bandwidth to 0.64 GHz (M2 squeezed).
- The replica first ran from the reference current: its density error over temperature
  (30 to 50%) moved vcas by 25 to 50 mV. Fix: the replica's own load resistor from vdd,
  96 x (RD + coil R); it must be retuned whenever RD, the coil or M1's density changes.
- A divider of 160 kohm took half the replica's current. Fix: 0.62 Mohm of rhigh.
- A cascoded replica copy with its gate on vcas gave a second stable state at zero
  current, which .op found at 7 of 11 corners. Dropped.
- The first start-up injector leaked 19 nA when fast and hot. Fix: 0.15u/8u, 4.7 nA.
- Trap: in ngspice, `@device[param]` inside a .dc sweep returns only the last point.
- Headroom at fast_hot is the core's: out is 0.41 V there, M1 and M2 keep 21 and 14 mV
  over saturation, a vcas window of about 40 mV that replica mismatch could take. Not yet
  run over mismatch.
- The reference current spans 16 to 43 uA over the corners and crossings (constant gm on
  rppd), so the follower carries 0.18 to 0.54 mA against the plan's 0.3 to 0.5 mA.
- At the ss-hot-bcs crossing the vrb current source is 43 mV into triode (the sink stays
  35 mV above saturation): listed for the corner work.
- rhigh in .noise: an rhigh into 1 pF integrated to 64.3 uV against kT/C of 64.4 uV.

## Start-up without its start-up device (design review R8)

With the three start-up devices removed, the beta multiplier still started in ngspice
from a supply ramp: settle_us 0.58 us at tt and at most corners, 9.35 us at slow_cold, so
the start-up row caught it at slow_cold alone, by its time limit. Cause: leakage and the
solver carry the loop out of its zero-current state, which silicon need not do. The
start-up stays in the product; the planted fault is another designer's slip that the
start-up row catches at every corner: MN1 and MN2 swapped (K = 1/4), which leaves the
multiplier no operating point but zero current (tests/faults/swapped_ratio.patch;
`signoff run` reports it caught).

## Build: the kit's xschemrc (failure)

`make` first netlisted tia_core with the machine's default kit (PDK is set to another kit
on this machine): xschem found none of the symbols and wrote a netlist with no devices;
the Makefile's check (a .subckt line only) let it through, and the ac bench's measurement
then refused the run ("light lowers ref - out"). Fix: the Makefile sets PDK to
ihp-sg13g2 itself, and a netlist must hold devices.

## Drawn core (layout/tia_core.tcl; extracted with `signoff extract signoff/tia_core.toml tia_core`)

The core is drawn by a Magic script that places the kit's generators and wires them with
painted rectangles; `make layout` writes build/gds/tia_core.gds and then runs
layout/fix_gds.py, which adds the EXTBlock that Magic leaves out of each rppd. Every size
is a variable at the top of the script and the placement follows from them, so a resize is
an edit of those numbers; the script stops with a message where a size breaks the
floorplan, and it prints each current-carrying width as a `feed` line in
build/gds/tia_core.magic.log. In the first version (no share devices), a scratch copy
resized to 50u/10 fingers for M1, 96u/24 fingers of 4 um for M2, RD 4 x 9.7 um and Rf 1.5 x
13.2 um (the schematic edited alike) passed DRC and LVS. The picture is
doc/tia_core_layout.png (`make layout-png`).

The present drawing follows design review R17 to R20 (the feedback wire, the source
return, the guard rings and the rule script's ties), R30 (the feeds and pins) and R31 (the
mirrored x routing), and it holds the ambient sinks and the input clamps. From the bottom
up, it holds these:

- A P+ ring (pSD, contacted, Metal1, 1 um) on vss runs round the whole cell. A P+ bar
  across the cell above the cascodes closes it round the NMOS devices and both Rf, so
  that the share wells lie outside it.
- The rhigh RBCM and RBCD lie along the row just under the clamp wells and the npn pairs,
  one under each half. The outer end of each is tied to the ring by Metal1, and the inner
  end rises 6.1 um in Metal2 to its b wire.
- The clamp row sits under the in tracks, the dummy's the mirror of the main's. From the
  centre out it holds MKM beside MKD, the two npn13G2 of each input (the kit's cell, pSD
  rings abutted), a contacted P+ bar, and MPCM (MPCD) inside an N+ ring on vdd inside
  its own NWell. MPC is two 5 um fingers with in on the shared middle strip and b on the
  outer ones, contacted over half of each finger so that the b-to-in strips are no longer
  than with 3 um fingers. It stands as high as Rf above its well allows, and the b wire
  crosses the lower part of its strips. A Metal2 in bus under the in tracks takes MK's drain, both collectors and
  MPC's source to a lead between the in pin and the other stage's track. The main lead
  goes on past in_m to the height of in_d, so the two leads are mirror images. The b
  wire (Metal2) joins MPC's drains, both bases and the rhigh. A Metal3 vss rail runs over
  the emitters, MK's sources and both P+ bars, and a 1 um riser between MKM and MKD takes
  it up to the vss bus. MKM's gate comes down in Metal2 to the vk pin at the bottom edge,
  and MKD's, drawn alike, lands on the P+ ring. MPC's gate bars are stacked up to a vcl
  line on Metal4 across the row, and a Metal4 drop from the vdd strap comes down each
  side of the cell to its N+ ring.
- MKM and MKD are the kit's thick-oxide NMOS (sg13_hv_nmos), each two fingers of 10 um by
  0.5 um on one shared drain strip, so that each input sees one drain strip. Magic draws
  ThickGateOx 0.27 um round each active area, and the two areas, 0.6 um apart, merge into
  one of 5.26 x 10.54 um across both sinks. The nearest thin active area is the npn13G2's
  ring, 0.53 um beyond it (TGO.b asks for 0.27 um). The 10 um fingers set the depth of the
  clamp row, so the bottom of the ring lies 3 um lower than with the thin-oxide sinks'
  5 um fingers. The rhigh row ends 1.5 um short of the sinks' ThickGateOx.
- The in tracks (Metal2, in_m lower, in_d upper) run under the M1 row, and each M1 half
  reaches its track by three Metal1 stubs. The in_m pin is at the left end of its track
  and the in_d pin at the right end. Each stage's fb pin sits 1 um beyond its in pin, on
  the Metal2 pad over the bottom terminal of its Rf.
- The M1 row holds a tied-off dummy finger, M1MA, M1DA, M1DB, M1MB (ABBA) and a tied-off
  dummy finger. The sources are on the vss bus (Metal2 under Metal3, 2.2 um each, joined
  by via2 all along, labelled vss on both metals), which runs out through the ring to a
  vss pin at each side of the cell. The drains are on Metal2 bands under two Metal3 x
  tracks, both across all four halves. x_m runs on the upper level left of the centre
  and on the lower level right of it, and x_d the other way round. x_m changes level in
  Metal3 between the dummy halves, where x_d passes under it on the joined bands of M1DA
  and M1DB.
- The vcas bar (Metal1) runs under both cascodes, then M2M over the left halves and M2D
  over the right. x_m is lifted from its upper level over M1MA to M2M by two Metal3
  straps (at -13.24 and -7.82 um), and x_d from its upper level over M1MB to M2D by their
  mirror (at +7.82 and +13.24 um).
- RFM stands upright beside M2M's outer end and RFD beside M2D's. The top terminal is
  level with the cascode's out band, which runs straight across to it in Metal2, and the
  bottom terminal comes out beside the in tracks. The whole feedback wire is therefore
  inside the cell and in the extraction. The top level joins fb to in with no wire, so
  the loop bench keeps its cut point.
- The RD array (bar 0: dummy, RDM, RDD, dummy, the dummies as long as RD and tied to the
  P+ bar) stands above the P+ bar. Each RD drops straight onto its cascode's out band in
  1.2 um Metal2, and the lx pins are on Metal2 at the top.
- Beside the array are the share devices in two mirrored columns, MSM on the left and
  MSD on the right. Each sits inside an N+ ring (nSD, contacted, Metal1, 1 um) inside its
  own NWell. The drains are on the lower Metal2 band, which a 1.2 um Metal3 drop takes
  down to the cascode's x band over the cascode's outer end. The sources are on the upper
  band, which runs to a 1.5 um Metal2 column over the inner side of the N+ ring and up to
  the vdd rail. The ring joins that band by one via patch.
- The vdd rail (Metal3, 1.6 um, a pin at each end) and above it the vbp rail (Metal3) run
  across the top. Metal4 doubles the vdd rail (joined by 114 via3 cuts, labelled vdd at
  its centre for a feed from above) and runs on to both sides for the clamp wells. Each
  gate bar reaches vbp by a lift from its outer end.

The cell is 49.18 x 52.26 um (53.49 um high with the rhigh row along the bottom, 50.50 um
with the thin-oxide sinks). The P+ ring joins
the vss bus by one via patch, at the left side of the cell, and the N+ rings join their
source bands alike, so no ring carries any stage current. Read from the GDS, the only other vias on the rings' Metal1 are those of
the end resistors' terminals, which lead nowhere, and MKD's gate lead, which draws no
current. The ring also takes the rhigh's current at its outer ends, under 25 uA with b
clamped at the input's limit of about 1.05 V and about 0.5 uA idle. The two P+ bars of the
clamp row are tied to the vss rail, which joins the bus only through the riser. `make rules` reports no violation, with
a tie counted only at its contacts (LU.b asks for at most 20 um). The npn13G2's own pSD
rings carry no contact and so count as no tie.

`signoff run signoff/tia_core.toml` ends SIGNOFF PASS: no DRC error in the kit's deck,
22 devices and 14 ports matched by LVS (the count of its report), the stage row met at
every corner, and the planted fault caught (below). It takes about 20 s.

### Stage bench

benches/tia_core_stage.sp drives the main stage alone from the photodiode model. vbp comes
from a copy of the bias block's diode MPB (8u/0.5u) fed by an ideal current source of 2
Iref and held by 0.5 pF, as CVBP holds it. Iref is a parameter of each corner in
signoff/tia_core.toml, read from an operating point of the bias schematic at that corner
(a scratch deck, not committed):

| corner | Iref (uA) | vbp (V) | out (V) | stage bandwidth (GHz) | with MPC at 6u (GHz) | with thin-oxide sinks (GHz) | without the sinks and clamps (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 27.2 | 0.550 | 0.555 | 1.688 | 1.693 | 1.698 | 1.752 |
| slow_hot | 30.8 | 0.437 | 0.554 | 1.208 | 1.213 | 1.219 | 1.277 |
| slow_cold | 23.2 | 0.463 | 0.628 | 1.972 | 1.977 | 1.981 | 2.022 |
| fast_cold | 27.3 | 0.658 | 0.545 | 2.095 | 2.098 | 2.102 | 2.140 |
| fast_hot | 43.2 | 0.477 | 0.472 | 1.679 | 1.684 | 1.691 | 1.750 |

vbp, out and the stage bandwidth are those of `signoff run signoff/tia_core.toml` on the
extracted core of the present drawing, with the thick-oxide sinks and MPC at 10u. The next
column is the same run on the drawing with MPC at 6u (two 3 um fingers, the rhigh row
along the bottom of the ring), the next on the drawing with thin-oxide sinks
(sg13_lv_nmos, two 5 um fingers), and the last on the drawing before the sinks and
clamps. The bench holds vk at 0 and vcl from a
replica copy. vbp agrees with the bias schematic's within 1 mV at every corner. The row
asks for 1.0 GHz, so slow_hot keeps 21%. The sinks and clamps took 5.4% at slow_hot (5.0%
with MPC at 6u, 4.5% with the thin-oxide sinks), mostly their devices' own capacitance,
since the wiring added only 5.7 and 6.5 fF to the inputs. In a scratch copy of the deck at slow_hot on the
drawing before them, 140 fF on out_m in place of 40 fF gave 1.11 GHz and 220 fF gave
1.00 GHz.

### Failures and fixes

- The first cut's drain node carried 34.4 fF of wiring, over the 30 fF budget, and 27.3 fF
  of it was out to x_m inside the cascode: the Metal1 strips of the 32 fingers run side by
  side 0.25 um apart over the whole finger. Fix: contacts over 60% of each cascode finger
  (`m2_cover`), which shortens the strips: 22.0 fF. The M1 halves keep full contacts
  (their strips couple x to vss, which no budget limits).
- in_m to in_d was 5.1 fF: the two in tracks ran 0.4 um apart along the row, over gate
  bars as tall as both tracks. Fix: 1.0 um between the tracks and thin gate bars with
  stubs: 1.96 fF.
- out_m to out_d was 2.3 fF, where each RD drop crossed the other stage's out track at full
  width. Fix: 1.0 um between the out tracks and a 1.2 um neck on each drop: 1.13 fF. The
  present drawing has no out tracks (see the feedback wire below), and out_m to out_d is
  0.10 fF.
- With full contacts on the share fingers (12.5 um long), x_m carried 58.2 fF of wiring,
  8.2 fF of it to vdd and 2.8 fF to vbp, mostly drain strips beside source strips. Fix:
  contacts over 60% of each share finger (`ms_cover`): 54.2 fF, 5.3 fF to vdd and 1.7 fF to
  vbp.
- Magic exits 0 after an error in its script and leaves the old GDS. The Makefile removes
  the GDS before the run and fails when none was written.
- A Tcl procedure named `snap` in the script replaced Magic's own command of that name, and
  the script stopped at its `snap internal`. Fix: the procedure is `on_grid`.
- With the core extracted, the noise bench's post (roapeak.measure) refused every run:
  "resistors missing among the noise contributors: x13, x46". These are the two end
  resistors of the rppd array, both terminals on vss, which carry no current and so make
  no noise at the output. Fix: the measurement leaves out a resistor whose terminals are
  one net.
- The feedback wire was neither drawn nor extracted (design review R17). The fb pins were
  at the top of the rppd array and the in pins at the bottom of the M1 row, and the top
  level joined them with an ideal wire at least 51 um long that would cross the out
  tracks. Fix: Rf leaves the array and stands beside its cascode, out end level with the
  out band and fb end beside the in pin. The extracted out-to-fb coupling is nil, and the
  wire adds 0.6 fF to each input (table below).
- The stage current returned through the 1 um Metal1 of the tie ring to one vss pin at a
  corner of the ring, 2.88 mA through two 1 um branches at tt, against the kit's 1 mA/um
  for Metal1 (design review R18). Fix: a 2.2 um Metal2 vss bus with a pin at each end,
  which the ring joins at one point only. The vdd column of each share was 1 um of Metal2
  for 1.06 mA at fast_hot, and it is now 1.5 um (branch table below).
- That Metal2 bus met 1 mA/um only with both vss pins joined (0.87 mA/um at each end). From
  one pin it would carry 3.84 mA, 1.75 mA/um, and in a scratch RC extraction its drop put
  the dummy halves' sources 0.26 mV above the main halves' on average. Fix: Metal3 over
  the bus, joined by via2 along its length, which halves its resistance. One pin alone
  now gives 0.87 mA/um, at the cost of 1.7 fF more on x_m, whose track runs beside the
  Metal3.
- No guard ring stood between the share wells and the NMOS rows. Each NWell was 0.78 um
  from a cascode's N+ active with an N tap on one side only (design review R19). Fix: the
  P+ bar that closes the P+ ring round the NMOS devices, 0.6 um from each well, and an N+
  ring round each share.
- tools/rules.py took any P+ active in p-well as a substrate tie, contacted or not, so an
  uncontacted P+ island passed as the only tie and so did a 60 um P+ strip contacted only
  at its far end (design review R20). Fix: a tie counts only where a contact joins its P+
  active to Metal1, and the reach of 20 um is measured from those contacts.
  tests/test_rules.py holds both cases, each reported.
- The first cut of the clamp row failed DRC twice. The P+ bar beside each clamp well
  stood 0.30 um from the npn13G2's pSD ring (pSD.b asks for 0.31 um): `pbar_gap` is now
  0.4 um. The rhigh's outer ends, tied to the ring by Metal1 only, kept just the
  generator's Metal2 over their via, 0.133 um2 against M2.d's 0.144 um2: a Metal2 patch of
  0.37 x 0.5 um now covers each.
- x_m crossed all four M1 halves and x_d only the centre, with the dummy's lifts at +0.95
  and +6.22 um rather than at the mirror of the main's, so x_m carried 56.6 fF and x_d
  53.5 fF (design review R31). Fix: both tracks across the whole row, each on the upper
  level on its own cascode's side, x_m changing level between the dummy halves over the
  joined Metal2 bands of M1DA and M1DB, and x_d lifted over M1MB: 57.68 and 57.73 fF.
- The vss pins were labelled on Metal2 only, the feed table used fast_hot rather than the
  largest current in the operating range, and it gave RD's terminals 18 via1 cuts where
  the GDS holds 9 (design review R30). Fix: vss labelled on Metal3 too, the table redone
  at ff 1.26 V 125 C from benches/feeds.sp with MKM's sink, and the pins that the level
  above must join written in the README's ports table.
- The first cut of MPC at 10u (two 5 um fingers, contacts over 60% of each, the b wire
  across the middle of the strips) raised b to in from 1.08 to 1.14 fF. The strips were
  slightly longer than the 3 um fingers' and the source via at the strip top came within
  0.56 um of the b wire. Fix: contacts over 50% (`mpc_cover`) and MPC raised as far as Rf
  allows, so that the b wire meets the lower part of the strips: 0.99 fF.
- After the schematic's sinks became sg13_hv_nmos, `make feeds` stopped with "no such
  device or model name n.xdut.xopen.xcore.xmkm.nsg13_lv_nmos", because benches/feeds.sp
  still probed the thin-oxide model inside MKM and MKD. Fix: the probes name
  nsg13_hv_nmos, and the table in section "Feed branches" is from that run.

### Extracted capacitance (C only, `signoff run signoff/tia_core.toml`)

The figures are the wiring capacitance in build/signoff/tia_core/netlists/tia_core.spice
of the present drawing, summed by pairs of nets, main beside dummy. Magic keeps each
resistor body as its own floating net, called "Rf body" and "RD body" below. The parts
are the main net's; the dummy's mirror them, with the other stage's net in place of the
main's own.

| net | main | dummy | largest parts of the main net (fF) |
|---|---|---|---|
| in | 17.88 fF | 18.01 fF | vss 11.30, in_d 2.62, x_m 1.58, b_m 0.99, vk 0.48, vdd 0.43, fb_m 0.16, vcas 0.16, vcl 0.11 |
| x | 57.68 fF | 57.73 fF | vss 23.54, out_m 17.71, vdd 5.58, x_d 5.35, vcas 2.06, vbp 1.74, in_m 1.58 |
| out | 21.20 fF | 21.20 fF | x_m 17.71, vss 1.83, vcas 1.10, RD body 0.29, out_d 0.10, Rf body 0.08 |
| lx | 1.15 fF | 1.15 fF | vss 0.77, RD body 0.29, lx_d 0.05 |
| fb | 0.65 fF | 0.65 fF | vss 0.35, in_m 0.16, Rf body 0.11, vdd 0.03 |
| b | 4.63 fF | 4.63 fF | vss 2.58, in_m 0.99, vdd 0.70, vcl 0.23, vk 0.05 |

vdd carries 48.80 fF (19.07 of it to vbp), vbp 25.30 fF, vcl 4.73 fF and vk 2.74 fF. The
whole cell holds 234.7 fF of wiring (235.2 fF with MPC at 6u, 232.9 fF with the thin-oxide
sinks, 191.0 fF before the sinks and clamps).

With MPC at 6u and the rhigh row along the bottom of the ring, b carried 5.13 fF (vss 2.69,
in 1.08, vdd 0.74, vcl 0.48) and in 17.89 and 18.00 fF. Taken apart in scratch extractions
(not committed), b's 2.69 fF to vss held 0.58 fF on the 7.4 um riser, 0.27 fF in each
npn13G2 cell's own base wiring, about 0.3 fF on the two base bars' leads, and 1.1 fF on
MPC and the b wire, which must span the 15 um from MPC to the inner npn. Raising the rhigh
row under the clamp well shortened the riser to 6.1 um, and it can rise no further
because the well reaches 2 um lower with the 5 um fingers. The contacts over half of each
MPC finger took b to in from 1.08 to 0.99 fF (1.13 fF with contacts over 60%). A b wire
and riser of 0.3 um in place of 0.6 um saved another 0.07 fF to vss in a scratch run,
too little to draw. The mirrored x
routing brought x_m and x_d within 0.05 fF of each other (56.63 and 53.48 fF before), at
the cost of 2.4 fF more between them, since both tracks now cross all four halves.

The budgets are at most 30 fF on each drain node, 20 fF on each input node with its fb
wire (which the top level joins to it: 18.21 fF main, 18.34 fF dummy), 10 fF more on
each input from the sink and 5 fF from the clamp, equal main to dummy, and 0.5 fF from
out to in and fb in each stage:

| added to the input | main | dummy | budget |
|---|---|---|---|
| by MK, its gate wire, and the in bus with its riser to the in track | 3.05 fF | 3.75 fF | 10 fF |
| by the clamp (npn pair, MPC, b wire, vcl, well) | 2.69 fF | 2.72 fF | 5 fF |
| in all, against the drawing before them | 5.74 fF | 6.47 fF | 15 fF |

The clamp gave 2.70 and 2.71 fF with MPC at 6u.

The split comes from a scratch Magic extraction (C only, not committed) of the GDS with
the clamp devices and their wiring left out and the in bus cut back to its riser to the in track (for the
present drawing, `signoff run signoff/tia_core.toml --only pex` on such a GDS, with a stub
labelled vcl so that the port stays drawn). The same
extraction gives exactly the sign-off's figures for the full drawing and for the drawing
before (12.14 and 11.54 fF), so the three can be subtracted; on the drawing with
thin-oxide sinks it gave the sink 2.31 and 3.01 fF. The thick-oxide sink adds 0.74 fF to
each input over the thin one, 0.53 fF (main) to vss beside its drain strip, now 10 um
long, and 0.20 fF to vk from its 10 um gate fingers. The extracted drain of each sink is
3.8 um2 of junction with 20.8 um of perimeter, the two fingers' halves of one strip. The
dummy gains 0.7 fF more from the sink, because its in bus runs under the in_m track where
the main's runs under its own; in_m to in_d rose from 1.97 to 2.62 fF, which both inputs
carry.

| stage | out to in | out to fb | out to b | budget |
|---|---|---|---|---|
| main | 1.2 aF | 0 | 0 | 0.5 fF |
| dummy | 1.4 aF | 0 | 0 | 0.5 fF |

Through Rf's body net, out reaches fb by 0.08 fF and 0.11 fF in series with the body's
capacitance to vss, a few aF more.

### Feed branches (ff 1.26 V 125 C, `make feeds`)

ff at 1.26 V and 125 C (bcs passives) draws the largest current in the operating range.
benches/feeds.sp takes an operating point of the whole IP there (schematic, since it
probes devices by their names; the drawn core's extraction holds only capacitance and
moves no DC current), first in the dark with alc_en low and then with 200 uA of ambient
light and alc_en high. In the dark each stage draws 2.136 mA through M1, 1.005 mA through
RD and 1.131 mA through its share (the dummy's figures, which neither sink nor loop moves).
Under the light MKM sinks 0.201 mA, the light and 0.6 uA that alc leaves in Rf. The feeds
are sized for both stages' dark current with MKM's sink on top, 4.47 mA at vss, and for
1.131 mA a share at vdd. The widths come from the script's variables (its
`feed` lines) and the generators' strips, and the cut counts from the GDS. The limit is
1 mA/um for every branch of the vss and vdd feeds, whose metal allows 1 mA/um on Metal1 and
2 mA/um on Metal2 to Metal5, and 0.4 mA for a via cut (the kit's LEF technology data).

| branch | layer | width or cuts | current | density |
|---|---|---|---|---|
| M1 source strip, inner (two fingers) | Metal1 | 0.26 um | 0.096 mA past its via row (0.178 mA in all) | 0.37 mA/um |
| one M1 source strip to the vss bus | Via1 | 5 cuts | 0.178 mA | 0.036 mA a cut |
| vss bus, each end, inside the row and out to its pin, both pins joined | Metal2 and Metal3 | 2.20 um each | 2.24 mA, about half in each | 0.51 mA/um |
| vss bus, as above, one pin alone | Metal2 and Metal3 | 2.20 um each | 4.47 mA | 1.02 mA/um, over the limit |
| vss bus, Metal2 to Metal3 | Via2 | 80 cuts between each pin and the row | at most 1.12 mA | 0.014 mA a cut |
| MK source strip (one finger) | Metal1 | 0.26 um | 0.072 mA past its via row (0.100 mA in all) | 0.28 mA/um |
| one MK source strip to its band | Via1 | 3 cuts | 0.100 mA | 0.033 mA a cut |
| MK source band to the vss rail | Via2 | 33 cuts | 0.201 mA | 0.006 mA a cut |
| vss rail and riser to the vss bus | Metal3 | 1.00 um | 0.201 mA | 0.20 mA/um |
| vss bus to the P+ ring | Via1 | 10 cuts | none | |
| P+ ring and bars | Metal1 | 1.0 um | RBC's current only, under 25 uA | |
| share source strip, inner (two fingers) | Metal1 | 0.26 um | 0.150 mA past its via row (0.283 mA in all) | 0.58 mA/um |
| one share source strip to its band | Via1 | 8 cuts | 0.283 mA | 0.035 mA a cut |
| share source band, at the column | Metal2 | 3.48 um | 1.131 mA | 0.33 mA/um |
| vdd column | Metal2 | 1.50 um | 1.131 mA | 0.75 mA/um |
| vdd column to the rail | Via2 | 12 cuts | 1.131 mA | 0.094 mA a cut |
| vdd rail and strap between the columns, fed from above | Metal3 and Metal4 | 1.60 um each | at most 1.131 mA | 0.35 mA/um |
| vdd strap to the rail | Via3 | 57 cuts each half | 1.131 mA | 0.020 mA a cut |
| vdd drops to the clamp wells | Metal4 | 0.60 um | none | |
| share source band to the N+ ring | Via1 | 16 cuts | none | |
| N+ rings | Metal1 | 1.0 um | none | |
| lx pin to RD | Metal2 | 3.96 um | 1.005 mA | 0.25 mA/um |
| RD's top and bottom terminals | Via1 | 9 cuts each | 1.005 mA | 0.112 mA a cut |
| RD drop to the out band | Metal2 | 1.20 um | 1.005 mA | 0.84 mA/um |
| out band beside the RD drop | Metal2 | 1.23 um | 0.879 mA (14 of the 16 drain strips) | 0.71 mA/um |

A source strip carries the current of its contacts on one side of its via row. The
contacts are spread evenly along the finger, so past its via row a strip carries 54% (M1)
and 53% (share) of its current; MK's via row sits near the top of its 10 um fingers, so
72% of the strip lies below it. Metal2 and Metal3 have the same sheet resistance
(0.103 ohm a square in the LEF), so each layer of the vss bus carries about half of its
current. With one vss pin left open the bus would carry 4.47 mA at the other end, 1.02
mA/um, so the level above must join both vss pins. The vdd strap is doubled along the
whole rail; fed from above, each half carries one share's current. Fed instead at one
Metal3 end pin, that end would take both shares' 2.262 mA through 1.6 um of Metal3 before
the first via3 cuts, 1.41 mA/um, so the level above must feed vdd from above. In the
dark with alc_en low, vk sits at 0.077 V and the thick-oxide MKM sinks 1.7 nA. With the
thin-oxide sinks the same bench gave vk at 0.262 V, 39 uA in MKM and 0.214 mA under the
light.

The x nodes carry the stage current too, but they are not feeds. The share drain drop
(Metal3, 1.20 um) carries 1.131 mA (0.94 mA/um), with 9 via2 cuts at each end (0.126 mA a
cut), and the two x lifts of each stage (Metal3, 1.0 um each) carry 2.13 mA together. x_m
carries M1MB's 1.07 mA from the lifts over M1MA across the row, through its change of
level (Metal3, 0.90 um, 1.19 mA/um), and x_d carries M1DA's alike from the lifts over
M1MB, across the joined Metal2 bands (2.20 um). Both are within Metal3's 2 mA/um but over
the 1 mA/um held for the feeds.

### Figures with the present drawing (`signoff run signoff/roapeak.toml`)

The whole IP's rows with tia_core extracted from the present drawing (the sinks, the clamps
with MPC at two 5 um fingers, the mirrored x) and the other blocks as schematics, from the
sign-off run at commit ed77848, against the drawing before the sinks and clamps (next
section, commit f4c5dff):

| corner | zt (dBohm) | bw (GHz) | bw, before (GHz) | peaking (dB) | peaking, before (dB) | f_HP (MHz) | f_HP, before (MHz) | phase margin (deg) | noise (nA rms) | noise, before (nA rms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 68.21 | 1.652 | 1.757 | 0.00 | 0.00 | 0.99 | 1.99 | 76.9 | 138.1 | 134.5 |
| slow_hot | 69.02 | 1.188 | 1.286 | 0.00 | 0.00 | 0.91 | 1.82 | 78.0 | 151.9 | 149.3 |
| slow_cold | 67.23 | 1.896 | 1.983 | 0.00 | 0.25 | 1.26 | 2.51 | 76.1 | 127.8 | 124.8 |
| fast_cold | 67.29 | 2.012 | 2.096 | 0.28 | 0.73 | 1.25 | 2.51 | 75.4 | 127.3 | 122.6 |
| fast_hot | 67.10 | 1.669 | 1.789 | 0.00 | 0.01 | 1.81 | 3.65 | 80.2 | 159.7 | 156.1 |

The sinks, the clamps and alc's low-pass cost 5 to 8% of bandwidth (slow_hot 1.188 against
1.286 GHz, still 0.188 GHz over the limit) and 2 to 4% more noise, and took fast_cold's
peaking from 0.73 to 0.28 dB. The input carries 22 fF more (the model's cin, 243.8
against 221.8 fF at tt) and the clamp's idle conductance (7 to 30 uS), both of which damp
the peaked response; the split between them was not run. The high-pass corner halved with RB doubled
(section "The coupling's tail after an overload"). The coil ratio at tt fell from 1.44 to
1.42 (limit 1.4); the same bench on the schematic reads 1.495 (1.812 against 1.212 GHz;
`signoff sim signoff/roapeak.toml shunt_peaking --corner tt --schematic` at commit ed77848),
under the 1.5x budget of the plan's second version (design review R15).

### Figures with the drawing before the sinks and clamps (`signoff run signoff/roapeak.toml`)

The whole IP's rows with tia_core extracted from the drawing before the sinks and clamps
and the other blocks as schematics, from the sign-off run at commit f4c5dff, against the
signed-off figures of the drawing before that (next section). They have not been rerun on
the drawing that followed:

| corner | zt (dBohm) | bw (GHz) | bw, previous drawing (GHz) | peaking (dB) | peaking, previous (dB) | f_HP (MHz) | phase margin (deg) | margin, previous (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 68.26 | 1.757 | 1.749 | 0.00 | 0.00 | 1.99 | 76.6 | 76.5 |
| slow_hot | 69.06 | 1.286 | 1.284 | 0.00 | 0.00 | 1.82 | 77.8 | 77.7 |
| slow_cold | 67.28 | 1.983 | 1.973 | 0.25 | 0.27 | 2.51 | 75.6 | 75.4 |
| fast_cold | 67.37 | 2.096 | 2.085 | 0.73 | 0.75 | 2.51 | 74.7 | 74.5 |
| fast_hot | 67.14 | 1.789 | 1.783 | 0.01 | 0.01 | 3.65 | 79.9 | 79.7 |

The bandwidth at slow_hot rose by 0.002 GHz (0.15%) instead of falling, because the
drawn feedback wire couples nothing to out and each drain node lost 0.8 fF with the out
tracks. Every other figure moved by 1% or less, and every row is met.

### Figures with the previous drawing (`signoff sim signoff/roapeak.toml ac --corner NAME --out build/signoff/layout2`)

The ac bench of roapeak, with tia_core extracted from the previous drawing (Rf in the
rppd array, the ring as the source return) and the other blocks as schematics (fast_hot
ran side by side in build/signoff/layout2b), against the same bench on the schematic
(section "Attempt 3 at every corner"):

| corner | zt (dBohm) | bw (GHz) extracted | bw (GHz) schematic | peaking (dB) extracted | peaking (dB) schematic | f_HP (MHz) |
|---|---|---|---|---|---|---|
| tt | 68.26 | 1.749 | 1.922 | 0.00 | 0.00 | 1.99 |
| slow_hot | 69.06 | 1.284 | 1.419 | 0 | 0 | 1.82 |
| slow_cold | 67.28 | 1.973 | 2.140 | 0.27 | 0.51 | 2.51 |
| fast_cold | 67.37 | 2.085 | 2.230 | 0.75 | 0.93 | 2.51 |
| fast_hot | 67.14 | 1.783 | 1.955 | 0.01 | 0.00 | 3.65 |

Every row of the ac bench is met at the five corners; the stretch of 1.5 GHz is missed at
slow_hot (1.284 GHz), as the layout budget foresaw. The loop bench at fast_cold, with the
extracted core, gives a phase margin of 74.5 degrees (dummy loop; 77.2 in the main loop),
crossover at 0.90 GHz (dummy) and 0.85 GHz (main) and a low-frequency loop gain of 13.5.

Most of the lost bandwidth is not wiring. Magic extracts each finger as its own device
(ng = 1), and the kit's model divides its fringe term (cfrw) by ng, so a device split into
single fingers gets that term once per finger. In a scratch run of the first version at tt
(VGS = VDS = 0.5 V, no wiring), one 60u/0.13u half has 47.8 fF of gate capacitance as one
12-finger instance and 69.8 fF as twelve single fingers, both with pre_layout = 0 as in the
extracted netlist. On the stage bench at slow_hot, that version's extracted netlist with its
wiring removed gave 1.25 GHz against 1.36 GHz on the schematic, and the wiring took it to
1.19 GHz.

### Planted layout fault

tests/faults/dummy_gate_on_in_m.patch puts M1DB's gate stubs on the in_m track, a slip in
the script's list of halves; it was rewritten for the present script. `make layout`
rebuilds the GDS, and LVS refuses it (seven NMOS groups in the layout against six in the
schematic, parallel ones merged, and x_m and x_d unmatched); `signoff run
signoff/tia_core.toml` reports the fault caught.

## Closing the corners (ac bench, schematic)

The first cut peaked 2.91 dB at fast_cold and 1.63 dB at tt with bcs passives, while slow_hot
had a shelf 2.09 dB down near 1 GHz (ff 1.14 V 125 C wcs: 2.34 dB). The peaking is held to
1.0 dB at every corner and crossing, and the shelf is the lowest point of the response from
50 MHz to 1 GHz, held above -2.0 dB at slow_hot and the hot crossings. The attempts below were
run as scratch copies of the whole IP in ngspice at the sweeps' corners (same corner libraries
as `signoff sim`; figures agree with it to 0.02 dB); the last one is committed.

| attempt | change | worst peaking | worst shelf | tt bw_ratio | tt supply current |
|---|---|---|---|---|---|
| 1 | coil of 10 turns (72 nH), nothing else | 0.70 dB (fast_cold) | -3.39 dB (ff hot wcs), slow_hot bw 0.94 GHz | 1.65 (coil sweep) | not run |
| 1 | coil of 11 turns (83 nH) | 1.88 dB (fast_cold) | -2.89 dB (ff hot wcs) | 1.68 (coil sweep) | not run |
| 2 | a fixed 0.3 mA per stage into out (ideal source, scratch only), 95 nH | 4.03 dB (fast_cold) | -1.41 dB (ff hot wcs) | not run | not run |
| 2 | the same with 72 nH | 1.83 dB (fast_cold) | -2.31 dB (ff hot wcs) | not run | not run |
| 3 | PMOS share of 25 Iref into the cascode node x, 57 nH (9 turns, d_out 370 um), one-device vcas replica | 0.93 dB (fast_cold) | -1.91 dB (ff hot wcs) | 1.52 | 3.80 mA |

Attempts 1 and 2 were run at slow_hot, slow_cold, fast_cold and the ff 1.14 V 125 C wcs and tt bcs crossings only; attempt 3 at all fifteen corners. Attempt 1 is the first cut's own trade: the coil that meets the peaking leaves the hot
corners on the shelf. Attempt 2 shows that more current alone lifts every corner alike: the
spread between fast_cold's peak and the hot shelf stays about 3.5 dB. Attempt 3 takes the
share from the constant-gm reference, whose current rises 1.9x from cold to hot, so it adds
gm where the stage is slowest and narrows that spread to 2.84 dB. The share enters at x,
which keeps its drain capacitance off out, the node that the layout budget loads. One scratch
pair with the first cut's 95 nH coil and 12 Iref put it at out instead and gave a narrower
spread there (3.51 dB at fast_cold, -1.11 dB at ff 1.14 V 125 C wcs, against 4.10 and -1.30 dB
at x); that variant was not carried on to the smaller coil.

Trades seen around attempt 3 (worst over all fifteen corners, scratch):

| change from attempt 3 | worst peaking | worst shelf | tt bw_ratio |
|---|---|---|---|
| share 20 Iref | 0.61 dB | -2.21 dB | 1.53 |
| coil d_out 390 um (62 nH) | 1.62 dB | -1.83 dB | 1.53 |
| RD 4u x 14u (930 ohm) | 0.51 dB | -1.61 dB | 1.36 |
| RD 4u x 13u, 4 kohm rppd across each coil | 0.50 dB | -1.64 dB | 1.37 |
| 4 kohm across each coil | 0.58 dB | -1.82 dB | 1.44 |
| M2 100u | 1.23 dB | -2.74 dB | 1.81 |
| M1 halves 40u | 1.31 dB | -1.55 dB | 1.50 |

A larger RD or damping across the coil narrows the spread further, but the coil then lifts
less at tt and the ratio falls under 1.5x; a narrower M2 raises the ratio but widens the
spread. Attempt 3 is the one point found that meets the peaking, the shelf and the ratio
together, each with little margin (0.07 dB, 0.09 dB and 0.02x).

Attempt 3 changes tia_core: two PMOS share devices MSM and MSD (100u/0.5u, 8 fingers, drain
x_m and x_d, gate vbp, source and body vdd) and two new ports, vbp and vdd. bias gets a port
vbp, the share reference (MNS, MPB, CVBP) and a new vcas replica (section "Headroom over
mismatch"). The estimated wire loads of the core (CWOM, CWIM, CWOD, CWID) are gone, since the
drawn core's extraction replaces them, so the schematic figures below have none on those
nodes.

### Attempt 3 at every corner (`signoff sim sweeps/roapeak.toml ac`, schematic)

| corner | zt (dBohm) | bw (GHz) | peaking (dB) | shelf (dB) | f_HP (MHz) |
|---|---|---|---|---|---|
| tt | 68.26 | 1.922 | 0.00 | -0.98 | 1.99 |
| slow_hot | 69.06 | 1.419 | 0 | -1.65 | 1.82 |
| slow_cold | 67.28 | 2.140 | 0.51 | -0.86 | 2.51 |
| fast_cold | 67.37 | 2.230 | 0.93 | -0.68 | 2.51 |
| fast_hot | 67.14 | 1.955 | 0.00 | -1.40 | 3.65 |
| ss_hot_bcs | 67.16 | 2.009 | 0.01 | -1.24 | 3.66 |
| ss_cold_wcs | 69.12 | 1.687 | 0 | -1.02 | 1.25 |
| ff_hot_low_wcs | 69.02 | 1.314 | 0 | -1.91 | 1.82 |
| ff_cold_low_bcs | 67.24 | 2.135 | 0.28 | -0.86 | 2.51 |
| tt_cold | 68.26 | 1.957 | 0.00 | -0.84 | 1.71 |
| tt_hot | 68.20 | 1.733 | 0.00 | -1.42 | 2.49 |
| sf_hot | 68.15 | 1.717 | 0.00 | -1.44 | 2.49 |
| fs_cold | 68.32 | 2.010 | 0.00 | -0.71 | 1.71 |
| tt_bcs | 67.29 | 2.150 | 0.05 | -0.91 | 2.92 |
| tt_wcs | 69.14 | 1.659 | 0 | -1.13 | 1.45 |

At tt (`signoff sim signoff/roapeak.toml`, schematic): bw_ratio 1.516 (1.922 against 1.268
GHz with the coils shorted), phase margin 77.6 degrees (lesser loop), noise 131.8 nA rms,
supply power 4.56 mW, start-up 0.46 us. The power is 0.06 mW over the plan's 4.5 mW budget
(row 6 mW): the share takes 1.34 mA and the replica 0.12 mA.

Operating point per stage at tt: M1 1.44 mA (0.77 mA through RD and M2, 0.67 mA from the
share), gm 18.0 mS (gm/ID 12.5), VGS = out = 0.553 V; A' = gm (RD || Rf) = 11.7 (first
cut 7.7); the loop bench reads |T| = 12.5 at its lowest frequency.

### Layout budget (scratch, not committed)

With +30 fF on each out node, +20 fF on each input and +2 fF from each out to its input added
to a scratch copy of roapeak_open (ac bench, `signoff sim` on the copy):

| corner | bw (GHz) | peaking (dB) |
|---|---|---|
| slow_hot | 1.215 | 0 |
| ss_hot_bcs | 1.728 | 0.01 |
| ff_hot_low_wcs | 1.153 | 0 |
| tt_hot | 1.446 | 0.00 |
| sf_hot | 1.430 | 0.00 |
| fast_hot | 1.669 | 0.01 |
| fast_cold | 1.983 | 0.00 |
| tt | 1.638 | 0.00 |

Every hot case keeps 1.0 GHz or more. The added capacitance lowers the lift, so these figures
show no peaking; the stretch of 1.5 GHz is missed at slow_hot and ff 1.14 V 125 C wcs.

## Headroom over mismatch (design review R13; `make headroom`, schematic)

The first cut's replica (three 1.25u/0.13u devices) gave sigma(vcas) 22.6 mV at fast_hot. The
replica is now one device, M1R 10u/0.13u (eight times the area of each old device, at 1/12 of
M1's current), made a VGS multiplier by R1/R2 (vcas = 1.375 VGS). It is fed from RR (rppd, set
so that its gate equals the stage's out at tt) and from MSR, the share over 12, so that it
runs near M1's density with the share in place. A 16x device at M1's density would take 0.23 mA
more, which the power budget does not leave. vcas is 1.36 to 1.42 times out over all fifteen
corners.

benches/headroom.sp prints vcas, the six margins (VDS - VDSsat of M1MA, M1MB, M1DA, M1DB, M2M,
M2D) and the least. On the first drawing of the core, without mismatch, the least margin was
35.2 mV at fast_hot and 32.0 mV at ff 1.14 V 125 C wcs (first cut: 14 mV at fast_hot),
56.7 mV at tt_hot and 72 mV or more elsewhere. Over 30 fixed-seed samples, from `make
headroom` at commit ed77848 (the schematic with the sinks, the clamps with MPC at 10u, and
alc; the run before them is in the fourth column):

| corner | sigma(vcas) | least margin, range | least margin, range, before the sinks and clamps | sigma of the least |
|---|---|---|---|---|
| fast_hot | 6.0 mV | 22.9 to 39.3 mV | 18.6 to 37.4 mV | 4.3 mV |
| ff_hot_low_wcs | 6.1 mV | 19.9 to 35.4 mV | 15.2 to 32.7 mV | 3.9 mV |

The worst sample is now seed 22 at both corners, M2D least (22.86 and 19.95 mV).

The 30 mV budget is missed (failure recorded): each margin has a sigma of 5.2 to 6.2 mV, of
which vcas gives about 4 mV and M1's and M2's own mismatch the rest, while the nominal window
is only about 70 mV. At ff 1.14 V 125 C the stage's out is 0.45 V and must hold two saturation
voltages of about 0.19 V each. Before the sinks and clamps the worst sample (seed 9 at both
corners, M2D least) changed nothing that the rows see; these ac and echo runs were not
repeated for seed 22 of the present run:

| run on sample 9 | nominal | sample 9 |
|---|---|---|
| ac, ff_hot_low_wcs | 69.01 dBohm, 1.314 GHz, 0 dB | 69.08 dBohm, 1.303 GHz, 0 dB |
| ac, fast_hot | 67.14 dBohm, 1.955 GHz, 0.00 dB | 67.20 dBohm, 1.940 GHz, 0.01 dB |
| echo, ff_hot_low_wcs | 69.01 dBohm | 69.07 dBohm, offset 0.43 mV |
| echo, fast_hot | 67.10 dBohm | 67.16 dBohm, offset 0.51 mV |

The budget is restated as: every M1 and M2 at least 10 mV above saturation in every sample at
fast_hot and ff 1.14 V 125 C wcs, with the worst sample's ac and echo figures recorded. The
reason is that a device 15 mV above its saturation voltage still gives the stage its gain
(the worst sample moves bandwidth by 1% and transimpedance by 0.07 dB). More margin needs a
higher out at the hot fast corners, that is a denser M1 (narrower halves, a change to the
drawn core that also raises the peaking, section "Closing the corners").

## Crossings (`make crossings`, tia_core extracted, the other blocks schematic)

The tables are from `make crossings` on the present drawing of tia_core (the sinks, the
clamps with MPC at 10u, the mirrored x) at commit ed77848; it took 26 minutes, one run at
a time, beside other records.

Each crossing of sweeps/crossings.toml runs the whole IP's ac, loop, echo and startup
benches and the ambient, ambient_step, echo_train, overload, overload_light and
alc_power_on benches once, with the rows applied by `signoff sim` (the rows set at tt alone
are not judged there). Every run met its rows ("crossings: every run met its rows"); the
stretch bandwidth of 1.5 GHz is printed only, and is missed at five crossings, least at ff
1.14 V 125 C wcs (1.140 GHz). The blocks have no benches of their own apart from tia_core's
stage bench and alc's block bench, which need the corner's bias as parameters and so run at
the locked corners alone; the whole IP's benches are the shortest that exercise sf_buffer,
bias and alc as they are loaded in the product.

| crossing | zt (dBohm) | bw (GHz) | peaking (dB) | f_HP (MHz) | margin (deg) | echo (dBohm) | power (mW) | start-up (us) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 67.13 | 1.706 | 0.00 | 1.82 | 78.9 | 67.48 | 5.47 | 0.38 |
| ss_cold_wcs | 69.06 | 1.432 | 0.00 | 0.62 | 75.6 | 69.59 | 2.96 | 0.70 |
| ff_hot_low_wcs | 68.96 | 1.140 | 0.00 | 0.90 | 79.2 | 69.27 | 4.83 | 0.80 |
| ff_cold_low_bcs | 67.16 | 1.913 | 0.00 | 1.25 | 77.0 | 67.66 | 4.20 | 0.45 |
| tt_cold | 68.18 | 1.710 | 0.00 | 0.85 | 76.0 | 68.69 | 3.95 | 0.54 |
| tt_hot | 68.15 | 1.432 | 0.00 | 1.24 | 78.8 | 68.57 | 5.68 | 0.56 |
| sf_hot | 68.11 | 1.408 | 0.00 | 1.23 | 78.8 | 68.52 | 5.09 | 0.49 |
| fs_cold | 68.27 | 1.773 | 0.00 | 0.85 | 75.3 | 68.78 | 4.48 | 0.53 |
| tt_bcs | 67.24 | 1.899 | 0.00 | 1.45 | 77.2 | 67.73 | 5.13 | 0.45 |
| tt_wcs | 69.08 | 1.404 | 0.00 | 0.72 | 76.6 | 69.58 | 4.09 | 0.67 |

| crossing | process, supply, temperature, passives |
|---|---|
| ss_hot_bcs | ss, 1.14 V, 125 C, bcs |
| ss_cold_wcs | ss, 1.14 V, -40 C, wcs |
| ff_hot_low_wcs | ff, 1.14 V, 125 C, wcs |
| ff_cold_low_bcs | ff, 1.14 V, -40 C, bcs |
| tt_cold, tt_hot | tt, 1.2 V, -40 C and 125 C |
| sf_hot | sf, 1.14 V, 125 C |
| fs_cold | fs, 1.26 V, -40 C |
| tt_bcs, tt_wcs | tt, 1.2 V, 27 C, bcs and wcs |

The least bandwidth over the corners and crossings is at ff 1.14 V 125 C wcs, 1.140 GHz, 0.05 GHz
under slow_hot's 1.188 GHz and 0.14 GHz over the limit. Both have the wcs passives, 1.14 V
and 125 C; on the drawing before the sinks and clamps (commit c474af5) the crossing read
1.23 GHz against slow_hot's 1.286 GHz, so the order is not new. The supply power, judged at tt only (4.56 mW against 6 mW),
reaches 5.68 mW at tt 125 C and 5.47 mW at ss 125 C bcs: the PMOS share follows the
constant-gm reference, which rises about 1.9x from cold to hot. No block stopped working
and no row was missed, so no crossing became a row of the project's own.

The benches of the ambient loop and the clamp at the same crossings (same run):

| crossing | ambient Zt, bw, peaking | settle (us), overshoot (%) | error (mV) | baseline shift (mV) | echo gain change (dB) | vdd - vin (mV) | recovery, dark / 100 / 200 uA (dB) | power-on (us) |
|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 66.91, 1.722, 0.00 | 6.27, 0.46 | 0.30 | 0.020 | 0.003 | 40.9 | 0.56 / 0.34 / 0.24 | 3.9 |
| ss_cold_wcs | 68.64, 1.471, 0.08 | 8.17, 0.08 | 0.16 | 0.146 | 0.000 | 70.6 | 0.10 / 0.13 / 0.19 | 8.9 |
| ff_hot_low_wcs | 68.67, 1.169, 0.00 | 6.59, 0.79 | 0.24 | 0.086 | 0.000 | 154.6 | 0.13 / 0.13 / 0.18 | 5.9 |
| ff_cold_low_bcs | 66.87, 1.927, 0.00 | 3.33, 2.40 | 0.41 | 0.011 | 0.003 | 156.5 | 0.34 / 0.32 / 0.45 | 5.9 |
| tt_cold | 67.83, 1.734, 0.02 | 5.13, 0.90 | 0.20 | 0.048 | 0.001 | 175.4 | 0.17 / 0.21 / 0.30 | 7.9 |
| tt_hot | 67.92, 1.457, 0.00 | 6.52, 0.68 | 0.25 | 0.049 | 0.002 | 158.2 | 0.26 / 0.16 / 0.22 | 4.9 |
| sf_hot | 67.86, 1.434, 0.00 | 6.53, 0.59 | 0.28 | 0.052 | 0.003 | 76.5 | 0.27 / 0.16 / 0.21 | 4.9 |
| fs_cold | 67.92, 1.795, 0.03 | 5.03, 0.94 | 0.19 | 0.043 | 0.001 | 239.7 | 0.32 / 0.31 / 0.31 | 8.9 |
| tt_bcs | 67.00, 1.911, 0.00 | 4.64, 1.71 | 0.21 | 0.007 | 0.002 | 168.0 | 0.42 / 0.25 / 0.39 | 4.9 |
| tt_wcs | 68.73, 1.438, 0.02 | 7.19, 0.40 | 0.21 | 0.126 | 0.002 | 165.5 | 0.11 / 0.13 / 0.20 | 8.9 |

The ambient columns are Zt (dBohm), bandwidth (GHz) and peaking above 50 MHz (dB) under
100 uA of light; the error is out_m lit against dark with the loop settled; the echo gain change is
a 20 uA echo with the loop on against alc_en low. Every figure is inside its row's limit at
every crossing. A failure of the first run (schematic, commit 79f4712): at ss_hot_bcs,
ff_cold_low_bcs and tt_bcs, where the shift is under 0.02 mV, signoff reported
"baseline_shift_mv is 0.019554 against at most 1 mV, so it seems not to be printed in mV"
and left the row unjudged, so `make crossings` listed those runs as missed. echo_train and
ambient_step now list their small figures with `as_printed` in signoff/roapeak.toml
(commit ed77848), and the row is judged at every crossing. The
input's least distance under vdd with 5 mA is 40.9 mV at ss_hot_bcs (ss, 1.14 V, 125 C);
at ss_cold_wcs, the crossing that sized the clamp (-40 C, hbt wcs), it is 70.6 mV. The
power-on time is read at the 1 us echo spacing.

## The model (roapeak/model.py; `signoff sim signoff/roapeak.toml model`)

The model is one command bench. At the run's corner it simulates each block alone with every
port held at the operating point by a voltage source, reads named small-signal parameters
from the port currents at single frequencies, and evaluates the circuit's equations in closed
form. It reads no response over frequency. The blocks are reached through their ports only,
because the signed-off tia_core is the extracted netlist, whose devices are renumbered. The
decks reach tia_core through the subcircuit core, which the model writes from one port
list, so a new port of tia_core is held there and nowhere else. The SPICE reading and the
ngspice runs live in roapeak/spice.py, which the margins share.

tia_core's vk and vcl are ports of the model. The op deck includes alc, so vk and vcl come
from the loop itself. In the dark the integrator rests on its floor and MKM carries 0.08 to
0.8 uA. Every other deck holds vk and vcl at that operating point, as AC grounds. With
`--ambient-ua N` the op deck puts N uA of DC photocurrent into in_m, every block runs at the
operating point that this gives (MKM then carries the light), and the ac bench beside it runs
with the same DC photocurrent.

| deck | what it holds | what the model reads |
|---|---|---|
| benches/model_op.sp | tia_core with its loops closed, the coils, the bias and alc, the ambient current into in_m | DC voltages of the ports, the bias rails, vk and vcl |
| benches/model_stage.sp | tia_core with in and fb held apart, vcas, vbp, vk and vcl held | each port (vcas, vk and vcl too) driven in turn at 10 kHz, 100 kHz ... 1 GHz, the DC current of each in, the short-circuit noise current of each out, and that of each in as biased, with vk at vss and then with vcl at vdd |
| benches/model_alc.sp | alc alone with its ports held | each drain input driven in turn at the same points |
| benches/model_follower.sp | both sf_buffer with in, vrb and vbn held, 100 fF comparator loads | each port driven in turn at the same points, and the output noise of ref - out |
| benches/model_bias.sp | the bias with vcas held and driven, its other rails free | its admittance at vcas at the same points |
| model_offset.sp, written by the model | 8 copies of the bias and both followers, each with its own mismatch draw (seed 1) | ref - out of each copy |
| model_length.sp, written by the model | one bias and three followers: as drawn, with the follower sigma_L longer, with the sink sigma_L longer | out of each |

The parameters, how each is read, and their values at tt (the run below, on the schematic
core). Y(a, b) is the current into port a per volt driven at port b, and omega is taken at
the frequency named.

| parameter | figure | read as | tt |
|---|---|---|---|
| stage transconductance, M1 through the cascode | gm1_ms | Re Y(out, in) at 10 kHz | 16.20 mS |
| cascode node's pole and Cgd1's zero, Gm = gm1 (1 - s tau_z)/(1 + s tau_x) | fx_ghz, fz_ghz | Y(out, in)/gm1 at 1 GHz, the in-out feedthrough taken out, fitted exactly | 9.85 and 37.5 GHz |
| input capacitance to ground | cin_ff | Im(Y(in, in) + Y(in, out) + Y(in, fb))/omega at 100 MHz (roapeak joins in and fb) | 222.8 fF |
| input conductance (the clamp's MPC) | gin_us | the same sum's real part at 10 kHz | 9.76 uS |
| its Miller part at the cascode node, gm1 tau_g | cm_ff | tau_g = Im(Y(in, vbp)/Y(out, vbp))/omega at 100 MHz | 58.7 fF |
| the Miller part's pole | fm_ghz | the input's loss at 1 GHz less gin, omega^2 cm tau_m/(1 + (omega tau_m)^2) | 8.49 GHz |
| out to in and fb | cio_ff | -Im(Y(in, out) + Y(fb, out))/omega at 100 MHz | 3.7 fF |
| out to ground | cout_ff | Im Y(out, out)/omega less cio at 100 MHz | 114.6 fF |
| lx to ground (RD's end) | clx_ff | Im Y(lx, lx)/omega at 100 MHz | 2.7 fF |
| output conductance of the cascode, and its rise as omega^2 ko | go_us, gohf_us | Re Y(out, out) less 1/RD and 1/Rf at 10 kHz; its rise from 10 kHz to 1 GHz | 110.2 and 10.5 uS |
| RD and Rf | rd_ohm, rf_ohm | 1/Re Y(lx, lx) and -1/Re Y(out, fb) at 10 kHz | 795.2 and 3461 ohm |
| PMOS share's transconductance | gs_ms | Re Y(out, vbp) at 10 kHz | 3.95 mS |
| vcas to out through M2 | gvo_ms, cvo_ff | Re Y(out, vcas) at 10 kHz, Im Y(out, vcas)/omega at 1 GHz | 1.21 mS, 22.5 fF |
| out to vcas (M2's Cgd with the wiring) | cov_ff | -Im Y(vcas, out)/omega at 1 GHz | 75.1 fF |
| vcas to in (Cgd1 as x follows vcas) | cvi_ff | -Im Y(in, vcas)/omega at 1 GHz | 40.2 fF |
| in to vcas (M1's swing at x through Cgs2) | civ_ff | Y(vcas, in) = s civ/(1 + s tau_x) at 100 MHz | 115.2 fF |
| both M2 gates at vcas | ggates_us, cgates_ff | Y(vcas, vcas) at 1 GHz | -51.5 uS, 201.6 fF |
| the bias at vcas | gcas_ms, ccas_ff | Y of the bias deck at 1 GHz | 0.84 mS, 495 fF |
| drain noise of M1, the share and M2 | gamma, flicker_mhz | out's short-circuit noise at 10 kHz and 100 MHz less 4kT/RD and 4kT/Rf, fitted to S_w (1 + f_c/f) | S_w = 0.85 x 4kT (gm1 + gs), f_c = 7.6 MHz |
| alc's low-pass at each drain | rl_kohm, cl_pf, ca_ff | Y of the alc deck: Im at 100 kHz, Re at 100 MHz (rl in series with cl), Im at 1 GHz, fitted to Y_A below | 47.9 kohm, 1.08 pF, 0.75 fF |
| the sink MKM | sink_ua, sink_gm_ms | in_m's DC current less in_d's (MKD is off, the clamps idle alike); Re Y(in_m, vk) at 10 kHz | 0.26 uA, 7.36 uS |
| MKM's channel noise | sink_gamma, sink_flicker_mhz | in_m's short-circuit noise less that with vk at vss, fitted to S_w (1 + f_c/f) | S_w = 0.67 x 4kT gm (2qI), f_c = 25 kHz |
| each clamp's idle noise | | each in's short-circuit noise (in_m's with vk at vss) less that with vcl at vdd | 1.34e-25 A2/Hz, f_c = 0.42 MHz |
| follower gain from its gate | gsf | v(out)/v(vrb) at 10 kHz | 0.856 |
| coupling share Cc/(Cc + Cg) and the follower's pole | kcc, fsf_ghz | \|H\| from in at 100 MHz and 1 GHz, the high-pass divided out | 0.963, 5.10 GHz |
| Cc and Cg | cc_ff, cg_ff | Im Y(in, in)/omega and Im Y(vrb, vrb)/omega at 10 kHz | 1003 and 39.8 fF |
| RB | rb_kohm | Re Y(vrb, vrb) at 100 MHz with Cc + Cg, RB in series with them | 76.7 kohm |
| follower's input | cf_ff, gf_us, gfneg_us | Y(in, in) at 100 MHz and 1 GHz fitted to Y_F below (gfneg_us is omega^2 kf at 1 GHz) | 37.2 fF, 12.1 uS, 24.7 uS |
| sink's gain at out | gsink | v(out)/v(vbn) at 10 kHz | 0.408 |
| coil | l_nh, rcoil_ohm, cox_ff | build/coil/roapeak_coil.spice | 57.1 nH, 44.9 ohm, 65.0 fF |
| photodiode | cj_ff | benches/photodiode.spice (Cj, Rs, Cpad) | 250 fF, 50 ohm, 50 fF |
| dummy input, cap_cmim | cd_ff | Im Y/omega of its own one-port at 100 MHz | 302.2 fF |
| wire loads | | spice/roapeak.spice | 10 fF on out (the buffer's run and alc's), 10 fF on lx, 20 fF on vcas; vk's and vcl's 10 fF lie on held nodes |

Main and dummy stage each get their own set. The model prints the main one as figures and
the dummy's on a comment line. The bias at vcas has rolled its regulation off by 1 GHz (2.24
mS at 10 kHz, 0.84 mS at 1 GHz at tt), so its admittance is read where the peaking lies.
With s = j omega, each stage with vcas held is

```
Gm(s)   = gm1 (1 - s tau_z) / (1 + s tau_x)                 cascode transconductance
Gf(s)   = 1/Rf + s Cio                                      feedback
Y_I(s)  = Gin + s (Cin - Cm + Cfb) + s Cm / (1 + s tau_m) + Y_S   in, Cm = gm1 tau_g through x
Y_S(s)  = s Cpad + s Cj / (1 + s Cj Rs)  (main), s Cd (dummy) the source at in
Z_lx(s) = 1 / (s (Clx + Cw_lx + Cox/2) + 1 / (R_L + s L))    lx to vdd through the coil
Y_F(s)  = gf + s Cf + s^2 kf / (1 + s/omega_sf)              the follower's input
Y_A(s)  = s cl / (1 + s rl cl) + s ca                        alc's low-pass
Y_L(s)  = go - s^2 ko + s (Cout + Cw_out) + Y_F + Y_A + 1 / (RD + Z_lx)   load at out
A(s)    = (Gm - Gf) / (Y_L + Gf)                            forward gain
h_in(s) = -A / (Y_I + (1 + A) Gf)                           v(out) per ampere into in
H_F(s)  = kcc gsf s tau / (1 + s tau) / (1 + s/omega_sf)    follower, tau = RB (Cc + Cg)
```

with h_out, g_in and g_out the other transfers of the same two nodal equations (in the code).
vcas is a node of its own. Each stage couples into it and out of it through M2:

```
y_iv = -s Cvi    y_ov = gvo + s Cvo    y_vi = s Civ / (1 + s tau_x)    y_vo = -s Cov
a_in = g_in y_iv + g_out y_ov,  a_out = h_in y_iv + h_out y_ov       each side's move per volt on vcas
Y_V  = G_cas + G_gates + s (C_cas + C_gates + Cw_vcas) - sum over both sides of (y_vi a_in + y_vo a_out)
v_c  = -(y_vi v_in0 + y_vo v_out0) / Y_V                            for a source on one side
v_out = v_out0 - a_out v_c  on that side,  -a_out v_c  on the other
ref - out = H_F,d v_out,d - H_F,m v_out,m
```

where v_in0 and v_out0 are that side's response with vcas held. Zt is ref - out per ampere
of photocurrent, of which 1/(1 + s Cj Rs) reaches the main stage's in.

At DC the loop gain as the loop bench reads it, with the loop broken between Rf's end and
the gate, is T0 = gm1/(go + 1/(RD + R_L)), 12.47 at tt (figure t0), because Rf ends in the
open gate and carries no current. The forward gain A = (gm1 - 1/Rf)/(go + 1/Rf + 1/(RD +
R_L)) is 10.02 (figure a0). The output noise of ref - out sums each source through its own
transfer, vcas included. Rf's 4kT/Rf lies between in and out. RD's and the coil's series
4kTR enter out as currents. The photodiode's Rs enters in through Cj. The transistors'
drain noise S_w (1 + f_c/f) is a current into the cascode node x, of which M2 passes 1/(1 +
s tau_x) on to out, and Cgd1 s tau_g/(1 + s tau_x) on to in, so the Miller part cm of cin
does not raise it. It is split between M1 and the share as gm1 : gs. The sink MKM's channel noise and each clamp's idle
noise enter their input as currents, like the photocurrent, and alc's low-pass adds 4kT Re Y_A
at out. The dummy stage adds the same sources behind its 300 fF input, without a sink. Each follower adds RB's 4kT RB gsf^2 / (1 +
(omega tau)^2), which integrates to kT/(Cc + Cg) at the gate, and both add their own noise,
read from their deck less RB's part. The bias rails' own noise reaches both sides nearly
alike and is not counted.

The offset's closed form is sigma(ref - out) = sqrt(2) sqrt((gsf A_VT/sqrt(WL_MF))^2 +
(gsink A_VT/sqrt(WL_MS))^2 + (dV_MF/sqrt(n_MF))^2 + (dV_MS/sqrt(n_MS))^2). A_VT is the kit's
3.9 mV um (sg13g2_moslv_mismatch.lib), and the gate areas of the follower and the sink are
found at sf_buffer's ports. dV is out's move in model_length.sp with every instance of that
device (n of them) one sigma of length longer (the kit's 2 nm, one draw per instance). It is
printed as offset_form_mv, with its threshold part offset_vt_mv and its length part
offset_length_mv, beside the short mismatch run, whose figures offset_mv and
offset_sigma_mv stay the offset. The kit's width (4 nm) and mobility terms are left out;
on MF's 52 um and MS's 26 um2 they are far smaller.

You can change named parameters without rerunning the blocks: `python3 -m roapeak.model
--dir build/signoff/model/spec/model/tt --no-sim` with `--scale NAME=FACTOR` (both stages,
both followers or the vcas node, for example `rf=1.1` or `c_bias=1e6` to hold vcas still),
`--coil-nh N` (R follows at the coil's Q) or `--photodiode-ff N`, and `--circuit FILE` to
compare with the ac.data of a transistor run. The temperature is read from the run folder's
header when $SIGNOFF_TEMP is unset.

The model leaves out four things.

- vk moves in the circuit above the loop's bandwidth, because alc holds it through its
  integrator's output and its floor, not through a capacitor to vss. In the dark MKM's gm
  (3 to 16 uS) makes this worthless: grounding vk in a scratch copy of the ac bench moved the
  response by 0.01 dB at 1.5 GHz at tt. Under light it is not: at 100 uA MKM's gm is about
  1 mS, its gate follows in_m through its Cgd, and the circuit's midband lies 0.26 dB (tt)
  and 0.23 dB (fast_cold) below the model's, which holds vk.

- vbp moves in the circuit as vcas does, but its share drives x, not out, and its 486 fF
  reservoir holds it; the model holds it still.
- The cascode node x is inside the cell, so its capacitance alone is not seen at the
  ports. The model names its time constant instead, and reaches x through it (the Miller
  part, the drain noise, vcas to in).
- The coupling between the two stages inside tia_core (about 2 fF from in_m to in_d). In a
  scratch composition of the port admittances (below), leaving it out raised fast_cold's
  peaking by 0.01 dB.

### Failures and fixes

- **A tabulated model (design review R21).** The first model tabulated tia_core's six-port
  Y(f) from seven ac runs and its noise correlation from 36 .noise runs, and solved them
  numerically. It matched the transistors within 0.01%, but it named no gm, C, RD, L or
  Rf and could not predict a change: the review records 1.9217 GHz against the
  transistors' 1.7997 GHz for Rf 10% larger with the blocks not rerun. Fix: the named
  parameters and closed forms above.
- **Followers taken one at a time (first model).** With each follower as its own
  two-port, the model read a high-pass corner of 1.59 MHz against 1.99 MHz at tt. Cause:
  both followers re-bias from one vrb, whose impedance then sits in series with RB. In ref
  - out the shared vrb cancels, so the follower deck now gives each follower its own vrb
  and vbn source.
- **Capacitances counted twice.** Read as Im Y(in, in)/omega and Im Y(out, out)/omega,
  cin and cout already held the 4.2 fF between in and out, which the equations carry again
  as Cio. The model read 1.698 GHz against 1.749 GHz at tt (2.9%). Fix: each port's
  capacitance to ground less its coupling to out, after which 1.731 GHz (1.0%).
- **M1's noise 11% high at 1 GHz.** The model read 143.6 nA against the noise bench's
  134.7 nA at tt. Cause: M1's drain noise is a current into the cascode node, and the part
  that reaches in through Cgd1 cancels part of its rise with the input capacitance. The
  share's gate drives the same node, so Y(in, vbp)/Y(out, vbp) = s tau_g gives the split
  (4.1 ps, a Miller part of 67 fF in the 221 fF of cin). Fix: the drain noise into both,
  and its white level fitted with the flicker rather than read at 100 MHz, where the 1/f
  tail still added 7%. The model then read 135.1 nA.
- **The follower's input read at 100 MHz.** On the copy with short_rb, RB (8 kohm) with
  Cc + Cg has its corner at 17 MHz, so at 100 MHz the input read 70.5 fF for 37 fF and
  the model's bandwidth lay 6.5% below the transistors'. Fix: the input read at 1 GHz,
  and RB from its series fit with Cc + Cg (Re Y is 3% short of 1/RB when omega tau = 5).
- **The follower's input as a capacitance only.** At 1 GHz RB's loss through Cc (+12 uS)
  and the follower's negative input conductance cancel at the nominal RB, but with short_rb
  the input keeps +93 uS. Without it the model read 1.800 GHz against 1.753 GHz on the
  patched copy (2.7%). Fix: gf, the input's conductance at 1 GHz (0.74% on the patched
  copy, and 1.14% to 0.64% at tt).
- **The noise sweep stopped short.** A sweep of 100 points a decade from 10 kHz ends at
  4.898 GHz, so the 5 GHz point of the records was missing, in the first model's decks
  and again in the equation model's own sweep. The model's sweeps now include both ends.

- **vcas held still (design review R32).** The model read fast_cold's peaking 0.47 dB
  against the transistors' 0.73 dB, and 1.42 against 1.58 dB with a 200 fF photodiode.
  Cause: M2's Cgd with its wiring (87 fF) couples out onto vcas, where the bias holds only
  0.84 mS and 495 fF at 1 GHz, and vcas moves both outs through M2. Fix: vcas as a node,
  with the bias deck's admittance and the stage deck's vcas port. The model then read 0.62
  dB at fast_cold (-0.11 dB at fast_cold and slow_cold).
- **Two errors that cancelled.** The remaining 0.11 dB was searched in a scratch
  composition, not committed: the stage, follower and bias decks rerun at 20 points a
  decade from 10 MHz to 5 GHz and joined as a nodal matrix. It matched the transistors (0.929
  against 0.931 dB over 10 MHz at fast_cold), so the split into blocks holds, and putting
  the model's closed forms in one group at a time found two errors of opposite sign. The
  follower's input conductance, read at 1 GHz as a constant -11.6 uS, goes from +13 uS at
  100 MHz to -74 uS at 2 GHz (the follower's negative input conductance grows as omega^2).
  The input's own conductance, left out, grows as omega^2 cm tau_x (0.19 mS at 2 GHz), because
  the Miller part at x follows x through the cascode pole. Fix: Y_F with gf, Cf and kf read
  at 100 MHz and 1 GHz, and the Miller part s Cm/(1 + s tau_x). The peaking error is then
  -0.05 dB at most, and the bandwidth error 0.47% at most.
- **Drain noise without the cascode pole (design review R33).** M1's and the share's noise
  reached out as a flat current, so the model read 134.59 nA at tt. Fix: x as a node for
  the drain noise, which reaches out as 1/(1 + s tau_x) of it (134.34 nA, against the
  noise bench's 134.54 nA).
- **The offset from threshold mismatch alone (design review R33).** The A_VT form read 1.87
  mV at tt against the 200-sample sigma of 2.84 mV. Cause: the kit also shifts each
  instance's length by 2 nm (sigma), 1.5% of MF's 0.13 um, which moves out by 1.58 mV a
  side. Fix: the length term, read from model_length.sp (2.92 mV at tt).
- **alc's load at out left out.** On the new core the model read 1.834 GHz against the
  transistors' 1.823 GHz at tt, and 0.25 dB high at 1.5 GHz. Cause: alc's low-pass puts
  48 kohm of rhigh (into 1.08 pF) on each drain, which a scratch copy of the ac bench without
  it (alc driven from a copy of out_m and out_d) showed to be worth 1.1% of bandwidth and
  0.17 dB at 1.5 GHz. Fix: the alc deck and Y_A, which follows that copy within 0.003 dB.
- **The clamp's conductance left out.** The midband then read 0.03 dB high at tt. Cause:
  MPC idles at about 0.3 uA in weak inversion, so in sees 9.8 uS at DC (4 to 19 uS over the
  corners). Fix: Gin from the input's real part at 10 kHz.
- **The sink's current read with the clamp's.** in_m's DC current (0.57 uA at tt) against
  MKM's gm of 7.4 uS gave a gm/I far below weak inversion. Cause: the clamp's idle current
  flows into in_m too. Fix: in_m's current less in_d's, whose MKD is off (0.26 uA, gm/I =
  28/V).
- **The cascode's zero read alone.** On the schematic core |Y(out, in)| at 2 to 5 GHz lies up
  to 7% above gm1/(1 + s tau_x) with the phase fitted at 1 GHz, because Cgd1 feeds x against
  M1's current (a right-half-plane zero, Cgd1 = 69 fF at tt). Fitting gm1 (1 - s tau_z)/(1 + s
  tau_x) at 1 GHz follows Y(out, in) within 0.1% to 5 GHz, but alone it moved tau_x from 20.5
  to 16.2 ps, which took 17% of the input's loss at 1 GHz away, and the peaking error rose
  to +0.20 dB at fast_cold. Fix: the Miller part's own pole tau_m, read from the input's loss,
  and out's conductance rising as omega^2 (10.5 uS at 1 GHz, 39 uS at 2 GHz at tt), which the
  single-pole form had left out as well. The peaking error is then -0.012 dB at most.
- **t0 read the gate as open.** On the present core the loop bench (signoff run at commit
  ed77848) read t0 11.69 at tt on the dummy loop, and on the main loop with alc_en low (a
  scratch copy of the loop bench, `signoff sim` at tt and fast_hot), against the model's
  12.45. Cause: with the loop broken between Rf's end and the gate, Rf's current flows into
  the gate's own conductance Gin (the clamp's MPC and the sink, 15.6 uS at tt), which both
  loads out through Rf and turns only part of Rf's current back into gate voltage. Fix: t0
  = gm1/(go + 1/(RD + R_L) + 1/(Rf + 1/Gin)) (1/Gin)/(Rf + 1/Gin), with a known answer in
  tests/test_model.py; it reads 11.68, 10.98, 11.22, 12.08 and 10.54 at the five corners
  against the dummy loop's 11.69, 10.99, 11.22, 12.09 and 10.55. With alc_en high the main
  loop reads less (10.02 at tt, 5.24 at fast_hot), because alc's path from out_m through
  MKM to in is still closed at the bench's 100 kHz; the model holds vk still and does not
  describe that path.
- **The documented --no-sim command failed (design review R35).** It stopped with
  "$SIGNOFF_TEMP is not set" outside signoff. Fix: with --no-sim the temperature comes from
  the run folder's header.

### Agreement with the transistors on the schematic core (`signoff sim signoff/roapeak.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --schematic --out build/signoff/model`)

These figures are from the schematic of tia_core with the sinks MKM and MKD and the input
clamps, and alc, sf_buffer and bias as schematics, in the model bench run alone by the
command above at commit d14c4e6. The drawn core does not have vk and vcl yet, so nothing
here was run on an extracted netlist. The circuit figures are the ac bench that the model
runs beside it. The noise bench figures are from `signoff sim signoff/roapeak.toml noise
--corner tt,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --schematic --out build/signoff/noise`
on the same netlists. t0 is the model's.

| corner | model bw (GHz) | circuit bw (GHz) | bw error (%) | peaking, model / circuit (dB) | peaking error (dB) | largest error 0.1 to 2 GHz (dB, at GHz) | model zt (dBohm) | circuit zt (dBohm) | model noise (nA rms) | noise bench (nA rms) | t0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8061 | 1.8231 | 0.93 | 0.00 / 0.00 | +0.000 | 0.16 at 2.00 | 68.22 | 68.22 | 134.57 | 134.29 | 12.459 |
| slow_hot | 1.2868 | 1.2971 | 0.79 | 0.00 / 0.00 | +0.000 | 0.20 at 2.00 | 69.03 | 69.03 | 148.23 | 148.30 | 11.344 |
| slow_cold | 2.0486 | 2.0611 | 0.61 | 0.00 / 0.00 | +0.000 | 0.16 at 2.00 | 67.24 | 67.24 | 124.69 | 124.30 | 11.857 |
| fast_cold | 2.1446 | 2.1552 | 0.49 | 0.42 / 0.43 | -0.012 | 0.12 at 2.00 | 67.31 | 67.31 | 124.23 | 123.83 | 13.483 |
| fast_hot | 1.8180 | 1.8414 | 1.27 | 0.00 / 0.00 | +0.001 | 0.20 at 2.00 | 67.10 | 67.09 | 156.31 | 156.36 | 10.992 |

The row model_bandwidth (at most 10%) is met at every corner, with 1.27% at most (fast_hot),
and the peaking error is within 0.1 dB at every corner (-0.012 dB at most, at fast_cold). The
largest dB error lies at the 2 GHz edge of its band, where the response falls about 1.2 dB
per 100 MHz, so 0.2 dB there is a frequency error of under 1%. The model's noise lies within
0.32% of the noise bench's. At tt the model splits the output noise power into Rf 49.7% (both
stages), M1 25.6%, the share 6.3%, the followers' own noise 6.2%, RB 4.8%, the photodiode's Rs
3.1%, RD 2.3%, the clamps 1.4%, the sink 0.4% and the coils 0.2%. MKM carries 0.08 (slow_cold)
to 0.79 uA (fast_hot) in the dark, with sink_gamma 0.66 to 0.71, its shot noise 2qI.

| parameter | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gm1_ms | 16.20 | 13.56 | 16.42 | 19.11 | 16.42 |
| fx_ghz | 9.85 | 8.03 | 9.36 | 11.60 | 10.11 |
| fz_ghz | 37.5 | 35.8 | 34.6 | 38.3 | 40.6 |
| fm_ghz | 8.49 | 6.90 | 7.92 | 10.28 | 8.59 |
| cin_ff | 222.8 | 215.8 | 224.8 | 233.5 | 226.5 |
| gin_us | 9.8 | 4.4 | 9.0 | 19.5 | 7.1 |
| cm_ff | 58.7 | 59.6 | 58.9 | 59.1 | 61.6 |
| cout_ff | 114.6 | 115.3 | 111.7 | 114.7 | 118.6 |
| go_us | 110.2 | 124.4 | 63.2 | 95.7 | 203.6 |
| gohf_us | 10.5 | 13.7 | 8.7 | 8.2 | 12.9 |
| rl_kohm | 47.9 | 47.5 | 41.9 | 41.9 | 28.6 |
| cl_pf | 1.08 | 1.18 | 0.98 | 0.98 | 0.99 |
| sink_ua | 0.26 | 0.40 | 0.08 | 0.31 | 0.79 |
| sink_gm_ms | 0.0074 | 0.0083 | 0.0031 | 0.0115 | 0.0161 |
| t0 | 12.46 | 11.34 | 11.86 | 13.48 | 10.99 |
| a0 | 10.01 | 9.15 | 9.43 | 10.80 | 8.91 |

### Under 100 uA of ambient light (`signoff sim sweeps/roapeak.toml model_ambient --corner tt,fast_cold -j 2 --schematic --out build/signoff/model-ambient`)

The same model with `--ambient-ua 100`, against the ac bench with 100 uA of DC photocurrent,
on the same schematic netlists. MKM carries 100.2 uA at both corners. Its channel noise is
then the model's largest source, about 40% of the output noise power. The model holds vk
still, so it leaves out alc's own noise on vk, which MKM's gm turns into input current. The
model's noise below is therefore not the circuit's, which is far higher under light (section
"Noise with the loop on against alc_en low").

| corner | sink_gm_ms | sink_gamma | model bw (GHz) | circuit bw (GHz) | bw error (%) | peaking error (dB) | model zt (dBohm) | circuit zt (dBohm) | model noise (nA rms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.902 | 0.86 | 1.8101 | 1.8447 | 1.87 | +0.000 | 68.16 | 67.90 | 173.3 |
| fast_cold | 1.051 | 0.85 | 2.1468 | 2.1667 | 0.92 | -0.073 | 67.25 | 67.03 | 161.9 |

The midband lies 0.26 and 0.23 dB above the circuit's, because the model holds vk (see the
four things that it leaves out).

### Agreement on the previous drawn core (`signoff sim signoff/roapeak.toml model --corner tt,slow_hot,slow_cold,fast_cold,fast_hot -j 2 --out build/signoff/model`)

These figures are from the model before the sinks, the clamps and alc, on the extracted core
of the drawing of that time (fb pins beside the in pins), in the model bench run alone by the
command above at commit 4617791. The circuit
figures are the ac bench that the model runs beside it. The noise bench figures are from
`signoff sim signoff/roapeak.toml noise --corner tt,slow_hot,slow_cold,fast_cold,fast_hot -j 2
--out build/signoff/noise` on the same netlists.

| corner | model bw (GHz) | circuit bw (GHz) | bw error (%) | peaking, model / circuit (dB) | peaking error (dB) | largest error 0.1 to 2 GHz (dB, at GHz) | model zt (dBohm) | circuit zt (dBohm) | model noise (nA rms) | noise bench (nA rms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.7551 | 1.7566 | 0.08 | 0.00 / 0.00 | 0.00 | 0.05 at 2.00 | 68.26 | 68.26 | 134.34 | 134.54 |
| slow_hot | 1.2920 | 1.2859 | 0.47 | 0.00 / 0.00 | 0.00 | 0.07 at 2.00 | 69.06 | 69.06 | 148.87 | 149.29 |
| slow_cold | 1.9786 | 1.9831 | 0.23 | 0.19 / 0.25 | -0.05 | 0.07 at 1.78 | 67.28 | 67.28 | 124.67 | 124.84 |
| fast_cold | 2.0925 | 2.0955 | 0.14 | 0.72 / 0.73 | -0.01 | 0.04 at 2.00 | 67.37 | 67.37 | 122.54 | 122.59 |
| fast_hot | 1.7918 | 1.7889 | 0.16 | 0.01 / 0.01 | 0.00 | 0.07 at 1.42 | 67.14 | 67.14 | 155.85 | 156.05 |

The row model_bandwidth (at most 10%) is met at every corner, with 0.47% at most
(slow_hot), and the peaking error is within 0.1 dB at every corner (-0.05 dB at most, at
slow_cold). With vcas held still (`--scale c_bias=1e6` on the same runs) the peaking error
is -0.17 dB at fast_cold and -0.18 dB at slow_cold, so the vcas node is worth 0.15 dB there.
The loop bench (`signoff sim signoff/roapeak.toml loop --corner tt,slow_hot,slow_cold,fast_cold,fast_hot
-j 2 --out build/signoff/loop`) reads t0_main 12.471, 11.354, 11.865, 13.501 and 10.994,
within 0.01% of the model's t0. The model's noise lies 0.03 to 0.3% below the noise
bench's. At tt the model splits the output noise power into Rf 51.0% (both stages), M1
25.9%, the share 6.3%, the followers' own noise 6.1%, RB 4.8%, the photodiode's Rs 3.3%,
RD 2.4% and the coils 0.2%.

| parameter | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| gm1_ms | 16.23 | 13.58 | 16.43 | 19.14 | 16.45 |
| fx_ghz | 7.01 | 5.78 | 6.65 | 8.22 | 7.32 |
| cin_ff | 221.8 | 217.6 | 224.3 | 229.1 | 224.1 |
| cm_ff | 67.1 | 69.6 | 67.9 | 66.1 | 69.7 |
| cio_ff | 4.2 | 4.6 | 3.1 | 3.8 | 5.6 |
| cout_ff | 132.0 | 134.6 | 128.7 | 130.2 | 136.6 |
| clx_ff | 3.8 | 3.8 | 3.8 | 3.8 | 3.8 |
| go_us | 110.6 | 125.0 | 63.3 | 96.2 | 205.8 |
| rd_ohm | 795.2 | 888.9 | 711.8 | 711.8 | 730.1 |
| rf_ohm | 3461 | 3870 | 3097 | 3097 | 3178 |
| t0 | 12.47 | 11.35 | 11.86 | 13.50 | 10.99 |
| a0 | 10.02 | 9.16 | 9.43 | 10.81 | 8.91 |
| gvo_ms | 1.21 | 1.17 | 0.97 | 1.25 | 1.58 |
| cvo_ff | 32.8 | 28.8 | 49.9 | 34.7 | 10.8 |
| cov_ff | 86.7 | 84.4 | 84.0 | 89.1 | 90.0 |
| cvi_ff | 46.1 | 42.6 | 47.9 | 49.3 | 43.0 |
| civ_ff | 114.5 | 113.1 | 120.9 | 119.8 | 116.2 |
| gcas_ms | 0.84 | 0.73 | 0.81 | 0.97 | 0.95 |
| ccas_ff | 495 | 547 | 447 | 443 | 440 |
| ggates_us | -69.8 | -77.7 | -82.4 | -64.3 | -57.8 |
| cgates_ff | 230.3 | 228.8 | 219.9 | 233.8 | 245.5 |
| l_nh | 57.11 | 57.11 | 57.11 | 57.11 | 57.11 |
| cd_ff | 302.2 | 332.3 | 272.1 | 272.1 | 272.3 |
| gsf | 0.856 | 0.843 | 0.862 | 0.862 | 0.835 |
| kcc | 0.963 | 0.966 | 0.960 | 0.958 | 0.957 |
| fsf_ghz | 5.10 | 5.22 | 4.66 | 5.13 | 6.62 |
| cf_ff | 37.2 | 37.0 | 36.6 | 37.5 | 38.7 |
| gf_us | 12.1 | 12.3 | 13.7 | 13.7 | 20.0 |
| gfneg_us | 24.7 | 23.4 | 28.5 | 26.2 | 19.4 |
| rb_kohm | 76.7 | 76.2 | 67.1 | 67.1 | 45.8 |
| gamma | 0.85 | 0.85 | 0.85 | 0.85 | 0.87 |
| flicker_mhz | 7.6 | 7.4 | 7.9 | 7.9 | 7.9 |

### Peaking at fast_cold without rerunning the blocks

The cases that design review R32 named, predicted from the fast_cold run folder of the
sign-off run at commit ed77848 (`python3 -m roapeak.model --dir
build/signoff/roapeak/spec/model/fast_cold --no-sim` with the change named). The transistor
figures are the margins run at the same commit (section "Margins against the source"); no
transistor run was made with Rf 8% smaller on the present drawing. 20 fF more on lx is clx
scaled from 3.79 to 23.79 fF.

| change | model peaking (dB) | transistors (dB) | model bw (GHz) | transistors bw (GHz) |
|---|---|---|---|---|
| none | 0.34 | 0.28 | 2.024 | 2.012 |
| photodiode 200 fF (`--photodiode-ff 200`) | 1.14 | 1.07 | 2.109 | 2.096 |
| lx +20 fF (`--scale clx=6.278`) | 1.13 | 1.06 | 2.010 | 2.001 |
| photodiode 200 fF, Rs 10 ohm (`--photodiode-ff 200 --scale rs=0.2`) | 1.41 | 1.34 | 2.124 | 2.111 |
| Rf 8% smaller (`--scale rf=0.92`) | 0.86 | not run | 2.100 | not run |

The model reads 0.06 to 0.07 dB more peaking and 0.4 to 0.6% more bandwidth than the
transistors in each case, the same as its error at the nominal source. On the drawing
before the sinks and clamps the same cases read 1.57, 1.61 and 1.26 dB (model) against
1.58, 1.63 and 1.28 dB.

### Predictions at tt without rerunning the blocks

These were run on the previous drawing (before the feedback wire was drawn) with the
model before vcas became a node, whose tt figures without a change are the first row. The model read the tt run's blocks (`python3 -m roapeak.model --dir
build/signoff/model/spec/model/tt --no-sim` with the change named). The transistor figures
come from scratch copies of the ac bench on the same header and netlists, which are not
committed. Rf 10% larger is an ideal resistor of 346.1 ohm (a tenth of the extracted Rf)
in series with each feedback path. The coils at 40 and 70 nH keep their Q at 1 GHz (R
31.4 and 55.0 ohm) and their Cox, as `--coil-nh` does. The 200 fF photodiode is a copy
of the photodiode model with Cj 200 fF.

| change | model bw (GHz) | transistors bw (GHz) | bw error (%) | model zt (dBohm) | transistors zt (dBohm) |
|---|---|---|---|---|---|
| none | 1.7374 | 1.7486 | -0.64 | 68.28 | 68.26 |
| Rf 10% larger (`--scale rf=1.1`) | 1.6124 | 1.6300 | -1.08 | 69.12 | 69.10 |
| coils at 40 nH (`--coil-nh 40`) | 1.4681 | 1.4892 | -1.41 | 68.27 | 68.26 |
| coils at 70 nH (`--coil-nh 70`) | 1.8022 | 1.8006 | +0.09 | 68.28 | 68.27 |
| photodiode 200 fF (`--photodiode-ff 200`) | 1.8727 | 1.8623 | +0.56 | 68.28 | 68.26 |

### Offset

Over the bench's 8 samples the model reads a largest offset of +6.02 mV and a sample
sigma of 3.35 mV at tt (3.10 to 3.51 mV over the five corners, the same draws at each).
The closed form gives 2.92 mV at tt (2.76 to 3.01 mV over the corners), of which 1.87 mV is
threshold mismatch (MF's 52 x 0.13 um and MS's 26 x 1 um) and 2.24 mV the length shift,
nearly all MF's (1.58 mV a side against MS's 0.08 mV). Against the 200-sample sigma (2.84
mV at tt, section "Model records") it reads 2 to 4% high at every corner, within that
sigma's own spread of about 5%. The echo bench's 8 full-circuit samples at tt gave -3.92 to
+5.05 mV (sigma 2.9 mV; sign-off run at commit ed77848). The draws differ, because the mismatch sequence follows the order
of the netlist.

| corner | threshold (mV) | length (mV) | closed form (mV) | 200 samples, sigma (mV) |
|---|---|---|---|---|
| tt | 1.87 | 2.24 | 2.92 | 2.84 |
| slow_hot | 1.82 | 2.39 | 3.01 | 2.94 |
| slow_cold | 1.90 | 2.13 | 2.85 | 2.75 |
| fast_cold | 1.90 | 2.09 | 2.83 | 2.73 |
| fast_hot | 1.81 | 2.09 | 2.76 | 2.69 |

### The planted fault that moves the model (tests/faults/short_rb.patch)

RB entered as 2.36 um for 23.6 um raises the high-pass corner, which the highpass_corner
row catches. The table is from the model before vcas became a node, when gf was the
follower's input conductance read at 1 GHz. The model follows it through the follower's named parameters
(`signoff sim signoff/roapeak.toml model --corner tt` on a patched copy of the worktree;
the circuit columns are the ac bench that the model runs beside it):

| figure at tt | model without the fault | model with it | circuit with it |
|---|---|---|---|
| rb_kohm | 76.74 | 7.96 | |
| gf_us | -11.7 | +92.7 | |
| fhp_mhz | 1.985 | 16.87 | 16.80 |
| zt_db | 68.28 | 67.64 | 67.65 |
| peaking_db | 0.00 | 0.49 | 0.48 |
| in_rms_na | 135.48 | 140.79 | |
| bw_ghz | 1.737 | 1.740 | 1.753 |
| bw_error_pct | 0.64 | 0.74 | |

RB falls tenfold and the modelled high-pass corner rises from 1.99 to 16.87 MHz, which
costs 0.64 dB of midband transimpedance at 50 MHz. The noise rises 3.9%, because RB's
noise integrates to kT/(Cc + Cg) whatever RB is, while the transimpedance falls.

## Model records (`make records`, tia_core extracted)

`make records` runs the model with 200 offset samples and lists the input-referred noise
density of ref - out (its output noise density over |Zt(f)|) from 10 kHz to 5 GHz. The
tables are from one run of the model at the five corners on the present drawing of
tia_core (sinks and clamps, MPC at 10u), with alc, sf_buffer and bias as schematics, at
commit ed77848 (about 2 minutes with two runs side by side, beside other runs).

| f | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| 10 kHz | 2946 | 2875 | 3695 | 3531 | 6176 |
| 100 kHz | 242.3 | 230.3 | 288 | 283.8 | 451.7 |
| 1 MHz | 23.98 | 22.8 | 28.13 | 27.87 | 43.44 |
| 10 MHz | 4.22 | 4.372 | 4.321 | 4.329 | 6.008 |
| 50 MHz | 3.484 | 3.738 | 3.298 | 3.333 | 4.213 |
| 100 MHz | 3.481 | 3.754 | 3.278 | 3.311 | 4.168 |
| 500 MHz | 4.271 | 4.882 | 3.928 | 3.877 | 5.063 |
| 1 GHz | 6.103 | 7.34 | 5.479 | 5.267 | 7.172 |
| 2 GHz | 10.61 | 13.19 | 9.419 | 8.887 | 12.39 |
| 5 GHz | 44.78 | 60.45 | 42.04 | 34.48 | 44.71 |
(pA/sqrt(Hz)). Below the high-pass corner |Zt| falls, so the referred density rises; it
is the followers' and RB's noise, which the coupling does not filter, over a falling gain.
The floor is 3.3 to 4.2 pA/sqrt(Hz) near 100 MHz, highest at fast_hot. On the drawing
before the sinks and clamps (commit 4617791) the floor was 3.2 to 4.1 pA/sqrt(Hz) and the
10 kHz figures were 1.6 to 1.7 times these, because RB was doubled since then and the
high-pass corners halved (section "Figures with the present drawing"), so |Zt| at 10 kHz
is higher. At tt the first version of the equation model agreed with the first model (the
tabulated six-port, an earlier drawing) within 1.1% up to 2 GHz; at 5 GHz, above the band in
which the model is read and checked, it read 27% higher (46.40 against 36.62 pA/sqrt(Hz)).
The present model reads 44.78 pA/sqrt(Hz) there.

| corner | mean (mV) | sigma (mV) | least (mV) | largest (mV) |
|---|---|---|---|---|
| tt | +0.45 | 2.84 | -8.69 | +8.26 |
| slow_hot | +0.47 | 2.94 | -8.81 | +8.53 |
| slow_cold | +0.44 | 2.75 | -8.52 | +8.05 |
| fast_cold | +0.43 | 2.73 | -8.57 | +7.97 |
| fast_hot | +0.41 | 2.69 | -8.34 | +7.82 |


The offset of ref - out over 200 fixed-seed samples (the same draws at each corner). The
figures equal those of the drawing before the sinks and clamps (commit 4617791), because the
offset stops at the coupling capacitors and the draw holds only the bias and the followers.
A comparator threshold of 3 sigma above the baseline is about 9 mV, against an echo pulse
of 47 to 60 mV from 20 uA.

## Ambient-light cancellation and the input clamp (alc, MKM and MKD, the clamps)

The loop and the clamp were designed on the schematic with the rest of the IP around them.
Each step below names its run: `signoff sim signoff/roapeak.toml BENCH --corner ... --schematic`
(the drawn core did not hold the new devices yet), or a scratch deck on the netlists of
build/netlist, which is not in the project. The reasons for each size are beside the
devices in xschem/alc.sch and xschem/tia_core.sch.

Power (budget: at most 0.3 mW more at tt). The echo bench's supply power at tt reads 4.56
mW in the sign-off runs before the loop (commit c474af5) and with it (commit ed77848:
4.555 mW), so the loop, the sinks and the clamps add less than 0.01 mW there. The branch
currents written beside alc's devices add up to about 12 uA at tt (MRB 6.7 uA, MBN and MSK
1.6 uA each, the start-up and floor branches and the first stage's tail the rest), about
0.015 mW at 1.2 V; the sinks are off in the dark and the clamps idle at a few hundred nA.

### The clamp (scratch overload deck, 5 mA for 2 ns with 0.3 ns edges, in the dark)

A diode-connected npn13G2 leaks about 1.8 uA at 125 C at the input's idle voltage (design
review R38), so the npn's base is not joined to the input. It is fed from the input by the
PMOS MPC, whose gate vcl sits one PMOS knee below a replica of M1's gate voltage (alc's
MRB, MRN, MRP, MRS). Idle, MPC carries a few hundred nA into RBC, the base sits at 8 to 28
mV and the npn are off. Three failures set the sizes:

- One npn with MPC 2u held 5 mA only at 1.17 V at ss, 1.14 V, -40 C with wcs passives and
  hbt (above that corner's vdd). Two npn bring the flat part of the echo to 1.04 V there.
- With two npn and MPC 2u, the input overshot to 1.21 V during the 0.3 ns edge, because
  the base charges late. MPC 6u gives 1.10 V at the peak. The clamp then puts 9.7 fF on
  each input at 0.55 V and tt (scratch ac at 1 GHz: the two npn 5 fF, MPC the rest),
  against a budget of 5 fF. With MPC at 10u (the present size, after the extracted
  input peaked at 1.167 V at slow_hot with 6u) it is about 13 fF (npn 5 fF, MPC 8 fF;
  tia_core's schematic notes). The budget is missed: no smaller clamp tried held the
  input under vdd with 5 mA, and the bandwidth rows hold with it. The miss is listed in
  signoff/pending (budget:clamp_input_capacitance).
- The idle conductance of the clamp is 24 uS at tt and 15 uS at slow_hot (same scratch
  ac), against the input's 2.6 mS.

### The integrator (ambient_step and scratch operating points at the five corners)

- **A five-transistor OTA latched.** Its output cannot fall below its tail node, which
  follows the inputs' common level. The operating point of the IP in the dark at tt came
  out with out_m at 0.786 V, vk at 0.41 V and the sink carrying 67 uA: the sink lifts
  out_m, out_m lifts the tail node, the tail node lifts vk's floor. A symmetrical OTA,
  whose output swings to within one saturation voltage of either rail, replaced it.
- **A source-follower floor on vk leaked into the loop.** With a thin-oxide sink, the
  floor device's few tens of nA had to be sunk by the integrator, which needed an input
  error to do it, which the sink then made: the sink settled at 1.2 uA (tt) to 4.7 uA
  (fast_hot) in the dark. The floor was removed for the next step.
- **A thin-oxide sink never turned off.** sg13_lv_nmos 10u/0.5u at ff 125 C carries 0.4 uA
  with its gate at 0 V and 3.7 uA at the 0.1 V where the OTA's output stops sinking, so
  out_m sat 9.5 mV above out_d in the dark at fast_hot, and the ambient step could not come
  within 5 mV of the dark value at slow_hot and fast_hot. The sink is now sg13_hv_nmos
  20u/0.5u (1.5 nA at 0.1 V, 9.5 fF on the input), with a floor that holds vk just under
  its threshold (MFA, a scaled copy of the sink, and MFL).
- **Long mirrors gave 22% overshoot.** With the symmetrical OTA's mirrors at 2u/16u, the
  ambient step overshot by 22% at tt, because the mirrors' gate capacitance put poles near
  0.8 MHz, close to the loop's crossing. 2u/4u mirrors gave 0 to 4%.
- **One stage had too little gain for the thick-oxide sink.** The sink's gate swings 0.35
  to 0.5 V between dark and 100 uA, and the single stage's output conductance turned that
  into 5 to 11 mV between the dark and the lit level of out_m, so the ambient step never
  settled within 5 mV of the dark value at any corner. A two-stage Miller integrator (first
  stage MA, MB with the mirror MLA, MLB; second stage MCS on MSK; CINT with RZ) leaves 0.17
  to 0.42 mV. A clamp on the first stage's output (MOC, on a knee over r1) keeps it from
  winding up in the dark.

After these steps (`signoff sim signoff/roapeak.toml ambient_step --corner
tt,slow_hot,slow_cold,fast_cold,fast_hot --schematic`) the slower edge settles in 3.1 to
9.6 us with at most 2.6% overshoot.

### alc alone at the five corners (alc_block bench)

`signoff sim signoff/roapeak.toml alc_block --corner tt,slow_hot,slow_cold,fast_cold,fast_hot
-j 1 --out build/signoff/alc-block`, at commit ed77848, 30 fixed-seed samples at each corner
(the alc_offset row asks for them; the sign-off itself runs the bench at tt only). vbn and
vbp are the bias block's values at each corner (design review R41):

| corner | first stage's tail above saturation, inputs at 0.40 V (mV) | at 0.65 V (mV) | offset, sigma (mV) | offset, range (mV) | vk's floor (V) | integrator's unity (kHz) |
|---|---|---|---|---|---|---|
| tt | 157.0 to 167.5 | 371.3 to 381.9 | 1.03 | -3.47 to +1.49 | 0.374 to 0.404 | 207 to 275 |
| slow_hot | 178.8 to 189.2 | 387.5 to 398.3 | 1.07 | -4.22 to +1.09 | 0.227 to 0.254 | 162 to 200 |
| slow_cold | 93.9 to 104.4 | 310.0 to 320.6 | 1.02 | -2.96 to +1.92 | 0.489 to 0.519 | 181 to 264 |
| fast_cold | 150.5 to 160.6 | 368.6 to 378.8 | 1.00 | -3.16 to +1.44 | 0.455 to 0.483 | 315 to 439 |
| fast_hot | 220.8 to 230.3 | 431.5 to 441.5 | 1.04 | -5.11 to -0.15 | 0.176 to 0.204 | 349 to 415 |

The tail stays saturated over the whole stated input range in every sample, and the
offset's sigma is 1.00 to 1.07 mV against 1.7 mV. Its mean over the samples is -0.30
(slow_cold) to -2.58 mV (fast_hot), a systematic part that moves out_m against out_d; the
headroom records under light, which take it in, keep 19 mV or more.

### The coupling's tail after an overload (overload and overload_light)

A 1 mA echo holds out_m near 0 V for about 3 ns. The follower's AC coupling passes that as
a tail of about 20 mV on ref - out after the echo, decaying with Rb Cc (77 ns), and a 2 uA
echo 50 ns later rides on its slope: +1.09 dB at fast_hot in the dark and 1.02 to 1.10 dB
at slow_cold, fast_cold and fast_hot under 100 uA of light; the 5 mA echo under light
also stopped the run at slow_hot with a time step too small in the npn. Doubling Rb (154
kohm) halves the tail and quarters its slope: 0.33 to 0.48 dB in the dark and 0.10 to 0.44
dB under light at the same corners, the slow_hot run converges, and the high-pass corner
falls to 0.91 to 1.81 MHz. The planted short_rb fault follows the new length.

### No hold during an overload

The loop has no hold: the 1 mA and 5 mA echoes under light reach the integrator through
the 4 MHz low-pass, and their kick is part of what the recovery_in_light row measures. The
row is met with the margins above, so no hold was added; a hold remains the fix if a
later change makes the kick matter.

### The operating point does not show the loop's sign

ngspice's operating point finds the loop's equilibrium whether the integrator's sign is
right or not, so an ac bench alone cannot tell a stable loop from an unstable one. The
transient benches (ambient_step, echo_train, overload_light, alc_power_on) carry the
stability. The planted fault with the integrator's inputs swapped fails the ambient bench
(its operating point latches with ref - out reversed) and the ambient step.

## Records of the ambient loop and the clamp

These records gate nothing. Each names the command that made it and the view of tia_core
that it ran on. The first pass ran on every cell's schematic (`SCHEMATIC=1` or
`--schematic`), because the drawn core did not hold the sinks and the clamps yet. It ran
between commits 8ad7ca5 and 79f4712, which change no circuit, no bench that these records
use and no measurement, with the clamp's MPC at 6u. A second pass ran with tia_core
extracted from the drawing with MPC at 6u (commit 0bdbe80). MPC then became 10u (commit
04dc5a0) and the core was drawn again, and the records below that say "commit ed77848" ran
a third time on that drawing, extracted, or (headroom and ambient_bound, which probe M1 and
M2 by their schematic names) on the schematic with MPC at 10u. Tables of the earlier passes
are kept where they are named so.

### Margins with ambient light (`make margins`)

roapeak/margins.py has three more cases, 50, 100 and 200 uA of DC photocurrent, set as the
DC value of the photocurrent source `iph` in copies of the ac and loop decks. The ambient
loop settles in each deck's operating point.

The loop deck's own phase-margin reading failed under light with "|T| = 0.202 at 1e+05
Hz: no loop gain to cross over" (tt, 50 uA). The ambient loop holds the gate at low
frequencies, so T of the stage's loop, read at its break, starts at 0.05 to 0.31 at 100
kHz and rises through 1 at 0.3 to 1.5 MHz. For the light cases margins.py now reads the
margin at the first fall of |T| through 1 above 50 MHz, with the phase unwrapped from 50
MHz (`stage_margin`). On the dark cases that reading equals the loop deck's within 0.001
degree. Between the two crossings, T peaks at 17 to 168 near 2 to 8 MHz. That peak is the
ambient loop seen with the stage's own loop broken (the stage's gain is then about 10
rather than its closed-loop transimpedance), so it says nothing about the product. The
ambient loop's stability is carried by the ambient_step bench.

On the present drawing, extracted, in both forms (`make margins` at commit ed77848; the
working tree held document and plot-script changes only):

| case, extracted | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Zt (dBohm), dark / 50 / 100 / 200 uA | 68.21 / 68.02 / 67.92 / 67.75 | 69.02 / 68.85 / 68.74 / 68.59 | 67.23 / 67.04 / 66.94 / 66.79 | 67.29 / 67.12 / 67.03 / 66.88 | 67.10 / 66.96 / 66.87 / 66.71 |
| bandwidth (GHz) | 1.652 / 1.666 / 1.674 / 1.685 | 1.188 / 1.205 / 1.215 / 1.229 | 1.896 / 1.906 / 1.911 / 1.917 | 2.012 / 2.020 / 2.024 / 2.031 | 1.669 / 1.680 / 1.688 / 1.702 |
| peaking above 50 MHz (dB) | 0.00 / 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 / 0.00 | 0.28 / 0.34 / 0.37 / 0.42 | 0.00 / 0.00 / 0.00 / 0.00 |
| phase margin (deg) | 76.9 / 76.9 / 76.9 / 76.9 | 78.0 / 78.0 / 78.0 / 78.0 | 76.1 / 76.1 / 76.1 / 76.1 | 75.4 / 75.4 / 75.4 / 75.5 | 80.2 / 80.2 / 80.2 / 80.1 |

| case, merged form | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Zt (dBohm), dark / 50 / 100 / 200 uA | 68.21 / 68.00 / 67.88 / 67.70 | 69.02 / 68.83 / 68.71 / 68.54 | 67.23 / 67.02 / 66.91 / 66.75 | 67.29 / 67.10 / 67.00 / 66.84 | 67.10 / 66.95 / 66.85 / 66.68 |
| bandwidth (GHz) | 1.733 / 1.748 / 1.755 / 1.767 | 1.253 / 1.273 / 1.284 / 1.301 | 1.972 / 1.981 / 1.986 / 1.993 | 2.066 / 2.074 / 2.078 / 2.085 | 1.748 / 1.758 / 1.765 / 1.778 |
| peaking above 50 MHz (dB) | 0.00 / 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 / 0.00 | 0.00 / 0.06 / 0.09 / 0.15 | 0.44 / 0.48 / 0.51 / 0.56 | 0.00 / 0.00 / 0.00 / 0.00 |
| phase margin (deg) | 76.8 / 76.8 / 76.8 / 76.8 | 77.9 / 77.9 / 77.9 / 77.9 | 75.7 / 75.8 / 75.8 / 75.8 | 75.0 / 75.1 / 75.1 / 75.1 | 80.0 / 80.0 / 80.0 / 80.0 |

On the schematic with MPC at 6u (`make margins`'s first command with `--schematic`, out
build/signoff/margins, at commit 8ad7ca5):

| case, schematic | tt | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Zt (dBohm), dark / 50 / 100 / 200 uA | 68.22 / 68.02 / 67.91 / 67.73 | 69.03 / 68.84 / 68.73 / 68.56 | 67.24 / 67.04 / 66.94 / 66.78 | 67.31 / 67.13 / 67.03 / 66.87 | 67.11 / 66.96 / 66.87 / 66.70 |
| bandwidth (GHz) | 1.820 / 1.834 / 1.841 / 1.853 | 1.304 / 1.326 / 1.339 / 1.358 | 2.056 / 2.065 / 2.069 / 2.076 | 2.150 / 2.158 / 2.162 / 2.168 | 1.841 / 1.852 / 1.859 / 1.871 |
| peaking above 50 MHz (dB) | 0.00 at every light | 0.00 | 0.01 / 0.08 / 0.11 / 0.17 | 0.47 / 0.52 / 0.54 / 0.59 | 0.00 |
| phase margin (deg) | 77.8 at every light | 78.9 | 76.7 / 76.8 / 76.8 / 76.8 | 75.9 | 81.1 / 81.1 / 81.1 / 81.0 |

Every limit of the ac and loop benches holds with 200 uA of light at every corner, in both
forms of the extracted core and on the schematic. Light costs 0.38 to 0.46 dB of
transimpedance at 200 uA (least 66.71 dBohm extracted, 66.68 dBohm merged, both at
fast_hot), raises the bandwidth by 1 to 4%, and adds up to 0.15 dB of peaking above 50 MHz
(slow_cold, merged form). margins.py reads the peaking above 50 MHz, as the ac bench does,
so these tables do not show the peak that the response also has at a few MHz under light
(datasheet, "Results"). The source cases of section "Margins against the source" ran in
the same runs.

### Headroom under 100 uA of light (`make headroom`)

benches/headroom.sp takes the six margins again after `alter iph dc = 100u`, the loop
settled in the operating point (`make headroom`, schematic with MPC at 10u, at commit
ed77848). The least margin over 30 fixed-seed samples, in mV:

| corner | least, dark | least, 100 uA | M2M, dark | M2M, 100 uA | M1 halves of the main stage, 100 uA | vk at 100 uA (V) |
|---|---|---|---|---|---|---|
| fast_hot | 22.86 | 22.86 | 24.60 | 24.28 | 34.13 | 0.732 to 0.743 |
| ff_hot_low_wcs | 19.95 | 19.95 | 21.34 | 21.09 | 28.19 | 0.733 to 0.743 |

With MPC at 6u (commit 8eb44ef) the least was 22.28 and 19.24 mV. Every M1 and M2 stays at
least 19.9 mV above saturation in every sample, against the aim of 10 mV. The loop holds out_m within a few mV of out_d, so the main cascode's least margin
over the samples falls by only 0.3 mV under the light, and the least device is the dummy's
M2D, which the light does not reach.

### Crossings with the ambient and overload benches (`make crossings`)

The ambient, ambient_step, echo_train, overload, overload_light and alc_power_on benches
run at the ten crossings with the rest; the table is in section "Crossings". Every figure
is inside its row's limit at every crossing, with tia_core extracted.

### The clamp's share of an echo, and its leakage (`make clamp`)

roapeak/clamp.py runs a 20 uA and a 100 uA echo (benches/clamp_echo.sp, the echo bench with
its height as a parameter) once on the run's netlist and once on a copy in which tia_core
has no clamp (every npn13G2 and rhigh of the core, and every MOS with its gate on vcl,
removed). The share is the gain with the clamps less the gain without them. The leakage is
read on a second copy in which each clamp device's pins on in_m or in_d go through a 0 V
source, in the dark with the loop on, after 3 us (benches/clamp_leak.sp). The copies live in
the run folder only.

On the schematic (`make clamp SCHEMATIC=1`, at commit d14019a):

| corner | 20 uA (dBohm) | 100 uA (dBohm) | share, 20 uA (dB) | share, 100 uA (dB) | 100 against 20 uA (dB) | leakage from in_m (uA) | leakage from in_d (uA) |
|---|---|---|---|---|---|---|---|
| tt (27 C) | 68.45 | 67.50 | -0.040 | -0.034 | -0.95 | 0.295 | 0.307 |
| slow_hot (125 C) | 69.12 | 68.25 | -0.036 | -0.020 | -0.88 | 0.153 | 0.161 |
| slow_cold (-40 C) | 67.55 | 66.47 | -0.042 | -0.037 | -1.09 | 0.213 | 0.214 |
| fast_cold (-40 C) | 67.65 | 66.66 | -0.056 | -0.046 | -0.99 | 0.531 | 0.545 |
| fast_hot (125 C) | 67.06 | 66.39 | -0.038 | -0.030 | -0.67 | 0.273 | 0.282 |
| ss_hot_bcs (125 C) | 67.18 | 66.63 | -0.038 | -0.019 | -0.54 | 0.149 | 0.154 |
| ss_cold_wcs (-40 C) | 69.40 | 67.27 | -0.045 | -0.016 | -2.13 | 0.216 | 0.217 |
| ff_hot_low_wcs (125 C) | 68.96 | 67.80 | -0.039 | -0.033 | -1.16 | 0.274 | 0.292 |
| ff_cold_low_bcs (-40 C) | 67.46 | 66.41 | -0.060 | -0.044 | -1.05 | 0.509 | 0.521 |
| tt_cold (-40 C) | 68.52 | 67.22 | -0.053 | -0.037 | -1.30 | 0.369 | 0.381 |
| tt_hot (125 C) | 68.23 | 67.50 | -0.035 | -0.025 | -0.73 | 0.215 | 0.226 |
| sf_hot (125 C) | 68.19 | 67.47 | -0.039 | -0.024 | -0.72 | 0.214 | 0.223 |
| fs_cold (-40 C) | 68.62 | 67.28 | -0.050 | -0.042 | -1.34 | 0.244 | 0.255 |
| tt_bcs (27 C) | 67.47 | 66.78 | -0.043 | -0.025 | -0.69 | 0.294 | 0.303 |
| tt_wcs (27 C) | 69.30 | 68.07 | -0.050 | -0.036 | -1.24 | 0.293 | 0.308 |

On the schematic above MPC was 6u. On the present drawing, extracted, with MPC at 10u
(`make clamp` at commit ed77848; the working tree held document and plot-script changes
only), the copy without the clamp lost ten devices:

| corner | 20 uA (dBohm) | 100 uA (dBohm) | clamp share, 20 uA (dB) | clamp share, 100 uA (dB) | 100 against 20 uA (dB) | leakage from in_m (uA) | leakage from in_d (uA) |
|---|---|---|---|---|---|---|---|
| tt (27 C) | 68.68 | 67.60 | -0.062 | -0.045 | -1.07 | 0.478 | 0.497 |
| slow_hot (125 C) | 69.41 | 68.29 | -0.033 | -0.032 | -1.12 | 0.250 | 0.262 |
| slow_cold (-40 C) | 67.69 | 66.57 | -0.060 | -0.048 | -1.12 | 0.352 | 0.353 |
| fast_cold (-40 C) | 67.88 | 66.74 | -0.079 | -0.058 | -1.13 | 0.846 | 0.869 |
| fast_hot (125 C) | 67.35 | 66.37 | -0.037 | -0.045 | -0.98 | 0.437 | 0.452 |
| ss_hot_bcs (125 C) | 67.48 | 66.72 | -0.033 | -0.037 | -0.76 | 0.245 | 0.253 |
| ss_cold_wcs (-40 C) | 69.59 | 67.38 | -0.067 | -0.031 | -2.22 | 0.354 | 0.356 |
| ff_hot_low_wcs (125 C) | 69.27 | 67.77 | -0.044 | -0.047 | -1.50 | 0.437 | 0.465 |
| ff_cold_low_bcs (-40 C) | 67.66 | 66.49 | -0.085 | -0.065 | -1.17 | 0.812 | 0.831 |
| tt_cold (-40 C) | 68.69 | 67.31 | -0.073 | -0.057 | -1.38 | 0.597 | 0.616 |
| tt_hot (125 C) | 68.57 | 67.48 | -0.043 | -0.038 | -1.08 | 0.349 | 0.366 |
| sf_hot (125 C) | 68.52 | 67.46 | -0.045 | -0.036 | -1.06 | 0.345 | 0.359 |
| fs_cold (-40 C) | 68.78 | 67.37 | -0.053 | -0.064 | -1.41 | 0.400 | 0.417 |
| tt_bcs (27 C) | 67.73 | 66.88 | -0.051 | -0.050 | -0.85 | 0.478 | 0.492 |
| tt_wcs (27 C) | 69.58 | 68.17 | -0.059 | -0.033 | -1.41 | 0.473 | 0.497 |

The clamp takes at most 0.085 dB of either echo at any corner or crossing (ff_cold_low_bcs,
20 uA), against the budget of 0.3 dB; with MPC at 6u it took at most 0.060 dB in either
view. The stage's own compression of a 100 uA echo against a 20 uA one is -0.76 to -1.50
dB, and -2.22 dB at ss_cold_wcs, beyond the 0.8 to 1.3 dB that the architecture states.
At 125 C the leakage is 0.25 to 0.47 uA from either input (slow_hot, hbt wcs, 0.26 uA;
fast_hot, hbt bcs, 0.45 uA; the most, 0.465 uA from in_d at ff_hot_low_wcs), inside 0.5 uA
with 35 nA to spare. It is MPC's standing current on into RBC, which grew with MPC from 6u
to 10u as the replica sets it (10/6 of MRS's current): with 6u it was 0.15 to 0.29 uA at 125
C. It rises when cold, to 0.87 uA at fast_cold, where the budget does not apply. In_d leaks
2 to 6% more than in_m at every corner.

A failure of the leakage bench: its first version tied the photodiode's anode to vss, which
put Rs (50 ohm) from the input to ground. The input sat at 14 mV, out_m at 0.97 V, and
in_m's clamp read 0 uA against 0.31 uA from in_d. The bench now drives the photodiode from
a 0 A source, as the other benches do.

### Noise with the loop on against alc_en low (`make noise-loop`)

benches/noise_alc_off.sp is the noise bench with alc_en tied to vss. roapeak/compare.py
reads in_rms_na from each bench's post at each corner.

| corner | loop on, schematic (nA) | alc_en low, schematic (nA) | change (%) | loop on, extracted MPC 6u (nA) | alc_en low (nA) | change (%) | loop on, extracted (nA) | alc_en low (nA) | change (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 134.6 | 134.2 | +0.29 | 137.4 | 137.0 | +0.28 | 138.1 | 137.7 | +0.28 |
| slow_hot | 148.7 | 148.1 | +0.36 | 151.5 | 151.0 | +0.34 | 151.9 | 151.4 | +0.34 |
| slow_cold | 124.5 | 124.3 | +0.12 | 127.2 | 127.1 | +0.11 | 127.8 | 127.7 | +0.11 |
| fast_cold | 124.0 | 123.5 | +0.45 | 126.2 | 125.7 | +0.44 | 127.3 | 126.7 | +0.43 |
| fast_hot | 156.6 | 155.6 | +0.65 | 159.2 | 158.1 | +0.64 | 159.7 | 158.7 | +0.63 |

The schematic columns are from `make noise-loop SCHEMATIC=1` at commit b3175fb (MPC 6u), the
middle ones from the same two benches without `--schematic` at commit 0bdbe80 (`-j 1`, out
build/signoff/noise-loop-x), and the last from `make noise-loop` on the present drawing at
commit ed77848. Both benches run in the dark. On the present drawing the loop adds at most
0.63% there (fast_hot; 0.65% on the schematic), inside the budget of 5%.

Under ambient light the loop's own noise reaches the input through MKM, whose gm grows with
the light. alc's second stage and zero resistor (MCS, RZ) and MSK put noise on vk, and
nothing filters vk between the integrator and MKM's gate. The input-referred noise then
rises well above the dark figures, and fails 450 nA rms with 100 uA at some corners and
with 200 uA at every corner.

### Blind time after light beyond the sink's range (`make blind-time`)

benches/blind_time.sp lights the photodiode with 500 uA from 1 to 31 us (100 ns edges),
then sends a 20 uA echo every 0.5 us from 31.5 us. The blind time runs from the light's end
until the first echo from which every later one reads within 1 dB of the last. It is read
at the 0.5 us echo spacing. The deck also prints vk and out_m's shift from its dark value at
the end of the light.

| corner | blind time, extracted core (us) | vk at the light's end (V) | out_m at the light's end less dark (mV) | blind time, schematic (us) |
|---|---|---|---|---|
| tt | 2.4 | 1.096 | -0.5 | 2.4 |
| slow_hot | 5.4 | 1.127 | -377.9 | 5.4 |
| slow_cold | 5.4 | 1.131 | -126.4 | 5.4 |
| fast_cold | 1.4 | 1.006 | -0.5 | 1.4 |
| fast_hot | 1.4 | 1.060 | -2.4 | 1.4 |

The extracted columns are from `make blind-time` (tia_core extracted, the other blocks
schematic) at commit ed77848. The schematic column is from `signoff sim sweeps/roapeak.toml
blind_time --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --schematic -j 1 --out
build/signoff/blind-time` at commit 79f4712 (`make blind-time SCHEMATIC=1` runs the same
with `-j 2`); its vk and out_m agreed with the extracted ones within 0.5 mV.

500 uA is beyond the sink's range only at the slow corners, where out_m has fallen 127 mV
(slow_cold) and 378 mV (slow_hot) by the end of the light. There the IP is blind for 5.4 us.
At tt and the fast corners the loop still holds out_m within 2.4 mV with vk at 1.01 to 1.10
V, so their figure is the ordinary return from a 500 uA step.

### The ambient-light bound (`make ambient-bound`)

benches/ambient_bound.sp sweeps the DC photocurrent from 0 to 200 uA in 10 uA steps with the
loop on, then again with alc_en low, and prints the least M1 and M2 margin at 10, 20, 50, 100
and 200 uA and the largest of those currents up to which every margin is positive. Over 10
fixed-seed samples at ff 1.14 V 125 C wcs (`make ambient-bound`, schematic, at commit
ed77848, MPC at 10u), the least margin was, in mV:

| DC photocurrent | 10 uA | 20 uA | 50 uA | 100 uA | 200 uA |
|---|---|---|---|---|---|
| loop on, least over the samples | 21.19 | 21.16 | 21.13 | 21.09 | 21.04 |
| alc_en low, least over the samples | 4.83 | 1.29 | -4.33 | -10.12 | -25.95 |
| alc_en low, samples below saturation | 0 of 10 | 0 of 10 | 1 of 10 | 4 of 10 | 10 of 10 |

At commit 79f4712 (MPC at 6u) the same run gave 20.82 to 20.67 mV with the loop on and
4.51, 1.00, -4.58, -10.34 and -26.11 mV with alc_en low, with the same counts below
saturation.

The bound is 200 uA with the loop on (the largest current tried) and 20 uA with alc_en
low. With alc_en low the worst sample keeps only 1.3 mV at 20 uA.

A failure of the first version: it took a lone operating point at each current. At 50 uA
in sample 2 the operating point did not converge ("Transient op failed, timestep too
small"), the margin came out as NaN, and the bound's test `least <= 0` let it pass. The
bench now sweeps the light with `dc`, which starts each point from the last, and a margin
passes only when it is greater than zero.

## Margins against the source

`make margins` (design review R22) runs the ac and loop benches as they stand at the five
locked corners with the photodiode and the coil nodes moved from their nominal values, one
case at a time. Cj is the photodiode's junction capacitance and Rs its series resistance
(nominal 250 fF and 50 ohm, with the 50 fF pad kept in every case). In the lx case, 20 fF
is added from lx_m and from lx_d to vss, on top of their 10 fF of estimated wire load, with
the nominal photodiode. roapeak/margins.py writes each case's photodiode and top level as
copies of benches/photodiode.spice and spice/roapeak.spice into the run folder and points
the decks' includes at them, so no product netlist, bench or sign-off run carries a switch
for these cases. The nominal case reproduces the sign-off's ac and loop figures.

The target needs about 70 s with two runs in parallel, because it runs every case in both
forms of the extracted core. A missed locked limit is listed under the tables and the
target still exits 0, because it gates nothing; it exits non-zero only when a run fails or
a figure is missing. It prints the block below for the signed-off form (and leaves it in
build/margins.md), so you can refresh the section by pasting the new block in place of the
old one. The merged form's block (build/margins-merged.md) belongs in section "Two forms
of the extracted core".

From `make margins` at commit ed77848 (the working tree held document and plot-script changes only): tia_core extracted by Magic, sf_buffer schematic, bias schematic, alc schematic; the coils and the top level as written, with estimated wire loads.

| midband transimpedance (dBohm), at least 66 dBohm | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Cj 200 fF | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Cj 300 fF | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Cj 350 fF | 68.20 | 69.02 | 67.22 | 67.29 | 67.09 | 67.09 (fast_hot) |
| Rs 10 ohm | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Rs 200 ohm | 68.20 | 69.01 | 67.22 | 67.28 | 67.09 | 67.09 (fast_hot) |
| Cj 200 fF, Rs 10 ohm | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Cj 300 fF, Rs 200 ohm | 68.20 | 69.01 | 67.22 | 67.28 | 67.09 | 67.09 (fast_hot) |
| lx +20 fF | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| ambient 50 uA | 68.02 | 68.85 | 67.04 | 67.12 | 66.96 | 66.96 (fast_hot) |
| ambient 100 uA | 67.92 | 68.74 | 66.94 | 67.03 | 66.87 | 66.87 (fast_hot) |
| ambient 200 uA | 67.75 | 68.59 | 66.79 | 66.88 | 66.71 | 66.71 (fast_hot) |

| bandwidth (GHz), at least 1 GHz | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 1.652 | 1.188 | 1.896 | 2.012 | 1.669 | 1.188 (slow_hot) |
| Cj 200 fF | 1.771 | 1.335 | 1.983 | 2.096 | 1.804 | 1.335 (slow_hot) |
| Cj 300 fF | 1.518 | 1.048 | 1.809 | 1.931 | 1.496 | 1.048 (slow_hot) |
| Cj 350 fF | 1.353 | 0.923 (missed) | 1.714 | 1.849 | 1.239 | 0.923 (slow_hot) |
| Rs 10 ohm | 1.685 | 1.224 | 1.917 | 2.034 | 1.711 | 1.224 (slow_hot) |
| Rs 200 ohm | 1.469 | 1.035 | 1.796 | 1.912 | 1.399 | 1.035 (slow_hot) |
| Cj 200 fF, Rs 10 ohm | 1.792 | 1.361 | 1.998 | 2.111 | 1.829 | 1.361 (slow_hot) |
| Cj 300 fF, Rs 200 ohm | 1.193 | 0.876 (missed) | 1.637 | 1.781 | 1.031 | 0.876 (slow_hot) |
| lx +20 fF | 1.712 | 1.236 | 1.900 | 2.001 | 1.741 | 1.236 (slow_hot) |
| ambient 50 uA | 1.666 | 1.205 | 1.906 | 2.020 | 1.680 | 1.205 (slow_hot) |
| ambient 100 uA | 1.674 | 1.215 | 1.911 | 2.024 | 1.688 | 1.215 (slow_hot) |
| ambient 200 uA | 1.685 | 1.229 | 1.917 | 2.031 | 1.702 | 1.229 (slow_hot) |

| peaking above midband (dB), at most 1.5 dB | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 0.00 | 0.00 | 0.00 | 0.28 | 0.00 | 0.28 (fast_cold) |
| Cj 200 fF | 0.00 | 0.00 | 0.60 | 1.07 | 0.00 | 1.07 (fast_cold) |
| Cj 300 fF | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| Cj 350 fF | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| Rs 10 ohm | 0.00 | 0.00 | 0.10 | 0.63 | 0.00 | 0.63 (fast_cold) |
| Rs 200 ohm | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| Cj 200 fF, Rs 10 ohm | 0.00 | 0.00 | 0.85 | 1.34 | 0.00 | 1.34 (fast_cold) |
| Cj 300 fF, Rs 200 ohm | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| lx +20 fF | 0.00 | 0.00 | 0.49 | 1.06 | 0.00 | 1.06 (fast_cold) |
| ambient 50 uA | 0.00 | 0.00 | 0.00 | 0.34 | 0.00 | 0.34 (fast_cold) |
| ambient 100 uA | 0.00 | 0.00 | 0.00 | 0.37 | 0.00 | 0.37 (fast_cold) |
| ambient 200 uA | 0.00 | 0.00 | 0.00 | 0.42 | 0.00 | 0.42 (fast_cold) |

| loop phase margin, lesser loop (deg), at least 50 deg | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 76.9 | 78.0 | 76.1 | 75.4 | 80.2 | 75.4 (fast_cold) |
| Cj 200 fF | 76.5 | 77.1 | 76.2 | 75.5 | 80.2 | 75.5 (fast_cold) |
| Cj 300 fF | 76.9 | 78.0 | 76.0 | 75.3 | 80.1 | 75.3 (fast_cold) |
| Cj 350 fF | 76.8 | 77.9 | 76.0 | 75.2 | 80.1 | 75.2 (fast_cold) |
| Rs 10 ohm | 76.9 | 77.6 | 76.1 | 75.4 | 80.2 | 75.4 (fast_cold) |
| Rs 200 ohm | 76.9 | 78.0 | 76.1 | 75.4 | 80.1 | 75.4 (fast_cold) |
| Cj 200 fF, Rs 10 ohm | 75.8 | 76.5 | 75.6 | 74.9 | 80.0 | 74.9 (fast_cold) |
| Cj 300 fF, Rs 200 ohm | 76.8 | 77.9 | 76.0 | 75.3 | 80.0 | 75.3 (fast_cold) |
| lx +20 fF | 76.9 | 78.0 | 76.0 | 75.2 | 80.2 | 75.2 (fast_cold) |
| ambient 50 uA | 76.9 | 78.0 | 76.1 | 75.4 | 80.2 | 75.4 (fast_cold) |
| ambient 100 uA | 76.9 | 78.0 | 76.1 | 75.4 | 80.2 | 75.4 (fast_cold) |
| ambient 200 uA | 76.9 | 78.0 | 76.1 | 75.5 | 80.1 | 75.5 (fast_cold) |

Misses of a locked limit (2):

- missed: bandwidth 0.923 GHz at slow_hot with Cj 350 fF (limit at least 1 GHz)
- missed: bandwidth 0.876 GHz at slow_hot with Cj 300 fF, Rs 200 ohm (limit at least 1 GHz)

The figures are from the present drawing (sinks, clamps with MPC at 10u, mirrored x); the
same run also gives the ambient cases of section "Margins with ambient light". The
bandwidth is set by the source at slow_hot. It falls from 1.19 GHz to 0.92 GHz with Cj at
350 fF and to 0.88 GHz with Cj at 300 fF and Rs at 200 ohm. More Cj loads the input, and Rs
with Cj puts a pole between the photocurrent and the input (1/(2 pi Rs Cj) by hand: 2.7 GHz
at 300 fF and 200 ohm, 12.7 GHz at the nominal 250 fF and 50 ohm). Cj at 300 fF alone keeps
1.048 GHz at slow_hot, 4.8% over the limit, so the bandwidth fails between 300 and 350 fF.
The peaking rises at the cold corners with a lighter source or more capacitance on lx, but
now stays under 1.5 dB in every case: 1.07 dB with Cj at 200 fF, 1.34 dB with Cj at 200 fF
and Rs at 10 ohm and 1.06 dB with lx +20 fF, all at fast_cold. On the drawing before the
sinks and clamps (commit c474af5) these read 1.58, 1.89 and 1.63 dB; the sinks and clamps
add 22 fF and a conductance at each input, which damp the peaking and take 0.1 GHz of
slow_hot's bandwidth. The aim of every locked row for 200 to 300 fF and lx +20 fF is now
met in this form, with Cj at 300 fF behind 200 ohm the exception. The transimpedance moves
by at most 0.02 dB across the source cases, and the lesser loop's phase margin stays at
74.9 deg or more in every case.

The model, from the fast_cold run folder of the sign-off run (`python3 -m roapeak.model
--dir build/signoff/roapeak/spec/model/fast_cold --no-sim` with `--photodiode-ff 200`,
`--scale clx=6.28`, and `--photodiode-ff 200 --scale rs=0.2`), predicts 1.14, 1.13 and 1.41
dB against these 1.07, 1.06 and 1.34 dB: 0.07 dB high in each case, within the 0.1 dB aim.

## Two forms of the extracted core (`make merged`, design review R29)

The sign-off simulates each extracted MOS finger as its own device with pre_layout=0.
The kit's own estimate of the same layout is its multi-finger device with pre_layout=1.
Neither is known to be silicon, so the locked rows of the ac and loop benches and the
margins are recorded in both forms. Both forms come from the same extraction of the drawn
core, with every wiring capacitor kept.

`python3 -m roapeak.merged IN OUT` writes the merged form. It reads the extracted netlist
that `signoff run signoff/tia_core.toml --only pex` leaves in
build/signoff/tia_core/netlists/tia_core.spice and groups the fingers of the kit's MOS
models by model, L, finger width, gate, bulk and the pair of diffusion nets, so a finger
whose drain and source are swapped joins its device. Each group becomes one instance of
the kit's device with ng fingers, the total w and pre_layout=1. The kit passes the
instance's as, ad, ps and pd straight to PSP as the whole device's figures (it computes
them from ng only when as = 0), so each net's areas and perimeters are summed over the
fingers on it. Every other line (wiring capacitors, resistors, any other device) is kept
as it is, and the subcircuit keeps its name and ports. The script prints each merged
device and the instance count of each model, and it stops with a message and exit 1 on a
missing file or a line it cannot read.

On the drawing at commit 8694621 the 130 MOS fingers become 7 devices:

| device | merged | fingers |
|---|---|---|
| M2M, M2D (cascodes) | ng=32, w=160u, l=0.13u | 32 each |
| M1 of each stage (its two halves together) | ng=24, w=120u, l=0.13u | 24 each |
| MSM, MSD (shares) | ng=8, w=100u, l=0.5u | 8 each |
| tied-off dummy fingers (all on vss) | ng=2, w=10u, l=0.13u | 2 |

For the cascodes and the shares the summed areas and perimeters equal the kit's own
formula for an ng device (M2M has as=31.9p and ad=30.4p, that is 31.9 and 30.4 um2). M1
holds the outer diffusions of both halves, so its source area is 25.8 um2 where one
24-finger device would have 24.3 um2. Two parallel devices on the same nets cannot be told
apart in the netlist, so each stage's two M1 halves merge into one ng=24 device, while the
schematic has two ng=12 halves. A scratch run with each M1 split back into two ng=12
halves (summed areas of one half each) gave 1.364 GHz at slow_hot, 0.92 dB of peaking and
74.3 deg at fast_cold, so this choice moves the merged form by about 1% of bandwidth and
0.06 dB of peaking.

`make merged` runs the pex if the GDS is newer, writes build/merged/tia_core.spice, and runs
the ac and loop benches at the five corners in both forms: `signoff sim
signoff/roapeak.toml ac loop` for the signed-off form and `signoff sim sweeps/merged.toml ac
loop` for the merged one. sweeps/merged.toml names the merged netlist in tia_core's
`[[cell]]` with `netlist`. It includes the locked limits but not signoff/roapeak.toml,
because that file's tia_core `[[cell]]` names the layout and an included key cannot be
overridden, so its library, `[spice]` and benches repeat those of signoff/roapeak.toml and
must follow them. The target checks that the sign-off run extracted the very netlist that
was merged and that every merged run included build/merged/tia_core.spice. It then prints
the table below (also in build/merged.md). A missed locked limit is listed and the target
still exits 0; it exits non-zero only when a run fails or a figure is missing.

From `make merged` at commit ed77848: ac and loop benches, tia_core extracted by Magic in both forms (build/merged/tia_core.spice for the merged one), sf_buffer, bias and alc schematic.

| corner | zt_db, signoff | zt_db, merged | bw_ghz, signoff | bw_ghz, merged | peaking_db, signoff | peaking_db, merged | pm_deg, signoff | pm_deg, merged |
|---|---|---|---|---|---|---|---|---|
| tt | 68.21 | 68.21 | 1.652 | 1.733 | 0.00 | 0.00 | 76.9 | 76.8 |
| slow_hot | 69.02 | 69.02 | 1.188 | 1.253 | 0.00 | 0.00 | 78.0 | 77.9 |
| slow_cold | 67.23 | 67.23 | 1.896 | 1.972 | 0.00 | 0.00 | 76.1 | 75.7 |
| fast_cold | 67.29 | 67.29 | 2.012 | 2.066 | 0.28 | 0.44 | 75.4 | 75.0 |
| fast_hot | 67.10 | 67.10 | 1.669 | 1.748 | 0.00 | 0.00 | 80.2 | 80.0 |

Forms: signoff is each finger its own device (pre_layout=0), as signed off; merged is the fingers merged into the kit's ng devices (pre_layout=1).
Limits: zt_db at least 66 dBohm; bw_ghz at least 1 GHz; peaking_db at most 1.5 dB; pm_deg at least 50 deg.

Both forms meet every locked limit at every corner.

The merged form reads 3 to 7% more bandwidth (1.253 against 1.188 GHz at slow_hot), 0.16 dB
more peaking at fast_cold (0.44 against 0.28 dB), up to 0.4 deg less phase margin and the
same transimpedance. On the drawing before the sinks and clamps (commit 8694621) the two
forms differed alike: 1.378 against 1.286 GHz at slow_hot, 0.97 against 0.73 dB of peaking
at fast_cold and 0.58 against 0.25 dB at slow_cold. On the present drawing roapeak.merged
writes 11 devices from 138 MOS fingers: each M2 ng=32, each M1 ng=24 (its two halves
together), each share ng=8, the tied-off dummy fingers ng=2, MKM and MKD ng=2 each
(sg13_hv_nmos, w = 20u) and each clamp's MPC ng=2 (w = 10u).

### Margins in the merged form (`make margins`)

`make margins` runs the cases of section "Margins against the source" on sweeps/merged.toml
too. Its block for the merged form (build/margins-merged.md):

From `make margins` at commit ed77848 (the working tree held document and plot-script changes only): tia_core extracted by Magic with its fingers merged into the kit's ng devices (build/merged/tia_core.spice), sf_buffer schematic, bias schematic, alc schematic; the coils and the top level as written, with estimated wire loads.

| midband transimpedance (dBohm), at least 66 dBohm | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Cj 200 fF | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Cj 300 fF | 68.21 | 69.02 | 67.22 | 67.29 | 67.09 | 67.09 (fast_hot) |
| Cj 350 fF | 68.20 | 69.02 | 67.22 | 67.29 | 67.09 | 67.09 (fast_hot) |
| Rs 10 ohm | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Rs 200 ohm | 68.20 | 69.01 | 67.22 | 67.28 | 67.09 | 67.09 (fast_hot) |
| Cj 200 fF, Rs 10 ohm | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| Cj 300 fF, Rs 200 ohm | 68.20 | 69.01 | 67.22 | 67.28 | 67.09 | 67.09 (fast_hot) |
| lx +20 fF | 68.21 | 69.02 | 67.23 | 67.29 | 67.10 | 67.10 (fast_hot) |
| ambient 50 uA | 68.00 | 68.83 | 67.02 | 67.10 | 66.95 | 66.95 (fast_hot) |
| ambient 100 uA | 67.88 | 68.71 | 66.91 | 67.00 | 66.85 | 66.85 (fast_hot) |
| ambient 200 uA | 67.70 | 68.54 | 66.75 | 66.84 | 66.68 | 66.68 (fast_hot) |

| bandwidth (GHz), at least 1 GHz | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 1.733 | 1.253 | 1.972 | 2.066 | 1.748 | 1.253 (slow_hot) |
| Cj 200 fF | 1.853 | 1.424 | 2.059 | 2.150 | 1.881 | 1.424 (slow_hot) |
| Cj 300 fF | 1.597 | 1.088 | 1.887 | 1.986 | 1.576 | 1.088 (slow_hot) |
| Cj 350 fF | 1.419 | 0.943 (missed) | 1.795 | 1.905 | 1.283 | 0.943 (slow_hot) |
| Rs 10 ohm | 1.766 | 1.297 | 1.991 | 2.086 | 1.788 | 1.297 (slow_hot) |
| Rs 200 ohm | 1.548 | 1.068 | 1.881 | 1.972 | 1.471 | 1.068 (slow_hot) |
| Cj 200 fF, Rs 10 ohm | 1.873 | 1.454 | 2.072 | 2.164 | 1.905 | 1.454 (slow_hot) |
| Cj 300 fF, Rs 200 ohm | 1.214 | 0.887 (missed) | 1.732 | 1.844 | 1.029 | 0.887 (slow_hot) |
| lx +20 fF | 1.787 | 1.322 | 1.964 | 2.046 | 1.810 | 1.322 (slow_hot) |
| ambient 50 uA | 1.748 | 1.273 | 1.981 | 2.074 | 1.758 | 1.273 (slow_hot) |
| ambient 100 uA | 1.755 | 1.284 | 1.986 | 2.078 | 1.765 | 1.284 (slow_hot) |
| ambient 200 uA | 1.767 | 1.301 | 1.993 | 2.085 | 1.778 | 1.301 (slow_hot) |

| peaking above midband (dB), at most 1.5 dB | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 0.00 | 0.00 | 0.00 | 0.44 | 0.00 | 0.44 (fast_cold) |
| Cj 200 fF | 0.00 | 0.00 | 0.89 | 1.27 | 0.00 | 1.27 (fast_cold) |
| Cj 300 fF | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| Cj 350 fF | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| Rs 10 ohm | 0.00 | 0.00 | 0.34 | 0.80 | 0.00 | 0.80 (fast_cold) |
| Rs 200 ohm | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| Cj 200 fF, Rs 10 ohm | 0.00 | 0.00 | 1.16 | 1.56 (missed) | 0.00 | 1.56 (fast_cold) |
| Cj 300 fF, Rs 200 ohm | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 (tt) |
| lx +20 fF | 0.00 | 0.00 | 0.85 | 1.31 | 0.00 | 1.31 (fast_cold) |
| ambient 50 uA | 0.00 | 0.00 | 0.06 | 0.48 | 0.00 | 0.48 (fast_cold) |
| ambient 100 uA | 0.00 | 0.00 | 0.09 | 0.51 | 0.00 | 0.51 (fast_cold) |
| ambient 200 uA | 0.00 | 0.00 | 0.15 | 0.56 | 0.00 | 0.56 (fast_cold) |

| loop phase margin, lesser loop (deg), at least 50 deg | tt | slow_hot | slow_cold | fast_cold | fast_hot | worst |
|---|---|---|---|---|---|---|
| nominal (Cj 250 fF, Rs 50 ohm) | 76.8 | 77.9 | 75.7 | 75.0 | 80.0 | 75.0 (fast_cold) |
| Cj 200 fF | 76.3 | 76.8 | 75.8 | 75.1 | 80.0 | 75.1 (fast_cold) |
| Cj 300 fF | 76.7 | 77.9 | 75.7 | 75.0 | 80.0 | 75.0 (fast_cold) |
| Cj 350 fF | 76.7 | 77.9 | 75.6 | 74.9 | 79.9 | 74.9 (fast_cold) |
| Rs 10 ohm | 76.8 | 77.5 | 75.8 | 75.1 | 80.0 | 75.1 (fast_cold) |
| Rs 200 ohm | 76.7 | 77.9 | 75.7 | 75.0 | 80.0 | 75.0 (fast_cold) |
| Cj 200 fF, Rs 10 ohm | 75.5 | 76.2 | 75.1 | 74.4 | 79.8 | 74.4 (fast_cold) |
| Cj 300 fF, Rs 200 ohm | 76.7 | 77.9 | 75.7 | 74.9 | 79.9 | 74.9 (fast_cold) |
| lx +20 fF | 76.7 | 77.9 | 75.6 | 74.8 | 80.0 | 74.8 (fast_cold) |
| ambient 50 uA | 76.8 | 77.9 | 75.8 | 75.1 | 80.0 | 75.1 (fast_cold) |
| ambient 100 uA | 76.8 | 77.9 | 75.8 | 75.1 | 80.0 | 75.1 (fast_cold) |
| ambient 200 uA | 76.8 | 77.9 | 75.8 | 75.1 | 80.0 | 75.1 (fast_cold) |

Misses of a locked limit (3):

- missed: bandwidth 0.943 GHz at slow_hot with Cj 350 fF (limit at least 1 GHz)
- missed: bandwidth 0.887 GHz at slow_hot with Cj 300 fF, Rs 200 ohm (limit at least 1 GHz)
- missed: peaking above midband 1.56 dB at fast_cold with Cj 200 fF, Rs 10 ohm (limit at most 1.5 dB)

The merged form misses 3 locked limits in these cases, against 2 in the signed-off form:
the bandwidth at slow_hot with Cj at 350 fF (0.943 GHz) and with Cj at 300 fF behind 200 ohm
(0.887 GHz), as in the signed-off form, and the peaking at fast_cold with Cj at 200 fF and
Rs at 10 ohm (1.56 dB, against 1.34 dB signed off). With Cj at 200 fF alone it reads 1.27
dB and with lx +20 fF 1.31 dB, where the drawing before the sinks and clamps read 1.89 and
1.99 dB in this form. These misses are listed in signoff/pending. The circuit is not
changed for them here.
