# zn_output: ringing of the flipped follower

## Symptom

The output_step bench (0.5 uA step into S, typical) first showed 90 % overshoot with S on 20 pF to a fixed Z, and 49 % with C2 to a floating Z, against the 15 % of the output_stability row.

## Cause

The follower loop has two poles of similar frequency, at G (the gates of the input and output mirror devices, about 0.15 pF) and at S. With gm of the input device near 150 uS the loop crossed over at about 160 MHz, where the pole at S (follower at 10 uA) left under 30 degrees of phase margin.

## Fix

A 0.4 pF cap_cmim at G makes it the dominant pole, and the follower runs at 20 uA (48 um wide) so that the pole at S moves up. The overshoot is now 13.4 % at typical. The cost is Z_S, which rose from 280 Ohm to 385 Ohm at 4 MHz (output_ac cell bench), above the 200 Ohm of the block budget. It moves the notch frequency, not the depth, and the all-pass row keeps its margin.

Later the input and output devices of the mirror grew from 24 um by 1.5 um to 48 um by 3 um, because the notch depth under mismatch missed its row (mean less three sigma 15.8 dB over 30 samples, against 20 dB). Their gate capacitance now makes the dominant pole at G, so the 0.4 pF capacitor was taken out. The overshoot is 9.7 % and Z_S 550 Ohm at 4 MHz (output_step and output_ac, typical), and the mismatch row reads 22.2 dB.
