# Whole-filter DC solution

## Symptom

The first AC run of the whole filter stopped with "Transient op failed, timestep too small". Gmin and source stepping failed too, and several node voltages were nan. Later, with other bias currents or at slow_cold, the same happened to decks that had converged before, and once to the DC sweep that characterises the conveyor with zn_bias at typical.

## Cause

Many nodes have no DC path in one state or the other: the internal nodes of switched branches, the drains of the reference devices in power-down, the timer nodes of zn_bias, and the biquad loop itself, whose DC gain is high. ngspice then has no well-conditioned matrix to start from, and whether it finds a solution depends on the bias currents and the corner.

## Fix

- Every bench deck that the filter benches write sets `rshunt=1e12 gmin=1e-11 abstol=1e-12`. At the 1.65 V of Z and X the shunt is 1.6 nA, against microamperes of bias in the signal path. The hold divider in zn_bias carries about 15 nA at typical, so that the shunts do not set its taps (a 1 nA divider was pulled 0.5 V low).
- Before its AC passes, every filter bench wakes the filter in a 12 us transient at its bias currents and writes the node voltages with `wrnodev`. The AC decks start from them as a `.nodeset`, with a 100 GOhm shunt. With this, slow_cold converged where it had not.
