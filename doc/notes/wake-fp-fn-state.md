# zn_core: FP and FN at wake-up

## Symptom

In power-down every device on FP and FN is off, so their level is set by leakage alone, and the design review asked whether the wake-up depends on it. Copies of the settle deck at slow_hot (2 uA DC input, code 8, zn_core extracted, the other blocks from their schematics, run to 15 or 20 us and settled against the last value) gave:

| FP and FN at the start of power-down | cells | FP, FN 0.1 us before PD falls | settle |
|---|---|---|---|
| left to leakage | commit daee164 | 2.99 V, 0.02 V | 5.65 us |
| VDD and VSS by .ic | commit daee164 | 2.99 V, 0.00 V | 5.65 us |
| VSS and VDD by .ic | commit daee164 | 1.57 V, 2.40 V | 6.51 us |
| left to leakage | commit 99710df | 3.00 V, 0.02 V | 4.26 us |
| 2.33 V and 0.56 V by .ic, their working levels | commit 99710df | as left to leakage | 4.26 us |
| VSS and VDD by .ic | commit 99710df | 1.56 V, 2.39 V | 7.13 us |
| VSS and VDD by .ic, with the two clamps below | commit 99710df | 3.00 V, 0.00 V | 7.13 us |

## Cause

Leakage pulls FP towards VDD (the off PMOS units) and FN towards VSS (the off NMOS units), which is also where they start after a power-down that follows operation, since their working levels relax the same way. From there the wake-up does not depend on them. Started at the opposite rails, FP and FN pull X to about 1.97 V through the followers' leakage while the operating point is solved, and X pulls VREF and Z with it through the holds. The power-down divider then needs tens of us to bring them back, so the loop starts 0.3 V from its working point. The run with the clamps shows that this displacement, and not FP or FN at PD falling, sets the longer settling.

## Status

The opposite-rail state is not reached from leakage or from operation, so the wake-up is independent of FP and FN over the states they can take. Two clamps would hold them where leakage already puts them, at about 1 fF each, and would remove the question for silicon leakage that differs from the models:

```
XZ12 FP PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ13 FN PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
```
