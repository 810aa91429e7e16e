# Model: notch depth 18 dB too deep

## Symptom

The first model bench at typical (extracted zn_core) put f_p within 0.16 % of the transistors but predicted a notch depth of 58.7 dB against 40.6 dB, and a rejection on 1 MHz of 46.2 dB against 40.1 dB.

## Cause

Two block benches measured their terms under conditions that the filter does not have.

- The OTA bench drove its n input from a copy of VREF, so whatever moved VREF moved the n input too and left no trace in gm. In the filter VREF moves with X, by 0.6 % of V(X) at 1 MHz, through the input pair's gate capacitance into the 1 pF at VREF. The loop sees that as extra phase of gm (1.6 ns where the OTA alone has 0.7 ns), and the model had left it out.
- The array's output was taken as proportional to the X current alone. With X open the followers still carry the current of the core's own capacitance at X (about 27 fF), and the array mirrors it, so the array's output also follows V(Y).

A probe of the whole filter at 1 MHz (Z, X and S voltages, and the currents at S, X and both halves of OUT through 0 V sources, scratch deck) showed V(X) / V(Z) within 0.02 % of the model and the output mirror's gain exact, while the array's gain differed by 3 mrad of phase and the Z and S node sums by 1.2 %, which pointed at both.

## Fix

The OTA bench drives its n input from a plain source at the filter's X level, so that VREF stays the bias block's own. The core bench gives the array's output per volt at Y with X open, and the model adds B (g + s C) V(Z) to what the array mirrors; the same reading gives the core's own capacitance at X, which the fit of Z_X no longer has to trade against its inductive part. Each gain is taken at its size at 1 MHz and each delay from its phase there. With these, the model bench gives depths of 41.5, 37.8 and 35.4 dB against 40.6, 37.9 and 35.0 dB (typical, slow_cold, fast_hot) and f_p within 0.11 % (signoff sim of the model bench at the three corners on the netlists of commit dec31de).
