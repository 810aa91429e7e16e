# zn_output: excursion of OUT at wake-up

## Symptom

In the settle bench (2 uA DC input, code 8, OUT on the next-stage diode), OUT rose 14.7, 22.7 and 21.2 uA above its final value after PD fell, at typical, slow_cold and fast_hot. At slow_cold it then fell to -0.23 uA after it had first reached half its final value, so the next stage turned off for a while. These figures are the wake_peak and wake_min measurements applied to the settle waveforms of commit 68026f4 (schematic).

## Cause

- VBF was pulled to VSS in power-down and came up from PB, after NFIX. When PD fell, XMFSW closed at once and XMF, fully on, joined S to the mirror gate line G. S, and Z with it through C2, fell by about 0.7 V within 10 ns.
- The follower's sink came up straight from NFIX, before VBF and before the standing source into S, and pulled S down a second time at about 0.1 us.
- S was held at VDD/3 in power-down but works at 1.18 to 1.46 V, so 4.4 to 9.8 pC had to pass through C2 at every wake-up.
- The standing source at OUT came up with PB, before the mirror that balances it.

## Fix

- S now works at VDD/2, the level at which zn_bias holds Z, X and S in power-down. A replica of the follower (one finger of XMF at a twelfth of its current) and a five-transistor servo set VBF so that the replica source sits at VH, the middle of a copy of the strong VREF divider. S sits 1 to 8 mV below VH at the three corners (output_ac cell bench).
- The follower is engaged by EN, which a timer on NFIX raises 0.24 to 0.64 us after PD falls, once VBF has settled. Until then the standing source into S and the follower's sink run into dump devices (XMSD, XMFD), XMFSW is open and G is held at VSS, so all three currents start together.
- From EN, a second ramp (TN) hands the standing current at OUT over from its dump device XMOD about 1 us later, and OUT is held at VSS until that ramp is down, so the start of the loop does not reach the next stage.

The settle bench then gave (`signoff sim signoff/zapnotch.toml settle --samples 0` at each corner, with the drawn zn_core extracted and the other blocks from their schematics, commit bf38f7e):

| corner | wake_peak | wake_min | settle | final |
|---|---|---|---|---|
| typical | 0.78 uA | 12.2 uA | 4.26 us | 24.3 uA |
| slow_cold | 0.13 uA | 7.1 uA | 4.22 us | 14.2 uA |
| fast_hot | 0.88 uA | 21.9 uA | 3.93 us | 43.7 uA |

## Attempts that did not stay

- A hold switch from S to VH until EN let the Z excursion drag VH, the servo's reference, from 1.65 V down to 0.3 V and back up to 1.84 V, so it was taken out.
- A ready flag from the servo (the VH side of its pair carrying more than a quarter of the tail) raised EN as soon as VBF had settled, 0.21 to 0.46 us after PD fell. With it, and with the timers pulled up through weak PMOS devices, the operating point of the whole filter with PD low stopped converging in the power and thd benches (see the note on the DC solution of the output stage). The timers now discharge from VDD, so that the state that the gmin steps pass through is the awake one.
- A standing source at OUT that was handed over at EN, with no delay, left OUT 2.2 uA above its final value at typical and 5.7 uA at fast_hot, because the loop was still ringing from the start of the input stage.

## What remains

zn_input holds IN at VSS in power-down, so at wake-up its common-gate device charges the photodiode capacitance (about 4 pC) out of Z, and Z falls by about 1.3 V at 0.1 us after PD falls. The hand-over of OUT hides this from the next stage, but it still sets the ringing of the loop and with it the settle time. A scratch copy of zn_input with a switched diode on IN in power-down (not committed) lowered wake_peak from 6.8 to 3.9 uA at typical on a version of this stage without the delayed hand-over.
