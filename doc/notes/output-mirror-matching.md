# zn_output: matching of the output mirror and the impedance at S

## Symptom

XMIN and XMOUT (48 um by 3 um at 10 uA) ran near weak inversion, with gm/Id of 12.9 at typical and 13.7 at slow_cold. The signal gain of zn_output had a sigma of 0.53 % at typical and 0.56 % at slow_cold over 30 seeds (the output_sigma deck run in a loop outside signoff on the old cell, schematic), against the 0.3 % of the block budget. It was the largest term behind the notch_depth_mismatch statistic.

## Cause

At a fixed area the current mismatch is gm/Id times the threshold mismatch, and the kit gives the HV NMOS 7 mV um of threshold mismatch per device.

## Fix

The mirror devices keep their 144 um2 as 24 um by 6 um (six fingers) and carry 20 uA, so gm/Id is 5.9 at typical and 6.2 at slow_cold. The standing sources into S and at OUT grew from eight to ten units to keep the follower at 30 uA and OUT at its old standing current. VBC now comes from a 0.8 um by 8 um diode at 2.5 uA, which leaves the mirror drains at least 70 mV above saturation with up to 14 uA into S at slow_cold.

Cell benches (schematic, `signoff sim benches/cells/cells.toml output_ac`, and output_sigma with `--samples 30`):

| figure | typical | slow_cold | fast_hot | budget |
|---|---|---|---|---|
| gain sigma, 30 samples | RESULT_SIG_T | RESULT_SIG_S | not run | 0.3 % |
| saturation margin, up to 14 uA into S | RESULT_M_T | RESULT_M_S | RESULT_M_F | 50 mV |
| current gain at 100 kHz | RESULT_G_T | RESULT_G_S | RESULT_G_F | within 0.3 % |
| -3 dB bandwidth | RESULT_B_T | RESULT_B_S | RESULT_B_F | 20 MHz |
| phase at 1 MHz | RESULT_P_T | RESULT_P_S | RESULT_P_F | |
| Z_S at 1 MHz | RESULT_Z1_T | RESULT_Z1_S | RESULT_Z1_F | |
| Z_S at 4 MHz | RESULT_Z4_T | RESULT_Z4_S | RESULT_Z4_F | 200 Ohm |

## Cost: the impedance at S

Below the loop's crossover Z_S is an inductance, L = C_G / (gm_F gm_IN), where C_G is the gate capacitance of the mirror and gm_F that of the follower. In series with C2 it makes C2 look larger by omega^2 L C2 at the pole frequency, which is an in-phase error of the notch and not only a shift of it. At 1 MHz, 150 Ohm of Z_S is 24 uH and 1.9 % of error. The devices at a higher overdrive raise C_G and lower gm_IN, so Z_S rose from 95 to 131 Ohm at 1 MHz (slow_cold) and the notch depth at slow_cold fell from 46.6 dB with the old devices in the new stage to RESULT_ND_S (notch bench, slow_cold). 18 um by 8 um devices at the same area gave 185 Ohm and 31.5 dB, and were left. Z_S stays above its budget of 200 Ohm at 4 MHz, since only a faster mirror or a larger gm_F lowers it: 30 uA more in the follower would cost 0.1 mW.

The same delay moved the notch from 1.6 % below f_p (old devices) to RESULT_NOFF below it at slow_cold, because the output mirror's pole now partly matches the array path's.
