# Follower delay from a long output NMOS

## Cause

MN2 was first lengthened to l = 3 um to cut its gds. Its gate capacitance (about 30 fF) then loaded node B, which is driven only by 1/gm of MP1. The excess delay rose from 0.18 ns to 0.69 ns at typical, close to the 0.8 ns budget. The same capacitance fed X back into B and showed up as -26 fF at X.

## Fix

MN2 is w = 1.8 um, l = 1.5 um, which keeps W/L and the gm balance with MP2. The delay is 0.23 ns at typical (0.20 ns slow_cold, 0.25 ns fast_hot), and the capacitance added at X is 1.8 fF (3.1 fF and 0.6 fF). Note that a negative X capacitance offsets part of the delay error in the notch, so you must read the two figures together.
