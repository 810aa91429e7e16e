# Power-down holds of Z, X and S

## Symptom

In the first whole-filter transient, Z and X sat at 0.85 V and S at 0.24 V in power-down instead of about VDD/2 and VDD/3. On wake-up the loop was driven far off its operating point.

## Causes

- The strong VREF divider was switched at its top only, so in power-down its lower half pulled VREF towards VSS.
- The flipped follower of zn_output has its gate line pulled to VSS in power-down, so it stayed on and drained S into G.
- The weak divider of eight subthreshold diodes carried under 1 nA, less than the leakage and the simulator's node shunts that it must hold against.

## Fixes

The strong divider is switched at both ends. A series switch (gate PDB) opens the follower's drain in power-down. The weak divider is six equal PMOS diodes of 2 um by 1 um, which carry about 15 nA at typical and 0.4 uA at fast, 85 C and 3.6 V. With them, Z and X rest at 1.650 V and S at 1.100 V in power-down (run bench debug transient, typical).
