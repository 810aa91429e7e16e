# Notch zero spread over the corners

## Symptom

With the present top cell, the notch zero sat well under f_p at every corner. The notch bench (`signoff sim signoff/zapnotch.toml notch --corner C --samples 0`, zn_core extracted) gave a worst zero offset of -0.977 % at typical on the core of commit abb3a3e, and -1.215 % at typical and -0.745 % at slow_hot on the core with the headroom changes (commit 1bbc225). The row notch_zero_offset allows 0.3 %.

## Cause

The array path is slower than the output mirror path that it must match. barray_delay on the extraction reads 13.95 to 14.16 ns at typical on commit abb3a3e and 14.09 to 14.69 ns on commit 1bbc225, where the larger NMOS units add about 0.5 ns. The zero moves about 0.15 % per ns of array delay at typical and at slow_hot.

The zero also differs between the corners by more than the window. At the same bit resistors the zero at code 8 is 0.6 to 0.7 % higher at slow_hot than at slow_cold. The array itself is slower at slow_hot (11.0 ns against 9.8 ns at slow_cold, barray_delay at a fixed 3.6 uA of IBRX), so the spread comes from the rest of the path and the bias that each corner aims for. The rhigh share of the delay cannot take it up, since rhigh is slower at cold (-2300 ppm/K), which works the wrong way.

## Runs

Zero offset at codes 7, 8 and 9 in percent, zn_core extracted, resistors scaled from the lengths of commit abb3a3e:

| Resistors | Commit | Corner | Zero at 7, 8, 9 | Depth |
|---|---|---|---|---|
| full | 1bbc225 | typical | -0.82, -1.05, -1.22 | 29.3 dB |
| full | 1bbc225 | slow_hot | -0.46, -0.64, -0.75 | 36.7 dB |
| half | (scratch) | typical | -0.37, -0.50, -0.61 | 28.7 dB |
| half | (scratch) | slow_hot | +0.03, -0.05, -0.09 | 35.6 dB |
| half | (scratch) | slow_cold | -0.56, -0.73, -0.86 | 30.7 dB |
| half | (scratch) | fast_hot | -0.12, -0.20, -0.29 | 26.3 dB |
| quarter | 5e2daed | typical | -0.11, -0.20, -0.27 | 29.1 dB |
| quarter | 5e2daed | slow_hot | +0.27, +0.24, +0.24 | 35.3 dB |
| quarter | 5e2daed | slow_cold | -0.25, -0.36, -0.45 | 30.4 dB |
| quarter | 5e2daed | fast_hot | +0.04, -0.02, -0.08 | 26.2 dB |
| 0.225 | ec4d48e | typical | -0.13, -0.21, -0.29 | 28.4 dB |
| 0.225 | ec4d48e | slow_hot | +0.29, +0.26, +0.26 | 35.2 dB |
| 0.225 | ec4d48e | slow_cold | -0.23, -0.34, -0.42 | 30.2 dB |
| 0.225 | ec4d48e | fast_hot | +0.04, -0.01, -0.07 | 26.1 dB |

The runs of commit b201542 (quarter lengths, with the VCN and XCN changes) gave -0.32 % at typical and +0.26 % at slow_hot, so the resistors went 10 % shorter, to 0.225 of their old lengths, which centres typical and slow_hot.

With the resistors at 0.225 the bits stay within 0.3 ns of each other at every corner (barray_delay on the extraction, commit ec4d48e, codes 1 to 16: 8.85 to 9.00 ns at typical, 9.38 to 9.61 ns at slow_cold, 10.79 to 11.07 ns at slow_hot, 8.49 to 8.80 ns at fast_hot).

## Loop capacitors

The gate-line loops then needed larger capacitors to stay under 15 % of overshoot at fast_hot (see the note on the NMOS gate line ringing), which added 4.7 ns of array delay at typical and 5.9 ns at slow_hot. With the resistors unchanged at 0.225, the notch bench (commit d41b098, zn_core extracted) gives:

| Corner | Zero at 7, 8, 9 | Depth |
|---|---|---|
| typical | -0.91, -1.10, -1.28 | 29.1 dB |
| slow_hot | -0.49, -0.62, -0.74 | 36.2 dB |
| slow_cold | -1.02, -1.23, -1.42 | 31.1 dB |
| fast_hot | -0.74, -0.90, -1.06 | 26.6 dB |

## Status

notch_zero_offset is missed at every corner (-1.42 % at slow_cold, -1.28 % at typical, -1.06 % at fast_hot, -0.74 % at slow_hot), about as on the core of commit abb3a3e (-0.98 % at typical). Only about 2 ns of delay remains in the bit resistors, so they cannot take the zero back. Two parts are open:

- The array path must be about 4.5 ns faster at typical with the loops still under 15 % of overshoot, which needs a higher GN pole (less gate and wire capacitance on GN, or more XFN current) rather than shorter resistors.
- Over the corners the zero spreads by about 0.6 % between slow_cold and slow_hot at equal resistors, which the core's delay cannot take up. The output mirror path and the core's loops must vary alike with temperature at the bias that each corner aims for.
