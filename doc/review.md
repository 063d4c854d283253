# roapeak review table

The findings R1 to R10 of the plan review ("roapeak plan review", held on the first version
of the architecture before any circuit existed), each with the test or run in this
project that answers it and its result now. Every result is on the schematic with
estimated wire loads; tia_core is not drawn yet, so nothing is extracted.

| # | finding | test or run that answers it | result now |
|---|---|---|---|
| R1 | bandwidth budget ignored how Rf loads the drain | ac bench at all five corners (`signoff run`); design notes, section "First operating point" | A' = gm (RD ‖ Rf) = 7.7 and CT about 490 fF at tt. The stage moved to RD 796 ohm and 0.79 mA (not the plan's 450 to 600 ohm and 1.1 to 1.4 mA, which gave at most 0.88 GHz coil-shorted). Bandwidth 1.63 GHz tt, 1.31 GHz at slow_hot (worst): row met at every corner |
| R2 | the coil could not give 1.4x | shunt_peaking bench at tt; `make sweep-coil` (recorded in the design notes, section "Coil sweep at tt") | bw_ratio 1.67 at tt (1.63 against 0.97 GHz): met. The sweep confirms the finding for 25 to 50 nH (1.06 to 1.23x); 1.4x needs 60 nH or more, and the coil is 95 nH. Peaking in that resonant regime is 0.35 dB at tt and 2.91 dB at fast_cold (row missed, in signoff/pending) |
| R3 | loop gain collapses at the slow corners | ac and loop benches at slow_hot and slow_cold | bandwidth 1.31 GHz (slow_hot) and 1.75 GHz (slow_cold), phase margin 87 and 77 deg: rows met without the PMOS bleed fallback. Loop gain at 100 kHz 7.7 (slow_hot) against 9.0 (tt) |
| R4 | transimpedance worst at slow, cold, low resistors | ac and echo benches at slow_cold (a locked corner with bcs passives) | 66.95 dBohm (ac) and 67.42 dBohm (echo) at slow_cold; the least over the corners is fast_hot, 66.68 dBohm (ac) and 66.65 dBohm (echo): met, with under 0.7 dB of margin for extraction |
| R5 | AC-coupling corner above 5 MHz when hot with low passives | ac bench prints fhp_mhz at every corner | 1.98 MHz tt, 3.64 MHz at fast_hot (worst): met. The whole IP's corner exceeds one buffer's (2.8 MHz at fast_hot) because the shared vrb passes part of the main signal to the dummy's gate at low frequencies |
| R6 | the loop bench could not open the dummy's loop | loop bench: both loops opened in turn through roapeak_open's ports, both margins in its figures | main 84.9 and dummy 83.7 deg at tt; the dummy is the lesser at every corner, 70.2 deg at fast_cold: row met |
| R7 | echo polarity | echo bench run once outside CI with the echo reversed in sign (a scratch copy of the deck, tt) | the measurement refuses the run: "the echo does not raise ref - out above its baseline (rise 3.04 mV, fall 50.8 mV)", so no gain_db is printed and the rows fail; a height read as the rise alone would have been 43.6 dBohm, far under 66. The ac measurement likewise refuses a reversed output (test_measure.py) |
| R8 | the start-up row passed a dead bias and ran unloaded | startup bench on the whole IP (the bias loaded as in roapeak), settle_us printed only where both ramps end in the started operating point; planted circuit fault | met: 0.49 us tt, 0.55 us worst (slow_hot). The start-up device removed is not caught at tt: the multiplier starts on its own in ngspice (recorded in the design notes, section "Start-up without its start-up device"), so the planted fault is another slip, the multiplier's ratio devices swapped, which the startup row catches (`signoff run`, faults: 1 of 1) |
| R9 | the model's gain would read about 40% high | model bench and its agreement row; a test of the model's equations | not built yet: comes with the model (signoff/pending: model, roapeak:spec:model_bandwidth) |
| R10 | follower gain and coupling division were assumed | sf_buffer's own decks at the corners; design notes, sections "First operating point" and "Bias and follower" | G_sf 0.85 (0.83 worst, fast_hot), coupling 0.96 (0.95 worst), Cc 34x the follower's input capacitance; the transimpedance rows above include both |

The review's checks that held in its own arithmetic: noise 131.7 nA rms at tt and 155.3 nA
at fast_hot, the worst (row 450, stretch 350: both met); supply power 2.75 mW at tt (row 6).
The phase margin "of the plain loop 81 to 93 degrees" was to be swept again in the
resonant regime: 70.2 to 88.4 deg over the corners with the 95 nH coil.
