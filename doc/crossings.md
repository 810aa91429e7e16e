# Corner crossings

The sign-off runs every row at four corners (typical; slow at -20 C and at 85 C, 3.0 V, with the passives at their high extreme; fast, 85 C, 3.6 V with the passives at their low extreme). The six crossings below mix the extremes the other way. Slow silicon at 3.6 V and fast silicon at 3.0 V run at both temperatures, and slow, cold silicon and fast, hot silicon run with the MIM and resistors at their opposite extreme. Each block's shortest bench, the margin bench and the whole-filter notch and settle benches ran once at each of them. They are not every combination that the ranges allow, and one case outside them, fast silicon at -20 C and 3.6 V, is among the failing cases below.

Run: `make crossings JOBS=8` on commit 86ac508, whose circuits are those of the CI run of commit 936a51b, with the drawn zn_core extracted (capacitance only) and the other blocks from their schematics, bias set for 1 MHz and Q = 2 at each crossing as in the sign-off. Figures are printed by the benches named; nothing here gates CI.

| Crossing | process | VDD | temperature | resistors, MIM |
|---|---|---|---|---|
| slow_cold_3v6 | ss | 3.6 V | -20 C | wcs |
| fast_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| slow_hot_3v6 | ss | 3.6 V | 85 C | wcs |
| fast_cold_3v0 | ff | 3.0 V | -20 C | bcs |
| slow_passives_bcs | ss | 3.0 V | -20 C | bcs |
| fast_passives_wcs | ff | 3.6 V | 85 C | wcs |

## Whole filter

notch bench (code 8) and settle bench (2 uA at IN, code 8, OUT on the next-stage diode). Bold figures miss a limit of the sign-off's rows.

| Crossing | depth | zero at 7, 8, 9 | settle | wake_peak | wake_min | final I(OUT) |
|---|---|---|---|---|---|---|
| slow_cold_3v6 | 30.2 dB | -0.12, -0.22, -0.29 % | 2.98 us | 0.33 uA | 10.0 uA | 20.0 uA |
| fast_hot_3v0 | 26.6 dB | +0.21, +0.17, +0.13 % | 4.02 us | 1.15 uA | 10.4 uA | 20.8 uA |
| slow_hot_3v6 | 40.0 dB | **+0.74, +0.76, +0.81 %** | 4.80 us | 0.56 uA | 9.2 uA | 18.5 uA |
| fast_cold_3v0 | **25.0 dB** | **-0.47, -0.60, -0.74 %** | **5.07 us** | **5.87 uA** | 11.3 uA | 22.5 uA |
| slow_passives_bcs | **25.1 dB** | **-0.51, -0.65, -0.79 %** | **5.71 us** | **11.3 uA** | 13.2 uA | 26.4 uA |
| fast_passives_wcs | not read: the fit of the zero pair missed the response by 0.22 % of its peak | | **5.09 us** | 0.59 uA | 7.6 uA | 15.2 uA |

## Blocks

| Crossing | conv_rx gain, 15.9 kOhm | gain, 9.7 kOhm | X offset, 15.9 / 9.7 kOhm | delay | barray ratio, code 8, OUT 1 V | ota_ratio delay z, zc | output_ac Z_S at 4 MHz |
|---|---|---|---|---|---|---|---|
| slow_cold_3v6 | 0.9961 | 0.9957 | +29 / +15 mV | 2.53 ns | 0.9972 | 1.27, 1.30 ns | 959 Ohm |
| fast_hot_3v0 | 0.9950 | 0.9935 | -27 / -43 mV | 2.47 ns | 1.0001 | 1.40, 1.42 ns | 1292 Ohm |
| slow_hot_3v6 | 0.9958 | 0.9946 | -15 / -33 mV | 2.48 ns | 0.9973 | 1.51, 1.53 ns | 1445 Ohm |
| fast_cold_3v0 | 0.9956 | 0.9949 | +15 / +2 mV | 2.51 ns | 0.9980 | 1.17, 1.20 ns | 852 Ohm |
| slow_passives_bcs | 0.9955 | 0.9946 | +27 / +12 mV | 2.51 ns | 0.9971 | 1.20, 1.22 ns | 920 Ohm |
| fast_passives_wcs | 0.9958 | 0.9952 | -24 / -40 mV | 2.48 ns | 1.0002 | 1.48, 1.50 ns | 1349 Ohm |

bias_wake: VREF settles at 5/9 of VDD and S is held at VREF in power-down at every crossing, and the Rx bias after the wake window equals its final value.

## Least saturation margin of each block (margin bench)

At the 1 MHz setting, and the least over the 0.39, 1 and 1.64 MHz settings:

| Crossing | output | core | OTA | input | core, ends | OTA, ends |
|---|---|---|---|---|---|---|
| slow_cold_3v6 | 154 mV | 117 mV | 131 mV | 168 mV | 65 mV | 55 mV |
| fast_hot_3v0 | 56 mV | 120 mV | 142 mV | 213 mV | 62 mV | 58 mV |
| slow_hot_3v6 | 135 mV | 146 mV | 216 mV | 204 mV | 72 mV | 62 mV |
| fast_cold_3v0 | 104 mV | 103 mV | 128 mV | 176 mV | 68 mV | 67 mV |
| slow_passives_bcs | **-45 mV** | 95 mV | 111 mV | 187 mV | 56 mV | **46 mV** |
| fast_passives_wcs | 76 mV | 103 mV | 116 mV | 188 mV | **23 mV** | **8 mV** |

## Failing cases

Each is listed in the project's pending list under the key given.

- **Zero offset with temperature and the passives** (crossing_zero_offset). The zero sits +0.81 % from f_p at slow_hot_3v6, as at the sign-off's slow_hot, and -0.74 and -0.79 % at fast_cold_3v0 and slow_passives_bcs, where the mirror delay is shortest against the array path. At fast_passives_wcs the notch bench could not fit the zero pair.
- **Depth at fast, cold, 3.0 V and with low passives** (crossing_depth): 25.0 and 25.1 dB against 26 dB, with the zero that far off f_p.
- **Fast silicon at -20 C and 3.6 V** (crossing_depth, crossing_zero_offset). With the passives at their low extreme and the bias set for 1 MHz and Q = 2, this case misses the notch as fast_cold_3v0 does, with the zero below f_p by more than 0.3 %. The depth at the minimum sits at the 26 dB limit, and in the whole-circuit transient a tone on 1 MHz is rejected by less than 26 dB. It is outside the six crossings above, so the tables hold no figures for it.
- **Settle and the wake-up excursion** (crossing_settle): 5.07 to 5.71 us against 5 us at fast_cold_3v0, slow_passives_bcs and fast_passives_wcs, and wake_peak 5.87 and 11.3 uA against 5 uA at the first two, where the wake window ends before the loop has recovered.
- **Margins at the tuning ends** (crossing_margin): zn_core keeps 23 mV and zn_ota 8 mV at fast_passives_wcs, zn_ota 46 mV at slow_passives_bcs, against 50 mV; zn_output's output cascode is out of saturation at slow_passives_bcs (-45 mV).
