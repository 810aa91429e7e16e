# zn_ota: z/zc mismatch

## Symptom

Over 30 mismatch samples at typical (ota_ratio bench, 251 uS), the z/zc ratio error has a sigma of 4.7 % and the gm of z a sigma of 7.9 %. The systematic ratio error is only -0.18 %.

## Cause

The mirror units were shrunk to 1 um by 0.45 um (NMOS) and 2 um by 0.4 um (PMOS) to meet the excess delay. Their threshold mismatch at that area, in moderate inversion, gives several percent of current error per unit.

## Status

This is not fixed. The z/zc ratio moves the notch frequency and the poles, not the notch depth, and the bench's own f_p correction takes up the gm spread. A larger unit with a higher overdrive would improve matching and keep the speed, but it costs headroom at ZC (0.8 V at slow_cold). That has not been simulated yet.
