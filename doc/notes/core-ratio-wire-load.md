# Array ratio read high by the X wire load

## Cause

The first barray_ratio deck placed the 0.2 pF wire estimate at X outside the current-sense source in series with C1. The conveyor drives both capacitors, so the array copied 1 % more current than the sense source saw, and the code-8 ratio read 1.007.

## Fix

The sense source now carries the current into C1 and into the wire estimate. The code-8 ratio reads 0.9970 at typical. The remaining -0.3 % comes from the finite gain of the gate-line loops at HP and HN.
