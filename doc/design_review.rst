roapeak design review
=====================

The plan was reviewed twice before design work: the first version before any circuit
existed (R1 to R10), and the second version after the first cut had landed (R11 to R16).
The signed-off design was then reviewed with tia_core drawn and extracted (R17 to R27),
and the plan's third version, for the ambient-light loop and the input clamp, once more
(R28).
Each finding below has its failing case, its severity, the fix or the reason for none, and
the test or run in this project that covers it, with its result now. Unless a result
says otherwise it is from ``signoff run signoff/roapeak.toml`` at the five locked corners.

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
     - Bandwidth 1.76 GHz at tt and 1.29 GHz at slow_hot (worst), extracted core: met at every corner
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
     - Bandwidth 1.29 GHz (slow_hot) and 1.98 GHz (slow_cold), phase margin 77.8 and 75.6 deg, extracted core: met; loop gain about 12.5 at tt (first cut 9.0)
   * - R4
     - Transimpedance is worst at slow transistors with low resistors: about 65.7 dBohm at
       ss, 1.14 V, -40 C, bcs
     - high
     - The locked corner slow_cold has bcs passives; the budget uses the exact Zt form with
       0.5 dB kept for extraction
     - ac and echo benches at every corner
     - Transimpedance 67.28 dBohm (ac) and 67.78 dBohm (echo) at slow_cold; least over the corners 67.14 dBohm (fast_hot, ac): met with 1.1 dB to spare
   * - R5
     - The AC-coupling corner exceeds 5 MHz when hot with low passives: 5.2 to 5.7 MHz
     - medium
     - f_HP about 2 MHz typical; locked corner fast_hot (ff, 1.14 V, 125 C, bcs)
     - ac bench prints fhp_mhz at every corner; the crossings
     - 3.65 MHz at fast_hot (worst corner) and 3.66 MHz at ss 125 C bcs (worst crossing): met
   * - R6
     - The loop bench could not open the dummy's loop: fb_d was joined to in_d inside
       roapeak_open, so pm_deg covered only the main loop
     - medium
     - roapeak_open exports in, fb, in_d and fb_d; roapeak joins them
     - loop bench: both margins in its figures, the lesser as pm_deg
     - Both margins printed; the dummy's is the lesser, 74.7 deg at fast_cold (extracted core): met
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
     - settle_us 0.33 to 0.52 us at the five corners (extracted core): met; the planted fault is caught by the startup row (``signoff run``, faults 2 of 2 with short_rb)
   * - R9
     - The model's gain would read about 40% high with fb left open
     - medium
     - The model writes each stage's equations with Rf in the loop (Gf = 1/Rf + s Cio)
     - model bench and its agreement row; tests/test_model.py against a hand-solved
       single-pole TIA
     - Bandwidth error 0.81 to 1.33% at the five corners (equation model against the
       transistors, extracted core): met; the tests pass
   * - R10
     - Follower gain and coupling division were assumed: about 0.77 together, costing 2.3 dB
     - medium
     - G_sf measured from the first sf_buffer runs and used in the Zt budget; Cc is 34 times
       the follower's input capacitance
     - sf_buffer's own decks at the corners on the first cut, which were scratch runs and are
       not in the repository; now the model bench, which reads gsf and kcc at every corner;
       ac bench
     - gsf 0.835 to 0.862 and kcc 0.957 to 0.966 at the five corners (model bench, same run);
       the first cut's scratch decks gave 0.83 to 0.86 and 0.95 to 0.97 (design notes, "Bias
       and follower"); the transimpedance rows include both
   * - R11
     - The peaking follows the passives' spread: rppd -10% with L fixed acts like 1.23 L;
       tt transistors with bcs passives gave 1.63 dB
     - high
     - 57 nH coil, so that the low-resistor cases stay under 1.0 dB on the schematic; hot
       bandwidth recovered with a PMOS share of 25 Iref into each cascode node
     - ac bench at the five corners and the crossings (tt_bcs, tt_wcs among them)
     - Peaking 0.73 dB at fast_cold and 0.25 dB at slow_cold (extracted core); on the schematic at most 0.93 dB over the five corners and ten crossings (tt_bcs 0.05 dB): met
   * - R12
     - The slow_hot response had a 2 dB shelf 0.84 dB above -3 dB; the layout budget took
       slow_hot from 1.31 to 1.07 GHz
     - high
     - The response stays above -2.0 dB up to 1 GHz at slow_hot and the hot crossings; no
       capacitor across Rf; the layout budget is checked, then replaced by the extraction
     - ac bench with the budget capacitors at slow_hot and the hot crossings, a scratch copy
       of the deck that is not in the repository; the extracted core in every roapeak row
     - Lowest point of the response up to 1 GHz: -1.65 dB at slow_hot and -1.91 dB at ff 1.14 V 125 C wcs (schematic, scratch run and measure, recorded once); with the budget capacitors 1.15 GHz or more at every hot case (same scratch runs). The extraction has replaced the budget: slow_hot 1.29 GHz. Extracted wiring: 21 fF on out, 12 fF on in with fb, about 1 aF out to in
   * - R13
     - The vcas replica could not hold fast_hot's headroom over mismatch: sigma(vcas) 22.6 mV
       against margins of 21 and 14 mV
     - high
     - One replica device of 10u/0.13u (8x the area of each old one) as a VGS multiplier,
       fed by the share's copy; 16x would cost 0.23 mA more
     - ``make headroom``: 30 fixed-seed samples at fast_hot and ff 1.14 V 125 C wcs; ac and
       echo on the worst sample
     - sigma(vcas) 5.7 mV; least margin 18.6 to 37.4 mV at fast_hot and 15.2 to 32.7 mV at
       ff 1.14 V 125 C wcs (schematic): the 30 mV budget is missed and restated as 10 mV with
       its reason (design notes, "Headroom over mismatch"); the worst sample moves bandwidth
       by 1% and transimpedance by 0.07 dB
   * - R14
     - A two-port model has no place for the coil at lx: -12 to -29% bandwidth error
     - medium
     - The equation model holds the coil at lx: the load is RD in series with L and R, beside
       lx's capacitance and half the coil's Cox
     - model bench; tests/test_model.py against the hand-solved load RD + R + sL and the
       lx resonance with Cox/2
     - Largest error 0.1 to 2 GHz 0.13 to 0.38 dB at the five corners (0.38 dB at slow_cold
       and fast_cold, where the model holds vcas still), bandwidth error at most 1.33%
       (model bench, extracted core); the tests pass
   * - R15
     - The cure can take the tt coil ratio under 1.4x: 1.5 kohm across each coil gave 1.46x
     - medium
     - The gm cure is paired with the smaller coil, without damping
     - shunt_peaking bench at tt on every candidate (design notes, "Closing the corners")
     - 1.52 at tt on the schematic and 1.44 with the core extracted; the 1.5x budget holds on the schematic only, the row (1.4x) is met on both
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
     - fb 0.61 fF a stage; out to in 1.2 and 1.4 aF, out to fb nil, against 2 fF a stage;
       slow_hot 1.286 GHz against 1.284 before: every row met at the five corners
   * - R18
     - The stage current returned through the 1 um Metal1 tie ring: 1.44 mA/um at tt against
       the kit's 1 mA/um
     - high
     - A vss bus of Metal2 under Metal3 (2.2 um each, via2 along it) with a vss pin at each
       side; the P+ ring joins it at one point and carries no stage current; the vdd column
       of each share widened to 1.5 um
     - the widths and currents of every vss and vdd branch, from the drawn geometry and a
       scratch operating point at fast_hot (design notes, "Feed branches"); DRC, LVS
     - Every feed branch within 1 mA/um at fast_hot: the vss bus 0.44 mA/um (0.87 with one
       pin open), the vdd column 0.70, the RD drop 0.79 at fast_cold; via cuts 0.12 mA at
       most. The x tracks carry 1.07 mA/um, within Metal3's 2 mA/um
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
     - Bandwidth error 0.81 to 1.33% at the five corners: met. Without rerunning the blocks
       (previous drawing, tt): Rf +10% -1.08%, coils at 40 nH -1.41% and 70 nH +0.09%, a
       200 fF photodiode +0.56% (design notes, "Predictions at tt"). short_rb moves rb_kohm
       from 76.7 to 8.0 and fhp_mhz from 1.99 to 16.87
   * - R22
     - The peaking and bandwidth margins ended just past the nominal source
     - high
     - ``make margins`` records them at the five corners; the aim is every locked row for
       200 to 300 fF and lx +20 fF. No design change yet. A smaller coil lowers fast_cold's
       peaking but costs tt's coil ratio, which has little to spare (1.44 against 1.4; the
       model puts tt at 1.47 GHz with 40 nH, 1.21x the coil-shorted 1.22 GHz), and a
       capacitor across Rf costs slow_hot's bandwidth (5 fF cost 15% in the plan's second
       version). The ambient-light sink and the clamp will add up to 15 fF at the input,
       which moves the light-source case, so the choice is made with them
     - ``make margins`` (design notes, "Margins against the source")
     - Aim not met, listed in signoff/pending: fast_cold peaking 1.58 dB with 200 fF, 1.89
       dB with 200 fF and 10 ohm, 1.63 dB with lx +20 fF; slow_hot 0.984 GHz with 350 fF and
       0.922 GHz with 300 fF and 200 ohm. Transimpedance and phase margin hold in every case
   * - R23
     - Ambient light takes the cascode out of saturation: 20 uA at fast_hot, 10 uA in the
       worst mismatch sample; 50 uA gives 0.70 GHz at ff 1.14 V 125 C wcs
     - high
     - The ambient-light cancellation loop (cell alc and the sink MK), planned as the next
       step
     - ambient rows at 100 uA at every corner; headroom over mismatch with ambient light
     - Open: not built yet, listed in signoff/pending
   * - R24
     - No input clamp: the input rises 2.0 V at 1 mA and 11 to 12 V at 5 mA; a 2 uA echo
       50 ns after 1 mA reads +1.30 to +1.70 dB
     - high
     - An input clamp on each input, matched main to dummy, planned with the ambient loop
     - overload bench: input peak, recovery echo, 100 uA gain at every corner
     - Open: not built yet, listed in signoff/pending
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
       from a fresh clone; .ci/run on a clean clone of commit 44f2a51 with an empty HOME
       passed in 52 s (the packages were already on that machine); the documents give the
       figures of ``signoff run`` at commit f4c5dff, which that CI run reproduced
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
     - Rerun on the present drawing: every row met at the ten crossings; ff 1.14 V 125 C wcs
       1.225 GHz against slow_hot's 1.286 (design notes, "Crossings")
   * - R28
     - The clamp's linear-range budget measured the stage, not the clamp: 100 uA against
       20 uA echo gain is -1.31 dB at ff 1.14 V 125 C wcs with no clamp at all
     - medium
     - The clamp is judged by its own share, at most 0.3 dB of a 100 uA echo against the
       same bench without it; the stage's own compression is recorded
     - overload bench with and without the clamp
     - Open: the clamp is not built yet
