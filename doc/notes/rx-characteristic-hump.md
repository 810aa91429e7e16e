# Bias aim on a folded Rx characteristic

## Symptom

The tune bench failed at slow_cold at the 1.3 MHz target. The aim asked for 8.9 uA of IBRX where about 2 uA was right, f_p came out at 0.76 MHz with Q 1.14, and the third AC pass found no DC solution (tune bench, slow_cold, schematic, after the delay-matched core).

## Cause

Rx against IBRX is no longer monotonic. At slow_cold it falls to 6.85 kOhm at 4.9 uA, rises to 12.9 kOhm at 7.3 uA, where a device of the conveyor leaves saturation, and falls again to 4.3 kOhm at 40 uA. At typical it turns at 30 uA (3.8 kOhm). The aim interpolated over the whole sweep sorted by value, which mixes the two branches, so a target of 12 kOhm landed on the second one. Separately, a corrected bias could leave the nodeset of the first wake-up too far off for a DC solution.

## Fix

The aim uses only the branch up to the first rise of Rx by more than 0.5 % a step, and the tune bench prints that least Rx and its IBRX (rx_least_kohm, rx_least_ibrx_ua). An AC pass that finds no DC solution wakes the filter again at its bias once. The tune bench then passes at slow_cold (0.390 to 1.640 MHz, Q 2.007 to 2.052). The least Rx on the falling branch, 3.8 kOhm at typical and 6.8 kOhm at slow_cold, lies inside the 40 uA sweep, so it is the conveyor and not the bench that keeps the Q = 1 stretch target of 2.5 MHz (2.9 to 3.5 kOhm) out of reach.
