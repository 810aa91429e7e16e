# zn_core: P+ too far from an n-well tie

## Symptom

After the core was redrawn for the delay-matched netlist, the kit's KLayout deck reported nine LU.a errors (P+ inside an n-well more than 20 um from an nSD n-well tie): eight in the PMOS loop row (XZ10 to XCP, about 30 um of P+ right of the row's one tie) and one in the PMOS cascode row between its two end ties, 43 um apart (`signoff run signoff/zn_core.toml --only drc,lvs`). LVS matched.

## Cause

The loop row grew with the new devices (XFP at 32 um in four fingers, XCP at 21 um, the clamps), and the cascode row with the bit switches, but each kept the ties of the earlier, shorter rows: one at the left of the loop row and one at each end of the cascode row.

## Fix

The loop row has a second tie after XZ1 and a third at its right end, and the cascode row a tie in the middle of the switches. DRC is clean and LVS matches. The project's own rule script checks LU.b (N+ outside a well near a substrate tie) but not LU.a, which the kit's deck covers.
