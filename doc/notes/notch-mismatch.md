# Notch depth under mismatch

## Symptom

The first 30-sample run of the notch bench at typical gave depths from 29.8 to 58.0 dB, all above the 26 dB of the notch_depth row, but a mean less three sigma of 15.8 dB against the 20 dB of the notch_depth_mismatch row.

## Cause

The systematic in-phase error at code 8 is only about 1 % (38.6 dB), so the mismatch spreads the error on both sides of zero. A depth in dB is then widely spread (sigma 7.6 dB), and the statistic of the row punishes the deep samples as much as the shallow ones. The largest mismatch term that the bench could move was the output mirror, whose 24 um by 1.5 um devices in moderate inversion match to about 1 %.

## Fix

The input and output devices of the output mirror are 48 um by 3 um, four times the area at the same current density. The same run now gives 34.1 to 60.0 dB and a mean less three sigma of 22.2 dB (notch bench, 30 samples, typical, schematic). The OTA's copy mismatch (sigma 4.7 % in the ota_ratio cell bench) moves the notch frequency, which the notch bench follows, and not the depth.

## Samples at the nominal bias

A sample used to aim its own bias for f_p, which is a trim per die. Now every sample takes the pin currents that the nominal run at its corner reaches: the notch bench writes a copy of the sample's header with the plain kit sections in place of the `_mismatch` ones, runs the characterisation and AC correction on it, and then simulates the sample's own filter at that bias. A sample whose header has no plain counterpart aims from its own block characterisation with no AC correction. Every sample prints its f_p, Q, notch frequency and notch offset. Note that ngspice stopped the wake-up of one sample with "timestep too small" at a 5 ns step, so a failed wake-up is run again at 2 ns and then 1 ns.

The 30-sample run at typical (`signoff sim signoff/zapnotch.toml notch --corner typical -j 3`, schematic) gives:

| Core | depth, mean | sigma | mean less 3 sigma | range | f_p | notch offset, sigma |
|---|---|---|---|---|---|---|
| delay-matched (commit 26a5b62) | 43.8 dB | 8.1 dB | 19.6 dB | 32.4 to 62.9 dB | 0.926 to 1.076 MHz | 2.6 % |
| 0.5 pF loops (commit 68026f4) | 41.0 dB | 5.3 dB | 25.1 dB | 33.1 to 51.4 dB | 0.932 to 1.065 MHz | 2.5 % |

The row needs 20 dB and is missed with the delay-matched core. The shallowest samples are alike in both (32 to 33 dB), but the delay-matched core has a smaller systematic in-phase error (43 dB at the nominal minimum against 41 dB), so more samples cancel to 50 to 63 dB, and that spread in dB is what the statistic takes off. The random part is dominated by the output mirror. The array adds a ratio sigma of 0.29 % at code 8 (barray_sigma, 30 samples, typical), against 0.27 % before. The notch offset from the sample's own f_p (sigma 2.6 %) is the OTA's z and zc copy mismatch, and it moves the notch, not the depth.

## On the drawn core with the new output mirror

With the output mirror at 24 um by 6 um and 20 uA (see the note on the output mirror's matching), the drawn zn_core extracted and its bit resistors balanced for equal delay, the same run (`signoff sim signoff/zapnotch.toml notch --corner typical -j 4`, commit bf38f7e, zn_core extracted, the other blocks schematic) gives 34.7 to 63.7 dB over the 30 samples, sigma 7.4 dB and a mean less three sigma of 22.0 dB, which meets the 20 dB of the row. f_p spreads from 0.899 to 1.088 MHz (sigma 3.9 %) and Q from 1.87 to 2.23, since each sample keeps the nominal bias; the notch offset from each sample's own f_p has a sigma of 2.1 %. The output mirror's gain sigma is now 0.32 % (output_sigma, 30 samples, typical), against 0.53 % for the old devices.

After the gate-line loop capacitors were enlarged for the drawn core and the bit resistors shortened to match (see the note on the gate-line loops), the same run on the commit that made that change gives 35.1 to 69.0 dB, sigma 7.4 dB and a mean less three sigma of 21.3 dB; f_p spreads from 0.916 to 1.082 MHz. The row holds with 1.3 dB to spare, short of the 24 dB aimed at on the schematic; the output mirror (0.32 %) and the array halves (0.29 %) remain the largest terms.

## With the merged cells and the wake window

The 30-sample run at typical (`signoff sim signoff/zapnotch.toml notch --corner typical -j 2`, commit 7eaa1fe, zn_core extracted, the other blocks schematic) gives depths from 27.5 to 34.6 dB, sigma 1.72 dB and a mean less three sigma of 25.8 dB. The nominal depth at typical is 30.9 dB (31.0 dB on commit daee164, before the wake window), so the systematic in-phase error now sets the mean and the spread in dB is small. The output mirror's gain sigma is 0.263 % at typical and 0.288 % at slow_cold (output_sigma, 30 samples, same cells).
