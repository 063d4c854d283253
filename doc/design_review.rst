roapeak design review
=====================

The plan was reviewed twice before design work: the first version before any circuit
existed (R1 to R10), and the second version after the first cut had landed (R11 to R16).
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
     - Bandwidth 1.75 GHz at tt and 1.28 GHz at slow_hot (worst), extracted core: met at every corner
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
     - Bandwidth 1.28 GHz (slow_hot) and 1.97 GHz (slow_cold), phase margin 77.7 and 75.4 deg, extracted core: met; loop gain about 12.5 at tt (first cut 9.0)
   * - R4
     - Transimpedance is worst at slow transistors with low resistors: about 65.7 dBohm at
       ss, 1.14 V, -40 C, bcs
     - high
     - The locked corner slow_cold has bcs passives; the budget uses the exact Zt form with
       0.5 dB kept for extraction
     - ac and echo benches at every corner
     - Transimpedance 67.28 dBohm (ac) and 67.79 dBohm (echo) at slow_cold; least over the corners 67.14 dBohm (fast_hot, ac): met with 1.1 dB to spare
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
     - Both margins printed; the dummy's is the lesser, 74.5 deg at fast_cold (extracted core): met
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
     - settle_us 0.33 to 0.52 us at the five corners (extracted core): met; the planted fault is caught by the startup row (``signoff run``, faults 1 of 1)
   * - R9
     - The model's gain would read about 40% high with fb left open
     - medium
     - The model uses each stage as a multi-port with Rf in place
     - model bench and its agreement row; tests/test_model.py against a hand-solved
       single-pole TIA
     - Bandwidth error 0.0007 to 0.0095% at the five corners (model bench, extracted core):
       met; the tests pass
   * - R10
     - Follower gain and coupling division were assumed: about 0.77 together, costing 2.3 dB
     - medium
     - G_sf measured from the first sf_buffer runs and used in the Zt budget; Cc is 34 times
       the follower's input capacitance
     - sf_buffer's own decks at the corners (first cut); ac bench
     - G_sf 0.83 to 0.86 and coupling 0.95 to 0.97 (first cut, design notes, "Bias and
       follower"); the transimpedance rows include both
   * - R11
     - The peaking follows the passives' spread: rppd -10% with L fixed acts like 1.23 L;
       tt transistors with bcs passives gave 1.63 dB
     - high
     - 57 nH coil, so that the low-resistor cases stay under 1.0 dB on the schematic; hot
       bandwidth recovered with a PMOS share of 25 Iref into each cascode node
     - ac bench at the five corners and the crossings (tt_bcs, tt_wcs among them)
     - Peaking 0.75 dB at fast_cold and 0.27 dB at slow_cold (extracted core); on the schematic at most 0.93 dB over the five corners and ten crossings (tt_bcs 0.05 dB): met
   * - R12
     - The slow_hot response had a 2 dB shelf 0.84 dB above -3 dB; the layout budget took
       slow_hot from 1.31 to 1.07 GHz
     - high
     - The response stays above -2.0 dB up to 1 GHz at slow_hot and the hot crossings; no
       capacitor across Rf; the layout budget is checked, then replaced by the extraction
     - ac bench with the budget capacitors (scratch) at slow_hot and the hot crossings; the
       extracted core in every roapeak row
     - Lowest point of the response up to 1 GHz: -1.65 dB at slow_hot and -1.91 dB at ff 1.14 V 125 C wcs (schematic, scratch measure); with the budget capacitors 1.15 GHz or more at every hot case; extracted slow_hot 1.28 GHz. Extracted wiring: 22 fF on out, 12 fF on in, about 1 aF out to in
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
     - A three-port of each stage with the coil model at lx
     - model bench; tests/test_model.py against a hand-solved three-node case with the
       coil at lx
     - Largest error 0.1 to 2 GHz 0.0003 to 0.0009 dB at the five corners, slow_hot and
       fast_cold among them (model bench, extracted core); the tests pass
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
