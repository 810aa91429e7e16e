# Conveyor offset drift over corners

## Cause

Each branch of the translinear loop pairs an NMOS Vgs with a PMOS Vsg. The offset is Vsg(MP2) - Vgs(MN1), so it follows the difference of the NMOS and PMOS threshold and mobility drifts. At 15.9 kOhm the offset is -4.6 mV at typical, +29 mV at slow_cold and -45 mV at fast_hot, against a 20 mV budget. It also moves with the bias. At typical it is +14 mV at 40.8 kOhm and -25 mV at 9.7 kOhm.

## Status

This is not fixed. The offset only shifts the DC level of Z against VREF, so the small-signal rows are not affected, but the budget is missed at both extreme corners. The options are to match the inversion level and channel length of MN1 and MP2 so that their temperature slopes agree, or to trim the ratio of the two input follower currents.
