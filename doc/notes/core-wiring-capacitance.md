# Notch depth lost to the wiring of the drawn core

## Symptom

With the first drawn core (tracks at 0.8 um pitch, every trunk in one field at the right edge, loop capacitors above the last row), the notch bench at typical gave 35.4 dB of depth and 1.36 dB of all-pass deviation on the extracted core, against 40.3 dB and 0.94 dB on the schematic (`signoff sim signoff/zapnotch.toml notch --corner typical --samples 0 -j 2`, and allpass, with and without `--schematic`). The tracks had first been drawn at 0.5 um pitch, where Magic found 4288 fF of wiring in the core and up to 250 fF on one array gate line.

## Cause

The wiring capacitance was removed from the extracted netlist one group of nets at a time, and the notch bench rerun at typical on each copy (the same layout, an intermediate step between the first cut and the fix).

| Capacitance removed | Notch depth |
|---|---|
| none | 34.5 dB |
| every wiring capacitor | 43.0 dB |
| follower nodes A, B, KN, KP, PIN, AS, X and Y | 42.7 dB |
| A alone | 38.4 dB |
| B alone | 37.0 dB |
| array gate lines GN, GP and their bits | 35.1 dB |
| FN and FP | 35.1 dB |
| OUT, the unit drains and the cascode gates | 35.2 dB |

The follower's inner nodes cost most. A and B are each driven by a single follower device, and every femtofarad there adds delay to one half of the class-AB output. Their tracks ran across the whole follower row, because the clamps and the bias device of B sat at its far end.

## Fix

The array units are drawn upright, which cuts each array row from 110 um to 45 um. Each net's trunk is placed where its tracks overlap instead of in a field at the edge, the code lines run left of the core, and the loop capacitors sit beside the rows of HN and HP. The follower row is grouped around A and B, whose tracks lie next to their devices with Y kept away from them, and the gaps between its wells are the least that the binding rule allows. The core's wiring is now 1066 fF (pex), A carries 6 fF and B 8 fF.

The figures below come from the notch and allpass benches at each corner (`--samples 0 -j 2`, with and without `--schematic`) on the layout of commit 4dbaa4c.

| Corner | Notch depth, extracted | Schematic | All-pass deviation, extracted | Schematic |
|---|---|---|---|---|
| typical | 38.2 dB | 40.4 dB | 1.07 dB | 0.94 dB |
| slow_cold | 50.0 dB | 45.8 dB | 0.86 dB | 0.73 dB |
| fast_hot | 34.2 dB | 35.9 dB | 1.23 dB | 1.09 dB |

Under mismatch the extracted core keeps less margin. Over the 30 samples at typical (`signoff sim signoff/zapnotch.toml notch --corner typical -j 2`), mean less three sigma is 21.0 dB on the extracted core against 26.6 dB on the schematic, whose run still had the earlier 13.3 fF island load at X. Two earlier states of the layout, before the follower tracks were reordered and before the islands were shrunk, gave 17.5 dB and 19.0 dB.

Note that at the time the isolated p-well of XMN1 sat on A, which was no port of zn_core, so its junction (7.6 fF) was not carried at the top cell. Added by hand to the extracted netlist, it lowered the typical depth from 38.2 dB to 35.9 dB.

## Redrawn for the delay-matched netlist

The core was redrawn for the netlist with rhigh bit resistors, cascoded loop sinks and the new loop devices. A, B and KP are now ports of zn_core, so the A island (7.6 fF) and the n-wells of MP1 on B (8.1 fF) and of XKP on KP (9.1 fF) are carried at the top cell with the X island and n-well; XFP has its bulk on VDD, so GP carries no well. The drawn core is 86.0 um by 332.4 um (28585 um2) with 1151 fF of wiring (pex figure of `signoff run signoff/zn_core.toml`, commit bf38f7e). The figures of the whole filter on this drawing are in the notes on the notch zero offset and on the notch depth under mismatch.
