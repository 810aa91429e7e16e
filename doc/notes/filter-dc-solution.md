# Whole-filter DC solution

## Symptom

The first AC run of the whole filter stopped with "Transient op failed, timestep too small". Gmin and source stepping failed too, and several node voltages were nan.

## Cause

Many nodes have no DC path in one state or the other: the internal nodes of switched branches, the drains of the reference devices in power-down, and the biquad loop itself, whose DC gain is high. ngspice then has no well-conditioned matrix to start from.

## Fix

Every whole-filter deck sets `rshunt=1e12`, which puts 1 TOhm from each node to ground. At the 1.65 V of Z and X that is 1.6 nA, against microamperes of bias in the signal path. The hold divider in zn_bias was sized to carry about 15 nA at typical, so that the shunts do not set its taps (a 1 nA divider was pulled 0.5 V low).
