# Notch zero below the pole frequency

## Symptom

The notch sat 1.3 to 1.9 % below the f_p that the bias setting reached, so the function rows, which had put their tone on the measured notch, read deeper than a tone on the fixed 1 MHz pilot would get. The notch bench (schematic, commit 68026f4) gave:

| Corner | f_p | notch | offset |
|---|---|---|---|
| typical | 0.99995 MHz | 0.98354 MHz | -1.64 % |
| slow_cold | 0.99987 MHz | 0.98678 MHz | -1.31 % |
| fast_hot | 0.99999 MHz | 0.98111 MHz | -1.89 % |

A zero offset of d costs a tone on f_p as much as an in-phase error of 2 Q d, so -1.6 % left about 23 dB at 1 MHz although the minimum was 38 to 45 dB deep.

## Cause

A delay of the array path (X current to OUT) that the output mirror path (S to OUT) does not share lowers the zero by about f_p B tau / (2 Q). The array path delay at 1 MHz was 21 ns at code 8 (phase of I(OUT)/I(X) in an exploration AC deck of zn_core alone, typical, 50 fF on each gate line), set by the 0.5 pF capacitors of the gate-line loops. A second run with those capacitors at a quarter (7.3 ns, but 6 dB of peaking) put the zero at +0.3 %. Between the two runs the zero moves by 0.14 % per ns at every corner, and the delay that puts it on f_p is about 12 ns at slow_cold, 9.6 ns at typical and 8.1 ns at fast_hot. It tracks the output mirror, whose currents come from the kit-resistor reference: that reference is low at slow_cold (high rhigh, 3.0 V) and high at fast_hot. A change of that resistor by 20 % alone moved the zero by 0.11 %.

## Fix

The array path delay is now matched to the output mirror path, about 10 ns at typical, in two parts.

- The gate-line loops are faster and contribute about 6 ns with little spread over the corners (see the design note on the gate-line loops).
- Each bit's gates sit behind its switch and an rhigh resistor sized for 4.3 ns of RC delay at typical, whatever the bit's weight. The switch widths scale with the weight, and the resistor lengths allow for the resistor's own capacitance. The rhigh delay is 39 % longer at slow_cold and 34 % shorter at fast_hot, which gives the tracking.

The delay at code 8 is then 11.4, 9.9 and 8.8 ns (slow_cold, typical, fast_hot, exploration AC deck) and equal within 0.1 ns for every bit. With minimum switches and equal resistance a bit, bit 0 had been 2 ns slower than bit 3.

The notch bench now prints the notch offset and fits a biquad zero pair to K(f) from 0.5 to 2 f_p at codes 7, 8 and 9 (schematic, the netlist of commit 26a5b62):

| Corner | notch offset | zero at 7, 8, 9 | depth | tone at 1 MHz (run bench) |
|---|---|---|---|---|
| typical | -0.07 % | -0.01, -0.06, -0.12 % | 43.1 dB | 41.9 dB |
| slow_cold | +0.07 % | +0.11, +0.07, +0.04 % | 42.4 dB | 42.5 dB |
| fast_hot | -0.10 % | -0.04, -0.10, -0.16 % | 38.5 dB | 37.8 dB |

The row notch_zero_offset holds the largest of the three zero offsets within 0.3 %. Note that the balance holds only for the output mirror it was matched to. A change of the output mirror path moves the zero by about 0.14 % per ns of its delay at f_p, and must be met by a change of XCHP and XCHN or of the bit resistors.

## On the drawn core, with the slower output mirror

Two changes then moved the balance. The output mirror went to 24 um by 6 um devices at 20 uA for matching, which slows the output mirror path, and the drawn gate lines add wire capacitance behind each bit resistor that does not scale with the bit's weight. On the extracted core with the new output stage, before any change of the resistors, the notch bench gave:

| Corner | notch offset | zero at 7, 8, 9 | depth |
|---|---|---|---|
| typical | +0.12 % | +0.06, +0.13, +0.05 % | 40.3 dB |
| slow_cold | +0.33 % | +0.21, +0.34, +0.27 % | 38.1 dB |
| fast_hot | +0.04 % | +0.02, +0.04, -0.04 % | 34.9 dB |

and the array path delay at 1 MHz (the barray_delay bench on the extracted core, typical) was 12.6, 11.5, 10.7, 10.3 and 10.5 ns for bits 0 to 4: 2.4 ns between bit 0 and bit 3, from the wiring of the low bits' gate lines behind their long resistors.

The fix sets each bit's resistor for the same delay on the extracted core, about 1.3 ns longer than before at typical, in two passes of the barray_delay bench: a first change from an estimate, then a secant step per bit. The lengths went from 101.8, 64.5, 36.1, 18.7 and 9.5 um (XRG0 to XRG4) to 89.6, 64.4, 41.2, 22.9 and 11.2 um, and the XRH lengths by the same factors. The delay is now 11.5 to 11.6 ns at typical, 14.1 to 14.2 ns at slow_cold and 9.4 to 9.5 ns at fast_hot for bits 0 to 4, and 11.4, 14.0 and 9.3 ns at code 7. The notch bench (extracted core, `--samples 0`) gives:

| Corner | notch offset | zero at 7, 8, 9 | depth |
|---|---|---|---|
| typical | -0.07 % | +0.02, -0.07, -0.13 % | 40.8 dB |
| slow_cold | +0.06 % | +0.15, +0.07, +0.03 % | 37.6 dB |
| fast_hot | -0.09 % | -0.01, -0.09, -0.16 % | 35.0 dB |

Note that the schematic of zn_core has no wire loads on the bit lines, so on the schematic the low bits are now a little faster than bit 3; the sign-off runs the extracted core.

The gate-line loops then needed larger capacitors on the extracted core (see the note on the gate-line loops), which added 0.6 ns, and the bit resistors were shortened by about 8.5 % to take it back: XRG0 to XRG4 are now 82.9, 58.9, 37.7, 20.9 and 10.2 um, XRH0 to XRH4 64.8, 42.2, 25.5, 13.9 and 6.7 um. barray_delay on the extraction gives 11.56 to 11.59 ns at typical, 14.00 to 14.06 ns at slow_cold and 9.57 to 9.67 ns at fast_hot for bits 0 to 4 and code 8. The notch bench (extracted core, `--samples 0`, the commit that made this change) gives:

| Corner | notch offset | zero at 7, 8, 9 | depth |
|---|---|---|---|
| typical | -0.08 % | +0.01, -0.08, -0.14 % | 40.6 dB |
| slow_cold | +0.09 % | +0.17, +0.09, +0.06 % | 37.9 dB |
| fast_hot | -0.13 % | -0.05, -0.13, -0.21 % | 35.0 dB |

At the crossings of the ranges, run on the earlier resistors, the zero leaves the window at slow_cold_3v6 (-0.37 % at code 9) and slow_hot_3v0 (+0.39 % at code 7), where the transistors and the resistors sit at different corners; both are listed as open.
