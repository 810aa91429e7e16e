# zn_core: gate-line loops too lightly damped

## Symptom

The first delay-matched core (16 fF at HP and 38 fF at HN, NMOS units 1.2/7.2 um) put the notch zero within 0.15 % of f_p at every corner, but the core_loop step gave 26 % overshoot on GP and 41 % on GN at code 8, typical (schematic). The loop gain, taken as the voltage ratio across a source in series with the follower gate, had shown 60 to 70 degrees of phase margin.

## Cause

HP is a high-impedance node on both sides of that break (the integrating capacitance on one side, the follower gate on the other), so the voltage ratio is not the loop gain and overstated the margin. The loops crossed over near 60 MHz, close to the GP and FP poles. In the NMOS half the eight reference units of 1.2/7.2 um (25 fF each) and the array gates behind the bit resistors put the GN pole lowest, and at code 31 the array gates load GN most.

## Fix

The step response is now the design check. XCHP and XCHN are 45 fF, the NMOS units are 0.9/5.4 um (the same Vdsat, half the gate area), the followers run at 7 and 12 uA and the cascodes XCP and XCN at four bias copies. The worst overshoot is 11.6 % (GP) and 13.7 % (GN), both at code 31 at fast_hot. The bit delay had to grow from 3 to 4.3 ns to keep the array path delay, because slower loops alone would have lost the corner tracking. With the larger NMOS units, capacitors of 65 and 96 fF still gave 12.7 to 15.0 % on GN at typical and a 12.1 ns array path delay, enough to put the zero about 0.3 % below f_p. These figures come from exploration runs of the core_loop deck and the array delay deck on zn_core variants, schematic.

## On the extracted core

With the drawn core extracted and the bit resistors first balanced for it, the core_loop bench gave 17.5 to 18.6 % at fast_hot and up to 14.5 % at typical (`signoff sim signoff/zapnotch.toml core_loop`, commit bf38f7e), over the 15 % of the gate_loop rows. The deck still carried its estimated 50 fF on each gate line on top of the extracted wiring; without them it gave 15.7 % (GP) and 16.6 % (GN) at code 31 at fast_hot, still over. XCHP and XCHN went from 5.5 to 6.5 um square (45 to 63 fF), which gave 11.3 and 13.1 % at fast_hot on the same resistors, and added 0.6 ns to the array path delay at typical. The bit resistors were shortened by about 8.5 % to take that back (barray_delay on the extraction: 11.56 to 11.59 ns at typical for codes 1 to 16).
