roapeak design review
=====================

The plan was reviewed twice before design work: the first version before any circuit
existed (R1 to R10), and the second version after the first cut had landed (R11 to R16).
The signed-off design was then reviewed with tia_core drawn and extracted (R17 to R27),
the plan's third version, for the ambient-light loop and the input clamp, once more
(R28), and the fourth round with the core, its extraction and the model (R29 to R36) and
the plan of the loop and the clamp (R37 to R41).
Each finding below has its failing case, its severity, the fix or the reason for none, and
the test or run in this project that covers it, with its result now. Unless a result
says otherwise it is from ``signoff run signoff/roapeak.toml`` at the five locked corners, with
tia_core extracted from its present drawing (MPC at two 5 um fingers) and the other cells as
schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 20 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - result now
   * - R1
     - Bandwidth budget ignored how Rf loads the drain: tt with A = gm RD = 7, Rf 3.3 kohm,
       CT 400 fF gives A' = gm (RD ‖ Rf) = 5.3 and 0.77 to 0.92 GHz; slow_hot about 0.64 GHz
     - high
     - The stage was sized from A' at the slow corners: RD 796 ohm, and M1 now carries 1.44
       mA a stage (0.67 mA of it from the PMOS share), so A' = 11.7 at tt (design notes,
       "First operating point" and "Closing the corners")
     - ac bench at the five corners
     - Bandwidth 1.65 GHz at tt and 1.19 GHz at slow_hot (worst), extracted core: met at every corner
   * - R2
     - The coil could not give 1.4x: the coil-shorted loop was input-limited and 5 to 40 nH
       gave 0.97 to 1.05x
     - high
     - The coil lifts the drain resonance near the band edge; it is sized at the corners
       (57 nH) rather than from the plan's 25 to 50 nH
     - shunt_peaking bench at tt; ``make sweep-coil`` (design notes, "Coil sweep at tt",
       recorded on the first cut)
     - bw_ratio 1.44 at tt with the core extracted (1.92 against 1.27 GHz coil-shorted on the schematic: 1.52): met. The sweep showed 25 to 50 nH giving 1.06 to 1.23x on the first cut
   * - R3
     - Loop gain collapses at the slow corners: A' about 4.5 to 4.8 at slow_cold and slow_hot
     - high
     - No bleed needed: the PMOS share from the constant-gm reference adds gm where the stage
       is slowest (hot) and keeps that current off RD
     - ac and loop benches at slow_hot and slow_cold
     - Bandwidth 1.19 GHz (slow_hot) and 1.90 GHz (slow_cold), phase margin 78.0 and 76.1 deg, extracted core: met; loop gain at DC 11.7 at tt (the loop bench's dummy loop; first cut 9.0)
   * - R4
     - Transimpedance is worst at slow transistors with low resistors: about 65.7 dBohm at
       ss, 1.14 V, -40 C, bcs
     - high
     - The locked corner slow_cold has bcs passives; the budget uses the exact Zt form with
       0.5 dB kept for extraction
     - ac and echo benches at every corner
     - Transimpedance 67.23 dBohm (ac) and 67.69 dBohm (echo) at slow_cold; least over the corners 67.10 dBohm (fast_hot, ac): met with 1.1 dB to spare
   * - R5
     - The AC-coupling corner exceeds 5 MHz when hot with low passives: 5.2 to 5.7 MHz
     - medium
     - f_HP about 2 MHz typical; locked corner fast_hot (ff, 1.14 V, 125 C, bcs)
     - ac bench prints fhp_mhz at every corner; the crossings
     - 1.81 MHz at fast_hot (worst corner) and 1.82 MHz at ss 125 C bcs (worst crossing, ``make crossings`` at commit ed77848): met
   * - R6
     - The loop bench could not open the dummy's loop: fb_d was joined to in_d inside
       roapeak_open, so pm_deg covered only the main loop
     - medium
     - roapeak_open exports in, fb, in_d and fb_d; roapeak joins them
     - loop bench: both margins in its figures, the lesser as pm_deg
     - Both margins printed; the dummy's is the lesser, 75.4 deg at fast_cold (extracted core): met
   * - R7
     - Echo polarity: current into in drives out down, so a height reads only overshoot or
       the log of a negative number
     - medium
     - Outputs named out (main) and ref (dummy); every figure on ref - out, positive for light
     - echo bench run once with the echo reversed in sign (scratch copy of the deck, tt, first
       cut); tests/test_measure.py
     - The measurement refuses the reversed run ("the echo does not raise ref - out above its
       baseline"), so no gain_db is printed and the rows fail (first cut, recorded once)
   * - R8
     - The start-up row passed a dead bias and ran unloaded: a multiplier stuck at zero
       current meets "within 2% of final" at once
     - high
     - The bias is loaded as in roapeak; settle_us is printed only where both ramps end at the
       started operating point
     - startup bench at every corner; planted fault tests/faults/swapped_ratio.patch
     - settle_us 0.44 to 0.63 us at the five corners (extracted core): met; the planted fault is caught by the startup row (``signoff run``, faults 3 of 3 with short_rb and reversed_integrator)
   * - R9
     - The model's gain would read about 40% high with fb left open
     - medium
     - The model writes each stage's equations with Rf in the loop (Gf = 1/Rf + s Cio)
     - model bench and its agreement row; tests/test_model.py against a hand-solved
       single-pole TIA
     - Bandwidth error 0.05 to 0.66% at the five corners (equation model against the
       transistors, extracted core): met; the tests pass
   * - R10
     - Follower gain and coupling division were assumed: about 0.77 together, costing 2.3 dB
     - medium
     - G_sf measured from the first sf_buffer runs and used in the Zt budget; Cc is 34 times
       the follower's input capacitance
     - sf_buffer's own decks at the corners on the first cut, which were scratch runs and are
       not in the repository; now the model bench, which reads gsf and kcc at every corner;
       ac bench
     - gsf 0.835 to 0.862 and kcc 0.956 to 0.966 at the five corners (model bench, same run);
       the first cut's scratch decks gave 0.83 to 0.86 and 0.95 to 0.97 (design notes, "Bias
       and follower"); the transimpedance rows include both
   * - R11
     - The peaking follows the passives' spread: rppd -10% with L fixed acts like 1.23 L;
       tt transistors with bcs passives gave 1.63 dB
     - high
     - 57 nH coil, so that the low-resistor cases stay under 1.0 dB on the schematic; hot
       bandwidth recovered with a PMOS share of 25 Iref into each cascode node
     - ac bench at the five corners and the crossings (tt_bcs, tt_wcs among them)
     - Peaking 0.28 dB at fast_cold and none at the other corners or at the ten crossings (extracted core; ``make crossings`` at commit ed77848): met
   * - R12
     - The slow_hot response had a 2 dB shelf 0.84 dB above -3 dB; the layout budget took
       slow_hot from 1.31 to 1.07 GHz
     - high
     - The response stays above -2.0 dB up to 1 GHz at slow_hot and the hot crossings; no
       capacitor across Rf; the layout budget is checked, then replaced by the extraction
     - ac bench with the budget capacitors at slow_hot and the hot crossings, a scratch copy
       of the deck that is not in the repository; the extracted core in every roapeak row
     - Lowest point of the response up to 1 GHz: -1.65 dB at slow_hot and -1.91 dB at ff 1.14 V 125 C wcs (schematic, scratch run and measure, recorded once); with the budget capacitors 1.15 GHz or more at every hot case (same scratch runs). The extraction has replaced the budget: slow_hot 1.19 GHz, and 1.14 GHz at ff 1.14 V 125 C wcs (``make crossings``). Extracted wiring: 21 fF on out, 18 fF on in with fb (the sink and the clamp included), about 1 aF out to in
   * - R13
     - The vcas replica could not hold fast_hot's headroom over mismatch: sigma(vcas) 22.6 mV
       against margins of 21 and 14 mV
     - high
     - One replica device of 10u/0.13u (8x the area of each old one) as a VGS multiplier,
       fed by the share's copy; 16x would cost 0.23 mA more
     - ``make headroom``: 30 fixed-seed samples at fast_hot and ff 1.14 V 125 C wcs; ac and
       echo on the worst sample
     - sigma(vcas) 6.0 mV; least margin 22.9 to 39.3 mV at fast_hot and 19.9 to 35.4 mV at
       ff 1.14 V 125 C wcs (schematic, ``make headroom`` at commit ed77848): the 30 mV budget
       is missed and restated as 10 mV with its reason, as the review allows (design notes,
       "Headroom over mismatch"); before the sinks and clamps the worst sample moved
       bandwidth by 1% and transimpedance by 0.07 dB (not rerun for the present worst sample)
   * - R14
     - A two-port model has no place for the coil at lx: -12 to -29% bandwidth error
     - medium
     - The equation model holds the coil at lx: the load is RD in series with L and R, beside
       lx's capacitance and half the coil's Cox
     - model bench; tests/test_model.py against the hand-solved load RD + R + sL and the
       lx resonance with Cox/2
     - Largest error 0.1 to 2 GHz 0.03 to 0.17 dB at the five corners, bandwidth error at
       most 0.66% (model bench, extracted core); the tests pass
   * - R15
     - The cure can take the tt coil ratio under 1.4x: 1.5 kohm across each coil gave 1.46x
     - medium
     - The gm cure is paired with the smaller coil, without damping
     - shunt_peaking bench at tt on every candidate (design notes, "Closing the corners")
     - 1.495 at tt on the schematic (1.812 against 1.212 GHz) and 1.42 with the core extracted
       (commit ed77848): the row (1.4x) is met on both. The 1.5x budget, met before on the
       schematic only (1.52, extracted 1.44), is now missed on both; listed in signoff/pending
   * - R16
     - The first cut's coil (95 nH) lay outside the range in which the current-sheet
       expression was compared with field solvers (Mohan, "Modeling, Design and Optimization
       of On-Chip Inductors and Transformers", section "Comparison to field solvers")
     - medium
     - The coil is 57.1 nH (9 turns, d_out 370 um); python -m roapeak.coil prints whether a
       geometry lies inside that range and writes it into the model's header
     - tests/test_coil.py: a geometry inside and two outside the range, and the committed one
     - Inside the range; the tests pass
   * - R17
     - The feedback wire was neither drawn nor estimated: fb pins at the top of the rppd
       array, in pins at the bottom of the M1 row, joined ideally at the top level over at
       least 51 um that would cross the out tracks
     - high
     - Each Rf stands beside its cascode, its fb pin 1 um from its stage's in pin; the top
       level joins them with no wire, and the loop bench keeps its cut
     - ``signoff run`` of both configurations on the extracted core; the extracted
       capacitance of fb, in and out (design notes, "Extracted capacitance")
     - fb 0.65 fF a stage; out to in about 1 aF, out to fb nil, against 2 fF a stage; when
       drawn, slow_hot 1.286 GHz against 1.284 before; on the present drawing every row met
       at the five corners (slow_hot 1.188 GHz)
   * - R18
     - The stage current returned through the 1 um Metal1 tie ring: 1.44 mA/um at tt against
       the kit's 1 mA/um
     - high
     - A vss bus of Metal2 under Metal3 (2.2 um each, via2 along it) with a vss pin at each
       side; the P+ ring joins it at one point and carries no stage current; the vdd column
       of each share widened to 1.5 um
     - the widths and currents of every vss and vdd branch, from the drawn geometry and a
       scratch operating point at fast_hot (design notes, "Feed branches"); DRC, LVS
     - Redone at ff 1.26 V 125 C under R30 (``make feeds``): every vss and vdd branch within
       1 mA/um and 0.4 mA a cut with both vss pins joined (the vss bus 0.51 mA/um, the vdd
       column 0.75, the RD drop 0.84; via cuts 0.112 mA at most); one vss pin alone would
       give 1.02 mA/um. When drawn, at fast_hot: the x tracks 1.07 mA/um, within Metal3's
       2 mA/um
   * - R19
     - No guard ring between the share wells and the NMOS rows: an NWell 0.78 um from a
       cascode's N+ active, an N tap on one side only
     - medium
     - A P+ bar closing the P+ ring round the NMOS devices and both Rf, and an N+ ring on vdd
       round each share's well
     - DRC, LVS (``signoff run signoff/tia_core.toml``); ``make rules``
     - DRC clean, LVS match, no rule-script violation; the farthest N+ corner 7.8 um from a
       tie contact (LU.b: 20 um)
   * - R20
     - tools/rules.py counted any P+ active in p-well as a tie: an uncontacted island passed
       as the only tie, and so did a 60 um strip contacted at its far end
     - medium
     - A tie counts only where a contact joins its P+ active to Metal1, and the 20 um reach
       is measured from those contacts
     - tests/test_rules.py: both cases, each reported; the earlier cases keep their answers
     - Both cases reported; ``make rules`` clean on the drawn core
   * - R21
     - The model was a re-simulation: a six-port Y(f) tabulated from seven ac runs and 36
       .noise runs, re-solved numerically; Rf +10% with the blocks not rerun read 1.9217 GHz
       against the transistors' 1.7997 GHz
     - high
     - The model as equations: named parameters read at single frequencies from short block
       runs at the ports, closed forms for Zt, bandwidth, noise and offset; the tabulated
       model is gone from the product
     - the locked row model_bandwidth at the five corners; tests/test_model.py against the
       single-pole stage, the shunt-peaked load, frozen block results in tests/cases/model_tt,
       and a missing or garbled block result
     - Bandwidth error 0.05 to 0.66% at the five corners: met. Without rerunning the blocks
       (previous drawing, tt): Rf +10% -1.08%, coils at 40 nH -1.41% and 70 nH +0.09%, a
       200 fF photodiode +0.56% (design notes, "Predictions at tt"). short_rb moves rb_kohm
       from 76.7 to 8.0 and fhp_mhz from 1.99 to 16.87
   * - R22
     - The peaking and bandwidth margins ended just past the nominal source
     - high
     - ``make margins`` records them at the five corners; the aim is every locked row for
       200 to 300 fF and lx +20 fF. A smaller coil lowers fast_cold's peaking but costs
       tt's coil ratio, and a capacitor across Rf costs slow_hot's bandwidth (5 fF cost 15%
       in the plan's second version), so the choice waited for the ambient-light sink and
       the clamp. They add about 22 fF and a conductance at each input, which damp the
       peaking and take 0.1 GHz of slow_hot's bandwidth; no further change was made
     - ``make margins`` in both forms of the extracted core (design notes, "Margins against
       the source" and "Margins in the merged form")
     - Peaking met in every case in the signed-off form (1.34 dB at worst, fast_cold, 200 fF
       behind 10 ohm; before the sinks and clamps 1.89 dB); in the merged form 1.56 dB in
       that case. Bandwidth missed at slow_hot with 350 fF (0.923 GHz) and with 300 fF
       behind 200 ohm (0.876 GHz); 300 fF alone keeps 1.048 GHz. The misses are listed in
       signoff/pending. Transimpedance and phase margin hold in every case
   * - R23
     - Ambient light takes the cascode out of saturation: 20 uA at fast_hot, 10 uA in the
       worst mismatch sample; 50 uA gives 0.70 GHz at ff 1.14 V 125 C wcs
     - high
     - The ambient-light cancellation loop: cell alc integrates out_d - out_m onto vk, and
       the thick-oxide sink MKM on in_m carries the light; MKD, its copy on in_d, is held
       off
     - rows ambient_transimpedance, ambient_bandwidth and ambient_peaking with 100 uA at the
       five corners; ``make headroom`` under 100 uA of light; ``make margins`` at 50, 100 and
       200 uA
     - Met: with 100 uA, 66.87 to 68.74 dBohm, 1.215 to 2.024 GHz, peaking 0.37 dB at most
       (fast_cold); with 200 uA (printed) 66.71 dBohm, 1.229 GHz and 0.42 dB at worst.
       Headroom under 100 uA over 30 samples (schematic, design notes "Records of the
       ambient loop and the clamp"): 22.86 mV least at fast_hot, 19.95 mV at ff 1.14 V
       125 C wcs
   * - R24
     - No input clamp: the input rises 2.0 V at 1 mA and 11 to 12 V at 5 mA; a 2 uA echo
       50 ns after 1 mA reads +1.30 to +1.70 dB
     - high
     - An input clamp on each input, matched main to dummy: two npn13G2 whose base MPC feeds
       from the input, with MPC's gate vcl one PMOS knee below a replica of M1's gate; the
       follower's RB doubled, which halves the coupling's tail after an overload
     - rows input_protected (vdd less the input's peak with 5 mA) and recovery (2 uA echo
       50 ns after 1 mA)
     - Met: the input stays 38.6 mV (slow_hot) to 276.1 mV under vdd with 5 mA; recovery
       0.15 to 0.49 dB (fast_hot). At the ten crossings (``make crossings``,
       extracted core, commit ed77848) the least is 40.9 mV (ss_hot_bcs) and recovery at
       most 0.56 dB
   * - R25
     - Documents disagreed with their run, R10's and R12's decks were not in the repository,
       and ``make`` on a fresh machine needed NumPy, which only .ci/run installed
     - medium
     - Every figure in README.md, doc/datasheet.md and the design notes regenerated from the
       run it names; R10's and R12's decks stated as scratch runs; ``make`` installs
       requirements.txt itself
     - a fresh clone with an empty HOME and a fresh Python environment: ``make packages``;
       .ci/run on a clean clone
     - ``make packages`` installed and imported every package into a new virtual environment
       from a fresh clone; .ci/run on a clean clone of commit 3659406 with an empty HOME
       passed in 2 min 54 s on 8 cores (both configurations SIGNOFF PASS); the documents
       give the figures of ``signoff run`` at commit ed77848, and every figure in that CI
       run's report equals them (the circuits did not change between the two commits)
   * - R26
     - Leading-edge walk is not reported: 252 to -31 ps for 2 to 100 uA at a 3 mV threshold
     - medium
     - Walk against amplitude in the datasheet at the five corners, planned with the other
       blocks drawn
     - a walk record
     - Open: not recorded yet, listed in signoff/pending
   * - R27
     - The locked corners leave out the least-bandwidth crossing: ff 1.14 V 125 C wcs
     - low
     - The crossings stay in every closure of the corners
     - ``make crossings``
     - Rerun on the present drawing (``make crossings`` at commit ed77848, with the benches
       of the loop and the clamp): every row met at the ten crossings; ff 1.14 V 125 C wcs
       1.140 GHz against slow_hot's 1.188 (design notes, "Crossings")
   * - R28
     - The clamp's linear-range budget measured the stage, not the clamp: 100 uA against
       20 uA echo gain is -1.31 dB at ff 1.14 V 125 C wcs with no clamp at all
     - medium
     - The clamp is judged by its own share, at most 0.3 dB of a 100 uA echo against the
       same bench without it; the stage's own compression is recorded
     - ``make clamp`` (roapeak/clamp.py): the echo benches on the core and on a copy without
       the clamp, at the five corners and the ten crossings
     - Met: the clamp takes at most 0.085 dB of a 20 or 100 uA echo at any corner or
       crossing (extracted core, ``make clamp`` at commit ed77848). The stage's own 100 uA
       compression is -0.76 to -1.50 dB, and -2.22 dB at ss_cold_wcs (design notes,
       "Records of the ambient loop and the clamp")
   * - R29
     - The sign-off simulates every extracted finger as its own device with pre_layout=0,
       which neither the kit's multi-finger device nor the schematic is
     - high
     - Both forms recorded: roapeak/merged.py writes the extracted core with its fingers
       merged into the kit's ng devices (pre_layout=1, each net's junction areas and
       perimeters summed, every wiring capacitor kept), and sweeps/merged.toml runs it
     - ``make merged`` (ac and loop benches at the five corners in both forms); ``make
       margins`` in both forms; tests/test_merged.py
     - Both forms meet every locked limit of the ac and loop benches at the five corners
       (``make merged`` at commit ed77848): the merged form reads 3 to 7% more bandwidth
       (slow_hot 1.253 against 1.188 GHz) and 0.16 dB more peaking at fast_cold (0.44
       against 0.28 dB). In the margins the merged form misses the peaking with Cj 200 fF
       and Rs 10 ohm (1.56 dB at fast_cold) and, as the signed-off form, the bandwidth at
       slow_hot with Cj 350 fF or 300 fF behind 200 ohm; listed in signoff/pending
   * - R30
     - The feed check used fast_hot; vss was labelled on Metal2 only; RD's terminals were
       written with 18 via1 cuts where the GDS holds 9
     - medium
     - vss labelled on Metal3 as well as Metal2; the feed table redone at ff 1.26 V 125 C
       with 200 uA in the sink; the pins that the level above must join in the README's
       ports table
     - ``make feeds`` (schematic operating point); the feed table in the design notes,
       section "Feed branches"
     - Every vss and vdd branch within 1 mA/um and 0.4 mA a cut with both vss pins joined
       and vdd fed from above (4.47 mA at vss, 0.51 mA/um at each bus end); one vss pin
       alone would give 1.02 mA/um, which the ports table forbids
   * - R31
     - The x routing of main and dummy was not mirrored: x_m 56.6 fF against x_d 53.5 fF
     - low
     - x_d and its lifts drawn as the mirror of x_m, both tracks across the whole row
     - extracted capacitance table, main beside dummy (``signoff run
       signoff/tia_core.toml``; design notes, section "Extracted capacitance")
     - x_m 57.68 fF against x_d 57.73 fF; in_m 17.88 against in_d 18.01 fF
   * - R32
     - The model held vcas still and read fast_cold's peaking 0.47 dB against 0.73
     - medium
     - vcas as a node of the model, with the bias's admittance, coupled through M2; the
       Miller part through the cascode pole and the follower's frequency-dependent input
       conductance; the model prints peaking_error_db beside bw_error_pct
     - the model bench at the five corners, beside the ac bench (same sign-off run)
     - Peaking error within 0.06 dB at every corner (+0.057 dB at fast_cold, 0.34 against
       0.28 dB); bandwidth error 0.05 to 0.66%
   * - R33
     - The model named the forward gain as loop gain; M1's and the share's noise reached out
       without the cascode pole; the offset used threshold mismatch only
     - low
     - t0 printed as the loop bench reads it and a0 named the forward gain; x as a node for
       the drain noise; the kit's length-shift term in the offset. t0 now includes the
       gate's own conductance (the clamp and the sink), which loads Rf at the break
     - tests/test_model.py: the loop gain with and without the gate's conductance, the hand-
       solved noise case with x a node of its own, the length term
     - t0 11.68, 10.98, 11.22, 12.08 and 10.54 at the five corners against the loop bench's
       dummy loop 11.69, 10.99, 11.22, 12.09 and 10.55 (within 0.1%). The main loop reads
       less (10.02 at tt, 5.24 at fast_hot) because alc's path through MKM stays closed at
       the bench's 100 kHz; the model holds vk still. Noise 0.1 to 0.5% below the noise bench
   * - R34
     - The datasheet's ambient bound of 20 uA was unsafe
     - medium
     - The bound from a mismatch run at the worst corner, with the loop on and with alc_en
       low
     - ``make ambient-bound``: 10 samples at ff 1.14 V 125 C wcs (schematic)
     - 200 uA with the loop on (least margin 21.04 mV at commit ed77848, the largest current tried), 20 uA with
       alc_en low (1.3 mV least; 50 uA leaves one sample of 10 below saturation); the
       datasheet gives both
   * - R35
     - The documented commands and set-up fail a new user: ``--no-sim`` stopped on an unset
       $SIGNOFF_TEMP; no prerequisites list; power at the corners missing; a deck not in the
       repository named for the output level
     - medium
     - In part: ``--no-sim`` reads the temperature from the run folder's header; the README
       names signoff, PDK_ROOT, patch and rsync and says why SIGNOFF PASS stands with open
       rows of the project's own; the datasheet gives power at every corner
     - the documented commands run as written on a clean clone with an empty HOME
     - Not closed by this step: each documented command has not been run as written on a
       clean clone. The step that draws the remaining blocks and writes the datasheet for a
       receiver designer closes it
   * - R36
     - Supply ripple is neither recorded nor designed for: 10 mV at 1 GHz leaves 0.35 to
       0.59 mV on ref - out
     - medium
     - None yet
     - an ac bench with the source on vdd
     - Open: not built. The step that draws the remaining blocks and writes the datasheet
       closes it, with the supply rejection from 1 MHz to 2 GHz at three corners
   * - R37
     - A strong echo in daylight kicks the ambient loop; the planned recovery bench ran in
       the dark only
     - high
     - The recovery budget held under 100 and 200 uA of light for 1 and 5 mA echoes and 2 uA
       echoes 50 ns to 1 us later. No hold was added: the kick stays inside the budget
       (design notes, "No hold during an overload")
     - row recovery_in_light (overload_light bench), 200 uA printed
     - Met: 0.10 to 0.30 dB under 100 uA, 0.12 to 0.44 dB under 200 uA (printed)
   * - R38
     - A diode-connected npn13G2 on the input leaks 1.8 uA at 125 C and would take 0.32 dB
       of a 100 uA echo
     - high
     - The npn's base is fed from the input by MPC, whose gate vcl follows a replica of M1's
       gate voltage, so the npn idle off
     - ``make clamp``: the share and the idle leakage at the five corners and the crossings;
       row input_protected; ``make crossings``
     - Met: idle leakage 0.25 to 0.47 uA at the 125 C corners and crossings (0.465 uA from
       in_d at ff_hot_low_wcs, 35 nA inside the budget), up to 0.87 uA at -40 C where no
       budget applies; the input 38.6 mV or more under vdd with 5 mA at the five corners.
       At ss_cold_wcs (-40 C, hbt wcs) the input
       stays 70.6 mV under vdd (``make crossings``, extracted, commit ed77848). The clamp
       puts about 13 fF on each input (scratch ac) against the 5 fF budget; listed in
       signoff/pending
   * - R39
     - Power-on with vk high leaves the IP blind for 10 to 32 us
     - high
     - vk held at vss until the bias has started, by the same pull-down as alc_en
     - row alc_power_on (vk initialised at vdd, the supply ramping)
     - Met: 3.9 to 6.9 us at the five corners (at most 30 us); 3.9 to 8.9 us at the
       crossings (schematic)
   * - R40
     - In light the loop's own error eats the cascode's headroom, and the climb from the
       dark rail is slow
     - medium
     - A two-stage integrator whose first-stage offset sigma is held to 1.7 mV, and a vk
       floor just under MKM's threshold (MFA, MFL)
     - row alc_offset (30 samples at tt); rows ambient_error and ambient_settling; the alc
       bench at the five corners with 30 samples each; ``make headroom`` under light
     - Met: offset sigma 1.03 mV at tt (1.00 to 1.07 mV at the five corners); the loop's
       error 0.16 to 0.40 mV; settling from the dark 3.1 to 9.7 us; headroom under 100 uA
       19.95 mV least (schematic); with no standing sink current the loop adds at most
       0.63% to the noise against alc_en low (``make noise-loop``, extracted, commit ed77848)
   * - R41
     - The OTA's inputs did not fit its bias: an NMOS pair on vbn leaves its tail about
       0.15 V
     - medium
     - The input range stated as 0.40 to 0.65 V at 1.14 V; the first stage's tail margin
       printed at both ends of it
     - the alc_block bench: ``signoff sim signoff/roapeak.toml alc_block --corner
       tt,slow_hot,slow_cold,fast_cold,fast_hot -j 1``, 30 samples each
     - The tail stays 93.9 mV (slow_cold) or more above saturation with both inputs at 0.40
       V, and 310.0 mV or more at 0.65 V, in every sample
   * - D1
     - Documents stated noise, peaking, alc_en low, output level, power and start-up beyond
       their conditions
     - medium
     - Each statement narrowed to where it holds
     - datasheet, README and design notes read against each bench's conditions
     - Corrected; noise under light fails 450 nA
