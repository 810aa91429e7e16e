# zn_core: n-well tie out of reach of XBI

## Symptom

The kit's KLayout DRC in the sign-off of signoff/zn_core.toml failed LU.a once at (92.81, 141.47) um on commit 422c835: P+ inside an n-well more than 20 um from an n-well tie. The project's own rule script passed, since it measures LU.b and the wide-metal spacings, not LU.a.

## Cause

XBI, the 0.5 by 16 um PMOS that adds the fixed current to VCN, lies lengthwise at the end of its row, and the row's only n-well tie sat at the other end, about 26 um from XBI's far source.

## Fix

A second tie closes the row after XBI (layout/zn_core.py). The DRC is then clean and the core's configuration ends in SIGNOFF PASS (signoff run of signoff/zn_core.toml in `.ci/run` of commit 936a51b; the tie came in commit 8ae858c).
