# zn_output: matching of the output mirror and the impedance at S

## Symptom

XMIN and XMOUT (48 um by 3 um at 10 uA) ran near weak inversion, with gm/Id of 12.9 at typical and 13.7 at slow_cold. The signal gain of zn_output had a sigma of 0.53 % at typical and 0.56 % at slow_cold over 30 seeds (the output_sigma deck run in a loop outside signoff on the old cell, schematic), against the 0.3 % of the block budget. It was the largest term behind the notch_depth_mismatch statistic.

## Cause

At a fixed area the current mismatch is gm/Id times the threshold mismatch, and the kit gives the HV NMOS 7 mV um of threshold mismatch per device.

## Fix

The mirror devices keep their 144 um2 as 24 um by 6 um (two fingers) and carry 20 uA, so gm/Id is 5.9 at typical and 6.2 at slow_cold. The standing sources into S and at OUT grew from eight to ten units to keep the follower at 30 uA and OUT at its old standing current. VBC now comes from a 0.8 um by 8 um diode at 2.5 uA, which leaves the mirror drains at least 70 mV above saturation with up to 14 uA into S at slow_cold.

Cell benches (schematic, `signoff sim benches/cells/cells.toml output_ac`, and output_sigma with `--samples 30`, commit bf38f7e):

| figure | typical | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| gain sigma, 30 samples | 0.32 % | 0.35 % | not run | 0.3 % |
| saturation margin, up to 14 uA into S | 73.5 mV | 70.8 mV | 78.2 mV | 50 mV |
| current gain at 100 kHz | 0.9992 | 0.9994 | 0.9990 | within 0.3 % |
| -3 dB bandwidth | 40.2 MHz | 43.0 MHz | 36.6 MHz | 20 MHz |
| phase at 1 MHz | -2.57 degrees | -2.40 degrees | -2.84 degrees | |
| Z_S at 1 MHz | 153 Ohm | 138 Ohm | 183 Ohm | |
| Z_S at 4 MHz | 601 Ohm | 532 Ohm | 724 Ohm | 200 Ohm |

The gain sigma fell from 0.53 to 0.32 % at typical but stays above the 0.3 % of the block budget, which is listed as open; the notch_depth_mismatch row holds.

## Cost: the impedance at S

Below the loop's crossover Z_S is an inductance, L = C_G / (gm_F gm_IN), where C_G is the gate capacitance of the mirror and gm_F that of the follower. In series with C2 it makes C2 look larger by omega^2 L C2 at the pole frequency, which is an in-phase error of the notch and not only a shift of it. At 1 MHz, 150 Ohm of Z_S is 24 uH and 1.9 % of error. The devices at a higher overdrive raise C_G and lower gm_IN, so Z_S rose from 95 to 131 Ohm at 1 MHz (slow_cold) and the notch depth at slow_cold fell from 46.6 dB with the old devices in the new stage (schematic core); with the drawn core extracted and its bit resistors re-balanced it is 37.6 dB (notch bench, slow_cold). 18 um by 8 um devices at the same area gave 185 Ohm and 31.5 dB, and were left. Z_S stays above its budget of 200 Ohm at 4 MHz, since only a faster mirror or a larger gm_F lowers it: 30 uA more in the follower would cost 0.1 mW.

The larger devices also slow the output mirror path. On the extracted core this put the zero 0.33 % above f_p at slow_cold (zero_worst_pct of the notch bench), outside the 0.3 % of the notch_zero_offset row, so the bit resistors of zn_core were lengthened to match the array path to it (see the note on the notch zero offset); the zero then sits within 0.21 % of f_p at codes 7, 8 and 9 at every corner.
