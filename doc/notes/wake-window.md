# zn_bias: the wake window

## Symptom

With the merged cells of commit daee164 the settle bench gave 4.26 us at typical, 5.65 us at slow_hot and 7.65 us at slow_cold, against 5 us. Probes of copies of the settle deck showed three separate disturbances of the loop, each of which rang down with the loop's time constant of about 0.65 us.

## Causes

- The Rx boost ran zn_core at three times its current. At slow_hot that moved the conveyor's offset by about 0.2 V, far more than the few mV a decade of the plan, so Z sat 0.23 V above X during the boost and C2 took about 4 pC that the loop had to return after it.
- The OTA's input pair takes about 0.15 pC into VREF as its tail comes up, 0.4 us after PD falls. On the 2 pF capacitor that is a 30 to 40 mV step, which the divider removes with a time constant of about 1.8 us. X follows VREF, and C1 and C2 carried a slow tail of tens of nA to the output.
- At slow_cold the weak diode divider carries about 10 pA at VREF, less than the leakage of the held nodes (about 35 pA), so VREF sat at 1.34 V in power-down instead of 1.67 V and then rose with the same 1.8 us time constant.
- Between PD falling and zn_output's follower taking S, Z and S float and rise to about 2.6 V. S holds about 3 pF of its own, so C2 took about 0.1 V and then more when the follower pulled S down to VREF.

## Fix

- The boost is gone. Its timer now sets a wake window, with WAKE high in power-down and for about 0.9 us after PD falls, and the ramp that used to end the boost now ends the window.
- The VREF capacitor is left out during the window. VREF then takes a larger but short step from the OTA and is back within a few mV in about 0.3 us, before zn_core is up. The capacitor keeps its power-down level and is joined again when WAKE falls.
- A 10 um PMOS switch shorts C2 through the window. Its gate follows a ramp on 2.4 pF, so C2 is let go over about 0.5 us and the loop takes up the last few tens of mV of C2 without ringing much.
- In power-down the strong divider stays connected with nine 1 MOhm rhigh segments in series, four above and five below, which the supply switches short when awake. VREF then holds its ratio on about 0.3 uA at every temperature.

## What was tried

Copies of the settle deck with probes, zn_core extracted and the other blocks from their schematics, each run to 13 to 20 us and settled against its last value:

| version | slow_hot | slow_cold | fast_hot |
|---|---|---|---|
| commit daee164 (settle bench) | 5.65 us | 7.65 us | not run |
| boost removed | 4.68 us | 7.32 us | not run |
| boost removed, strong divider left on in power-down (trial only) | not run | 6.12 us | not run |
| as above, VREF capacitor out during the window | 4.93 us | 5.45 us | not run |
| boost removed, power-down extension, C2 shorted by a 10 um NMOS on WAKE | 5.01 us | timestep too small 0.5 us after PD | not run |
| as above, VREF capacitor out during the window | 4.57 us | 4.34 us | not run |
| as above, short opened on a ramp of 1.2 pF, window 1 pF (commit 9f0907d) | 4.43 us | 3.81 us | 4.71 us |
| ramp on 4.7 pF, window 1 pF | 4.50 us | not run | not run |
| window 0.43 pF, ramp 1.2 pF | not run | not run | 4.30 us |
| window 0.66 pF, ramp 1.2 pF | 4.52 us | not run | 4.04 us |
| window 0.8 pF, ramp 1.2 pF | 4.62 us | not run | 4.52 us |
| window 1.5 pF, ramp 1.2 pF | not run | not run | 5.26 us |
| window 0.66 pF, ramp 4.7 pF | 4.12 us | not run | 4.38 us |
| window 0.66 pF, ramp 2.4 pF (kept) | 4.26 us | not run | 4.15 us |

A window that ends after zn_core is up lets the conveyor pull X about 20 mV below its working level while Z sits on S, and the release then rings. The window therefore ends about when zn_core comes up, and the slower ramp lets the loop follow C2 as the short opens. The figures move by up to 0.3 us for small changes, because the ringing crosses the 20 nA band at half-period steps of about 0.35 us.

## Results

Settle bench (`signoff sim signoff/zapnotch.toml settle --samples 0`, zn_core extracted, the other blocks from their schematics):

| corner | settle | wake_peak | wake_min | final | commit |
|---|---|---|---|---|---|
| typical | 4.26 us | 1.10 uA | 5.24 uA | 10.47 uA | daee164 |
| slow_cold | 7.65 us | 3.99 uA | 5.12 uA | 10.24 uA | daee164 |
| slow_hot | 5.65 us | 2.61 uA | 2.99 uA | 9.30 uA | daee164 |
| typical | 3.21 us | 0.71 uA | 5.24 uA | 10.47 uA | 9f0907d |
| slow_cold | 3.81 us | 0.45 uA | 5.12 uA | 10.24 uA | 9f0907d |
| slow_hot | 4.43 us | 1.40 uA | 4.65 uA | 9.30 uA | 9f0907d |
| fast_hot | 4.72 us | 1.79 uA | 5.22 uA | 10.45 uA | 9f0907d |
| typical | 3.85 us | 0.22 uA | 5.24 uA | 10.47 uA | 99710df |
| slow_cold | 4.32 us | 0.75 uA | 5.12 uA | 10.24 uA | 99710df |
| slow_hot | 4.26 us | 0.39 uA | 4.65 uA | 9.30 uA | 99710df |
| fast_hot | 4.50 us | 0.41 uA | 5.22 uA | 10.45 uA | 99710df |

At fast_hot the bench's waveform is that of the scratch copy within 0.3 nA, but its last peak outside the band is 20.1 nA against 19.8 nA, which moves the figure from 4.15 to 4.50 us.

The power-down current rises from 0.27 to 0.74 uA at fast_hot (pd bench, commit 9f0907d), nearly all of it in the extended divider.
