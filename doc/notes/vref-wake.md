# zn_bias: VREF at wake-up

## Symptom

With VREF from a 0.8 MOhm resistor divider and a 2 pF capacitor, the settle bench at slow_hot showed a slow tail of 40 to 140 nA on the output current 1 to 2 us after the loop had rung down, and settled at 8.7 us.

## Cause

In power-down a nine-diode divider holds VREF. At slow_hot it carried about 1 nA, and the leakage of the held nodes pulled VREF 13 mV below the level of the resistor divider (probe of the settle deck at slow_hot, schematic, zn_core extracted). At wake-up VREF then moved those 13 mV with the divider's 1.6 us time constant, and the loop carried Z and X along, so C1 and C2 drew tens of nA through the output.

## Fix

The weak divider's diodes are eight times wider, about 7 nA at slow_hot and 0.22 uA at fast_hot, so VREF sits within a millivolt of its working level in power-down. The power-down current stays well inside its row.

## Later

At slow_cold the diodes carry about 10 pA at VREF, less than the held nodes' leakage, and VREF sat 0.33 V low in power-down. The strong divider now holds VREF in power-down through nine 1 MOhm segments in series (see the note on the wake window), and the diodes stay for the start-up of the fixed reference.
