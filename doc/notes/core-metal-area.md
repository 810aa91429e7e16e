# Minimum metal area at lone vias in the core

## Symptom

DRC of the drawn core reported M3.d (10) and M4.d (4), and after the trunks were moved into the rows, M2.d (7): metal areas under 0.144 um2.

## Cause

A trunk that met a single track was only its 0.29 um via landing on Metal3, and the kit's via_stack PCell draws 0.29 by 0.2 um landings on Metal3 and Metal4 under the capacitor plates. When a trunk fell exactly on a net's only pin in a row, that row's track kept no length, so its Metal2 was the landing alone.

## Fix

Every trunk runs at least 0.3 um past its last via, every track is at least 0.3 um long, and the capacitor stacks are drawn by the layout script with 0.29 by 0.6 um landings on Metal3 and Metal4. DRC passes.
