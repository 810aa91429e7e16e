# zn_core: array ratio at code 8 short of 0.5 %

## Symptom

The block's own row array_ratio (array output current over the conveyor's X current at code 8, 1 kHz, OUT held at 1 V) reads 0.9947 at typical, 0.9950 at slow_cold and 0.9941 at fast_hot on the extracted core, against 0.995 to 1.005 (ratio bench of signoff/zn_core.toml, commit bf38f7e, and the same after the gate-line capacitors and bit resistors changed). The schematic gives 0.9955 (typical) and 0.9949 (fast_hot) in the same deck, and the barray_ratio cell bench shows the figure rising with the OUT voltage: 0.9943, 0.9955 and 0.9960 at 0.5, 1.0 and 1.5 V (typical, schematic).

## Cause, as far as it was run

The drawn wiring costs about 0.08 % at every corner. The rest is on the schematic too and depends on OUT's voltage, so part of it is the array's output conductance through its cascodes (rout 48 MOhm at code 8, typical) and part the finite DC gain of the gate-line loops, whose cascoded sinks were added because without them the ratio read 0.5 % lower. No run has yet separated the two.

## Fix

None yet. The row stays in the pending list with its figures. A gain error of 0.5 % alone would limit the notch to about 46 dB; it is part of the systematic in-phase error around which the mismatch samples spread.
