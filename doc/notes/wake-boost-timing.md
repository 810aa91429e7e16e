# zn_bias: boost length and a fast VREF divider at wake-up

## Symptom

After the NRX, VREF and NFIX changes the settle bench gives 4.28 us at typical but 6.4 us at slow_hot, with the output ringing after zn_output hands OUT over (wake_peak 6.7 uA at slow_hot). The cell before the changes gave 5.28 us at slow_hot.

## What was tried

| Version | settle, typical | settle, slow_hot |
|---|---|---|
| boost timer 1 pF, NRX units all on about 1.4 us after PD falls (kept) | 4.28 us | 6.41 us |
| boost timer 0.5 pF, about 0.9 us | 5.27 us | 6.64 us |
| timer 1 pF, plus a 0.09 MOhm VREF divider of the same ratio switched in while BOOST is high | 6.62 us | 7.87 us |

The shorter boost ends while the loop is still recovering from the drop of Z at wake-up, so the hand-over at OUT meets a larger error. The fast divider holds VREF through the wake-up kick, but its ratio differs from the slow divider's by a few millivolts, and at the end of the boost VREF steps by that much and moves back with the slow divider's 1.6 us time constant, which leaves a 30 nA tail at OUT.

All runs are `signoff sim signoff/zapnotch.toml settle --samples 0` with zn_core extracted and the other blocks from their schematics, commits 7928d0e and the two variants of it.

## Status

Not fixed. Probes of the settle deck at slow_hot show that Z and S still fall to about 0.4 V 0.3 us after PD falls, as they do in the cell before the changes, and that S is held at VREF (5/9 of VDD) in power-down while zn_output still servos it to its own VDD/2, which takes 0.17 V of step onto C2 at wake-up until zn_output takes VREF.

The boost has since been removed and its timer sets a wake window instead (see the note on the wake window). At slow_hot the boost moved the conveyor's offset by about 0.2 V, which was the larger part of the slow settling.
