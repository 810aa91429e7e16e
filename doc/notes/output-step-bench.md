# Output step inside the whole filter

## Symptom

The output_step bench drove S from an ideal current source with a 5 ns edge, with Z on a controlled source, and the MIM model has no bottom-plate capacitance. With a 0.5 ns edge the overshoot rose from 8.3 % to 9.3 %, and with 0.2 pF more at S to 11.9 %, against the 15 % of the output_stability row, so the bench did not show the follower's real margin.

## Cause

The bench left out the OTA's zc output, the hold switch and C2's bottom plate, which all load S, and its edge was ten times slower than the follower's loop.

## Fix

The bench now steps the photodiode current by 0.5 uA with a 0.5 ns edge inside the whole filter at code 0, where OUT carries the output mirror's current alone, with the OTA, the hold switches, C2 and the next-stage diode in place. The bias currents are the typical 1 MHz setting at every corner, since the output stage does not depend on f_p. The top cell carries C2's bottom plate as an estimated 0.1 pF at S (CBS) until the capacitor is extracted.

The output_step bench (`signoff sim signoff/zapnotch.toml output_step --samples 0`, commit bf38f7e, drawn zn_core extracted, other blocks schematic) gives:

| corner | overshoot |
|---|---|
| typical | 0.40 % |
| slow_cold | 0.36 % |
| fast_hot | 0.43 % |

The edge that reaches S is set by the input stage's pole, about 30 ns from 10 % to 90 % of OUT. A scratch run of the same deck with the 0.5 ns step injected straight into S gave 2.2 % at typical (an earlier sizing of the mirror, schematic, not committed).
