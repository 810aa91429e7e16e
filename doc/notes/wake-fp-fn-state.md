# zn_core: FP and FN at wake-up

## Symptom

In power-down every device on FP and FN is off, so their level is set by leakage alone. The wake-up of the filter depends on that level. Copies of the settle deck at slow_hot (2 uA DC input, code 8, zn_core extracted, the other blocks from their schematics at commit daee164, run to 20 us and settled against the value at 20 us) gave:

| FP and FN in power-down | FP | FN | settle |
|---|---|---|---|
| left to leakage | 2.99 V | 0.02 V | 5.65 us |
| started at the rails by .ic | VDD | VSS | 5.65 us |
| started at the opposite rails by .ic | VSS | VDD | 6.51 us |

With FP at VSS and FN at VDD, X rises to 1.99 V and VREF to 1.90 V 0.5 us after PD falls, and the loop starts about 0.3 V from its working point.

## Cause

The simulator's leakage happens to park FP near VDD and FN near VSS, which is the benign state. Nothing in the cell holds them there, so after a power-down that follows operation (FP near 2.33 V, FN near 0.56 V at slow_hot) or at another temperature their level at wake-up is not defined.

## Fix asked for in zn_core

Two power-down clamps, sized as the others in zn_core:

```
XZ12 FP PDB VDD VDD sg13_hv_pmos w=0.5u l=0.5u $ minimum size, carries no DC current
XZ13 FN PD VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum size, carries no DC current
```

Each adds about 1 fF to its node. With FP and FN held at the rails, the wake-up is the one of the first two rows.
