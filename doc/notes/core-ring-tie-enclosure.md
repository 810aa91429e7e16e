# n-well ring of the follower islands too narrow for its tie

## Symptom

The first drawn core gave 16 NW.e1 errors in the kit's DRC deck (`signoff run signoff/zn_core.toml --only drc`), all on the n-well rings around the isolated p-wells of XMN1 and XMN2.

## Cause

The rings were 1.0 um wide, with a 0.4 um N+ tie in the middle. Because the whole core lies under ThickGateOx, the deck takes the tie as a well tie inside thick oxide that is surrounded by n-well, and asks for 0.62 um of n-well on each side of it (NW.e1), not the 0.24 um of NW.e.

## Fix

The ring is 1.64 um wide, the tie keeps 0.62 um of n-well on both sides, and nBuLay still covers the whole ring. DRC and LVS pass. The islands' inner p-wells are unchanged by this, so their junction loads carried at the top cell do not change either.
