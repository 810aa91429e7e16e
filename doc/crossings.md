# Crossings of the ranges

The sign-off runs every row at three corners (typical; slow, -20 C, 3.0 V with the passives at their high extreme; fast, 85 C, 3.6 V with the passives at their low extreme). The crossings below mix the extremes the other way: the design plan names slow at 85 C, fast at -20 C and 3.0 V, and the MIM and resistors at their opposite extreme. Each block's shortest bench, the margin bench and the whole-filter notch and settle benches ran once at each crossing.

Run: `make crossings JOBS=3` on the netlists of commit 5c30ffc, with the drawn zn_core extracted (capacitance only) and the other blocks from their schematics, bias set for 1 MHz and Q = 2 at each crossing as in the sign-off. Figures are printed by the benches named; nothing here gates CI. The ota_ratio bench of that commit measures at the filter's operating point, with Z sinking the 2 uA DC input, so its delays read a little longer than in earlier runs.

| Crossing | process | VDD | temperature | resistors, MIM |
|---|---|---|---|---|
| slow_cold_3v6 | ss | 3.6 V | -20 C | wcs |
| fast_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| slow_hot_3v0 | ss | 3.0 V | 85 C | wcs |
| fast_cold_3v0 | ff | 3.0 V | -20 C | bcs |
| slow_passives_bcs | ss | 3.0 V | -20 C | bcs |
| fast_passives_wcs | ff | 3.6 V | 85 C | wcs |

## Whole filter

notch bench (code 8; the row notch_zero_offset holds the zero within 0.3 % of f_p at codes 7, 8 and 9) and settle bench (2 uA at IN, code 8, OUT on the next-stage diode):

| Crossing | f_p | depth | notch offset | zero at 7, 8, 9 | settle | wake_peak | wake_min | final I(OUT) |
|---|---|---|---|---|---|---|---|---|
| slow_cold_3v6 | 0.9999 MHz | 56.5 dB | -0.27 % | -0.14, -0.27, **-0.34** % | 4.55 us | 0.40 uA | 9.3 uA | 18.5 uA |
| fast_hot_3v0 | 0.9999 MHz | 35.6 dB | +0.08 % | +0.14, +0.08, +0.03 % | 4.08 us | 1.25 uA | 17.2 uA | 34.5 uA |
| slow_hot_3v0 | 0.9996 MHz | 30.9 dB | +0.36 % | **+0.39, +0.37, +0.37** % | **5.28 us** | 0.87 uA | 9.7 uA | 19.4 uA |
| fast_cold_3v0 | 1.0000 MHz | 32.9 dB | -0.11 % | -0.02, -0.11, -0.18 % | 2.07 us | 0.02 uA | 13.0 uA | 26.0 uA |
| slow_passives_bcs | 0.9999 MHz | 35.7 dB | +0.07 % | +0.14, +0.08, +0.02 % | 3.92 us | 0.50 uA | 12.3 uA | 24.6 uA |
| fast_passives_wcs | 0.9999 MHz | 49.6 dB | -0.07 % | +0.03, -0.07, -0.11 % | 4.95 us | 0.57 uA | 13.0 uA | 26.0 uA |

Against the sign-off's limits: the notch depth (26 dB), the wake rows (5 uA, 1 uA) and the all-corner figures hold at every crossing. Marked in bold: the zero offset leaves 0.3 % at slow_cold_3v6 (code 9, -0.34 %) and slow_hot_3v0 (codes 7 to 9), and the settle time at slow_hot_3v0 is 5.28 us against 5 us.

## Blocks

| Crossing | conv_rx gain, 15.9 kOhm | gain, 9.7 kOhm | X offset | delay | supply | barray ratio, code 8, OUT 1 V | array pole | ota_ratio delay z, zc | input_ac f_3dB | output_ac Z_S at 4 MHz | output_ac margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_3v6 | 0.9942 | 0.9882 | +42 mV | 0.90 ns | 47.1 uA | 0.9957 | 17.5 MHz | 0.64, 0.68 ns | 25.6 MHz | 512 Ohm | 71 mV |
| fast_hot_3v0 | 0.9918 | 0.9653 | -40 mV | 1.00 ns | 58.8 uA | 0.9935 | 42.5 MHz | **0.81, 0.84 ns** | 20.4 MHz | 743 Ohm | 78 mV |
| slow_hot_3v0 | 0.9906 | **0.8164** | -33 mV | 1.02 ns | 64.4 uA | 0.9904 | 22.4 MHz | **0.83, 0.86 ns** | 19.7 MHz | 782 Ohm | 87 mV |
| fast_cold_3v0 | 0.9933 | 0.9912 | +25 mV | 0.91 ns | 44.0 uA | 0.9964 | 33.0 MHz | 0.64, 0.67 ns | 26.2 MHz | 500 Ohm | 64 mV |
| slow_passives_bcs | 0.9930 | 0.9846 | +37 mV | 0.90 ns | 48.2 uA | 0.9950 | 32.2 MHz | 0.66, 0.69 ns | 25.2 MHz | 530 Ohm | 71 mV |
| fast_passives_wcs | 0.9933 | 0.9727 | -35 mV | 1.01 ns | 57.8 uA | 0.9941 | 23.6 MHz | 0.79, **0.82 ns** | 20.6 MHz | 725 Ohm | 78 mV |

bias_wake: VREF settles within 0.3 mV of VDD/2 and S is held at VDD/2 in power-down at every crossing; the boosted Rx bias (17.3 to 18.8 uA) falls back to 6.3 to 6.6 uA.

## Least saturation margin of each block (margin bench)

At the 1 MHz setting, and the least over the 0.39, 1 and 1.64 MHz settings:

| Crossing | output | core | OTA | input | bias | core, ends | OTA, ends |
|---|---|---|---|---|---|---|---|
| slow_cold_3v6 | 113 mV | 55 mV | 103 mV | 141 mV | 624 mV | 4 mV | 39 mV |
| fast_hot_3v0 | 144 mV | 38 mV | 120 mV | 226 mV | 370 mV | **-178 mV** | 17 mV |
| slow_hot_3v0 | not run: the bias setting for 1.64 MHz ended at 0.797 MHz after two corrections, so the bench stopped | | | | | | |
| fast_cold_3v0 | 134 mV | 32 mV | 105 mV | 166 mV | 517 mV | -9 mV | 53 mV |
| slow_passives_bcs | 140 mV | 36 mV | 88 mV | 162 mV | 613 mV | **-217 mV** | 32 mV |
| fast_passives_wcs | 156 mV | 64 mV | 87 mV | 194 mV | 423 mV | -53 mV | **-43 mV** |

## Failing cases

Each is listed in the project's pending list under the key given.

- **slow_hot_3v0, the 1.64 MHz setting** (crossing_slow_hot_tuning). The conveyor's follower gain at 9.7 kOhm falls to 0.816 (conv_rx), and the whole filter cannot be biased to 1.64 MHz. An operating point of zn_core alone at that crossing with 3.57 uA into NRX and Y at 1.5 V (a scratch deck, schematic, not committed) shows why: MN1's Vgs reaches 1.25 V, so A sits at 0.25 V and the sink cascode XAC has 0.10 V across it, and XHPC 0.015 V. The sink stack under A needs about 0.4 V. Mending it needs a lower Vgs of MN1 at high current (a wider device, which moves the X offset and the translinear balance) or a sink that needs less headroom; not done.
- **zero offset at slow_hot_3v0 and slow_cold_3v6** (crossing_zero_offset). The array path delay is matched to the output mirror path through the rhigh share of the bit delay, which follows the resistor corner; at slow_hot_3v0 the transistors are slow while the output mirror's reference resistor is at its high extreme, and at slow_cold_3v6 the higher supply speeds the output mirror. The depth stays at 30.8 dB or more.
- **settle at slow_hot_3v0** (crossing_settle): 5.28 us against 5 us.
- **OTA excess delay** (budget row budget_ota_delay): with Z sinking the 2 uA DC input, zc's excess delay passes the plan's 0.8 ns at fast_hot_3v0, slow_hot_3v0 and fast_passives_wcs (up to 0.86 ns). The notch depth and zero offset there are in the table above.
- **margins at the tuning ends** (budget rows in the pending list): the core's loop devices lose saturation at the 0.39 MHz or 1.64 MHz setting at fast_hot_3v0, slow_passives_bcs and fast_passives_wcs, and the OTA at fast_passives_wcs.
