# zn_bias: the wake window

## Symptom

With the merged cells of commit daee164 the settle bench gave 4.26 us at typical, 5.65 us at slow_hot and 7.65 us at slow_cold, against 5 us. Probes of copies of the settle deck showed three separate disturbances of the loop, each of which rang down with the loop's time constant of about 0.65 us.

## Causes

- The Rx boost ran zn_core at three times its current. At slow_hot that moved the conveyor's offset by about 0.2 V, far more than the few mV a decade of the plan, so Z sat 0.23 V above X during the boost and C2 took about 4 pC that the loop had to return after it.
- The OTA's input pair takes about 0.15 pC into VREF as its tail comes up, 0.4 us after PD falls. On the 2 pF capacitor that is a 30 to 40 mV step, which the divider removes with a time constant of about 1.8 us. X follows VREF, and C1 and C2 carried a slow tail of tens of nA to the output.
- At slow_cold the weak diode divider carries about 10 pA at VREF, less than the leakage of the held nodes (about 35 pA), so VREF sat at 1.34 V in power-down instead of 1.67 V and then rose with the same 1.8 us time constant.
- Between PD falling and zn_output's follower taking S, Z and S float and rise to about 2.6 V. S holds about 3 pF of its own, so C2 took about 0.1 V and then more when the follower pulled S down to VREF.

## Fix

- The boost is gone. Its timer now sets a wake window, with WAKE high in power-down and for 0.9 to 1.4 us after PD falls, and the ramp that used to end the boost now ends the window.
- The VREF capacitor is left out during the window. VREF then takes a larger but short step from the OTA and is back within a few mV in about 0.3 us, before zn_core is up. The capacitor keeps its power-down level and is joined again when WAKE falls.
- A 10 um PMOS switch shorts C2 through the window and opens on the ramp, so Z and S move together while the blocks come up.
- In power-down the strong divider stays connected with nine 1 MOhm rhigh segments in series, four above and five below, which the supply switches short when awake. VREF then holds its ratio on about 0.3 uA at every temperature.

## What was tried

Copies of the settle deck with probes, zn_core extracted and the other blocks from their schematics, each run to 15 or 20 us and settled against its last value:

| version | slow_hot | slow_cold |
|---|---|---|
| commit daee164 (settle bench) | 5.65 us | 7.65 us |
| boost removed | 4.68 us | 7.32 us |
| boost removed, strong divider left on in power-down (trial only) | not run | 6.12 us |
| as above, VREF capacitor out during the window | 4.93 us | 5.45 us |
| boost removed, power-down extension, C2 shorted by a 10 um NMOS on WAKE | 5.01 us | timestep too small at 0.5 us |
| as above, VREF capacitor out during the window | 4.57 us | 4.34 us |
| as above, short opened on the ramp (kept) | 4.43 us | not run |
| as above, ramp four times slower | 4.50 us | not run |

The remaining disturbance is the C2 and C1 state at the end of the window. While C2 is shorted the loop settles with Z at S, but in operation Z sits 38 mV above S at slow_hot, and X sits 20 mV below its working level, so about 1 pC is left for the loop after the short opens.

## Results

Settle bench on commit 9f0907d (`signoff sim signoff/zapnotch.toml settle --samples 0`, zn_core extracted, the other blocks from their schematics):

| corner | settle | wake_peak | wake_min | final |
|---|---|---|---|---|
| typical | 3.21 us | 0.71 uA | 5.24 uA | 10.47 uA |
| slow_cold | 3.81 us | 0.45 uA | 5.12 uA | 10.24 uA |
| slow_hot | 4.43 us | 1.40 uA | 4.65 uA | 9.30 uA |
| fast_hot | 4.72 us | 1.79 uA | 5.22 uA | 10.45 uA |

The power-down current rises from 0.27 to 0.74 uA at fast_hot (pd bench, same commit), nearly all of it in the extended divider.
