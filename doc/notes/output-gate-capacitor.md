# zn_output: mirror gate capacitor for the zero and the depth

## Symptom

With the gate-line loop capacitors of zn_core enlarged for the loop's overshoot (XCHP 294 fF, XCHN 486 fF), the array path is about 4.7 ns slower at typical, and the notch zero sat 1.04 % below f_p at typical and 0.87 % at fast_hot, with 24.7 dB of depth at fast_hot (notch bench, commit a64a9cd, zn_core extracted). The resistors on the bits were already at a quarter of their first lengths, so the array path cannot be made faster by them.

## Cause

The zero sits where the array path and the output mirror path have equal delay, about 0.15 to 0.19 % of f_p per ns of difference. The depth is set by the excess phase of the conveyor's followers and the OTA's zc copy against the inductive part of Z_S, the impedance at S. The model (block terms of the terms bench at typical and fast_hot, commit 4efb4ab) gives 29.7 and 26.7 dB, rising to 33.5 and 29.6 dB with half as much again of that inductance, while R_S hardly matters.

## What was tried

| Change in zn_output | notch depth, typical / fast_hot | zero, worst code, typical / slow_cold / slow_hot / fast_hot | settle, slow_hot |
|---|---|---|---|
| none (commit a64a9cd) | 27.2 / 24.7 dB | -1.04 / not run / not run / -0.87 % (offset at code 8) | not run |
| follower XMF 8 by 0.5 um in place of 48 by 0.5 um (on commit 4efb4ab) | 29.3 / 26.4 dB | +0.12 / -0.11 / +0.67 / +0.25 % | 5.83 us |
| XMF 24 by 0.5 um (on commit 4efb4ab) | 27.0 / 24.6 dB | offsets -0.12 / -0.27 / +0.33 / +0.04 % at code 8 | not kept |
| 0.43 pF from G to VSS (on commit a64a9cd) | 28.7 / 25.8 dB | -0.25 / -0.41 / +0.64 / -0.11 % | not run |
| 0.6 pF from G to VSS (on commit a64a9cd) | 29.5 / 26.2 dB | +0.21 / +0.09 / +1.08 / +0.30 %, and the fit of the zero pair fails at slow_hot | not run |
| 0.49 pF from G to VSS (on commit d1ffc65) | 29.0 / 25.99 dB | -0.13 / -0.29 / +0.81 / +0.11 % | not run |
| 0.52 pF from G to VSS (on commit d1ffc65, kept) | see the sign-off / 26.08 dB | slow_hot +0.92 %, fast_hot +0.16 % | see the sign-off |

A narrower follower raises the inductive part of Z_S without moving the mirror delay, but it lets S move at wake-up (wake_peak 4.4 uA, settle 5.83 us at slow_hot). A capacitor on the mirror gate raises both the mirror delay and the inductance, so it brings the zero up to the slower array path and adds depth at the same time.

All runs are `signoff sim signoff/zapnotch.toml notch` (and settle) with `--samples 0`, zn_core extracted, on scratch copies of the named commits.

## Status

Kept at 0.52 pF, the least that holds 26 dB of depth at fast_hot. The zero then sits within 0.3 % at typical, slow_cold and fast_hot, but 0.92 % above f_p at slow_hot; at 0.6 pF it moved to 1.08 % there and the notch bench's fit of the zero pair failed. The spread of about 1 % between slow_cold and slow_hot comes from the mirror delay, C/gm of the mirror device, growing with temperature while the array path's does not in the same way. It is not fixed: the delay of one path has to follow the other over temperature, for example by a capacitor at G that a resistor of the array's kind isolates, or a mirror bias with a temperature term.
