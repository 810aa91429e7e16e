# zn_output: standing source at OUT

## Symptom

The sign-off run of signoff/zapnotch.toml on commit a64a9cd (with the later mirror gate capacitor) gave out_current_min 0.41 uA at typical and 0.02 uA at slow_hot against 1 uA, and the all-pass THD fell to -25.3 dB at typical and -20.3 dB at slow_hot, because OUT was cut off at the peak of the thd bench's 11 uA input.

## Cause

The standing source at OUT had been cut from nine to seven units of the fixed reference for power. With the mirror's 20 uA standing current that leaves about 15 uA at OUT with no input, and the all-pass output at code 16 swings further than that at the input peak.

## Fix

Nine units again (45 uA nominal). The thd bench then gives iout_min 10.1 uA at typical and 8.1 uA at slow_hot, THD -25.5 and -28.1 dB (`signoff sim signoff/zapnotch.toml thd --corner typical,slow_hot --samples 0`, scratch copy of commit 8b7ff15 with the change). The active power rises by about 33 uW.
