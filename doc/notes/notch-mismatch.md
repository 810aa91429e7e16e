# Notch depth under mismatch

## Symptom

The first 30-sample run of the notch bench at typical gave depths from 29.8 to 58.0 dB, all above the 26 dB of the notch_depth row, but a mean less three sigma of 15.8 dB against the 20 dB of the notch_depth_mismatch row.

## Cause

The systematic in-phase error at code 8 is only about 1 % (38.6 dB), so the mismatch spreads the error on both sides of zero. A depth in dB is then widely spread (sigma 7.6 dB), and the statistic of the row punishes the deep samples as much as the shallow ones. The largest mismatch term that the bench could move was the output mirror, whose 24 um by 1.5 um devices in moderate inversion match to about 1 %.

## Fix

The input and output devices of the output mirror are 48 um by 3 um, four times the area at the same current density. The same run now gives 34.1 to 60.0 dB and a mean less three sigma of 22.2 dB (notch bench, 30 samples, typical, schematic). The OTA's copy mismatch (sigma 4.7 % in the ota_ratio cell bench) moves the notch frequency, which the notch bench follows, and not the depth.
