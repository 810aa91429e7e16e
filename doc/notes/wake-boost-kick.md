# Settling after wake-up: the Rx boost

## Symptom

The settle bench (2 uA DC, code 8) first gave 5.09 us at typical against the 5 us of the settle row. The output had settled to within 100 nA by 2.3 us after PD fell, and then jumped by 2.4 uA at 2.5 us. Once that was mended, slow_cold gave 5.29 us.

## Causes

- The boost of the Rx bias ended about 2.4 us after PD fell, and the pull-up on the boost devices' gate line, with 0.15 pF, ended it within a fraction of the loop's 0.64 us time constant. The conveyor's offset moves with its bias current, so the end of the boost is a step into a loop with Q = 2, which then needs 2.5 us to ring down to 20 nA.
- The ramp capacitor then sat on the boost devices' gate line, which is joined to the PMOS line PRX during the boost. At slow_cold the 1 uA of the Rx input had to pull that capacitor down at wake-up, so the conveyor's bias came up about 0.5 us late while the OTA and the output stage already drove Z and S.

## Fix

The boost devices' gates now sit on PRX, and a PMOS switch in their common source ends the boost. The switch gate is pulled low at once by BOOST and let up by a weak pull-up into 1.2 pF, which no longer loads PRX. The boost timer ends the boost about 0.9 us after PD falls. The settle bench, or the same deck cut to 20 us, gave for the versions tried (schematic):

| version | typical | slow_cold |
|---|---|---|
| boost to 2.4 us, ramp on the gate line, 0.15 pF | 5.09 us | not run |
| boost to 1.2 us, ramp on the gate line, 0.6 pF | 4.27 us | 5.29 us |
| boost to 1.2 us, source switch, 0.6 pF | 4.35 us | 5.08 us |
| boost to 1.2 us, source switch, 1.2 pF | 4.68 us | 5.39 us |
| boost to 0.9 us, source switch, 1.2 pF (kept) | 4.18 us | 4.81 us |
| no boost | 5.52 us | not run |
