# f_p against the supply at a fixed bias

## Symptom

The supply bench (bias set at 3.3 V for 1 MHz, pin currents held, f_p read at 3.0 and 3.6 V) gave fp_supply_pct = 3.52 at typical on commit 933fd23, against 0.5 %.

## Causes

A DC scratch deck of zn_bias, zn_ota and zn_core at a fixed IBGM and IBRX (gm from a 4 mV step on the n input with Z at VREF, Rx from a 0.4 uA step into X at code 8, schematic) split it as follows.

| Cell | gm, 3.0 to 3.6 V | Rx, 3.0 to 3.6 V | f_p from the two |
|---|---|---|---|
| commit 933fd23 | +2.9 % | -3.4 % | +3.2 % |
| commit f6c3aa5 | +0.73 % | +0.26 % | +0.23 % |

The gm term came from XMref copying its 4 by 2 um diode at 1.4 V more drain voltage and from the 1 um tail mirror, and the Rx term from XMRM copying IBRX into the PMOS line of the old NRX chain. With XMref and XMGD at 18 um, the tail mirror at 4 um and IBRX straight into the NRX diode, both are small.

## Status

The supply bench on commit f6c3aa5 gives 1.24 % at typical (0.99369 MHz at 3.0 V, 1.00612 MHz at 3.6 V). About 1 % of it does not show in the DC terms above; it comes from the whole filter's AC response at the two supplies, which the DC split does not see.

## Split by block on the merged design

On commit daee164 the supply bench gives 0.897 % at typical (0.99546 MHz at 3.0 V, 1.00443 MHz at 3.6 V), 0.897 % at slow_cold, 0.902 % at slow_hot and 0.960 % at fast_hot (zn_core extracted). To find the source, the bench's own AC decks were copied with every block on a supply of its own and VREF either left to the divider or forced to 5/9 of a chosen supply. Only the named part moves from 3.0 to 3.6 V, and the rest stays at 3.3 V (typical, zn_core extracted).

| Part that moves | f_p shift |
|---|---|
| whole filter | +0.897 % |
| zn_core, VREF held | +0.899 % |
| zn_ota, VREF held | +0.348 % |
| zn_bias (VREF follows) | -0.314 % |
| zn_output | +0.013 % |
| zn_input | +0.001 % |
| VREF alone | -0.318 % |
| zn_core and VREF | +0.544 % |
| zn_ota and VREF | +0.023 % |

The terms add. VREF acts through zn_core, since the OTA's gm hardly moves with VREF (below), so the filter's shift is about +0.54 % from zn_core and +0.37 % from zn_ota. The bias copies of the NRX line are not the cause. Over the supply range XMA1/2 change by 0.04 %, XVC1 by 0.05 % and the XFK copies by 0.02 %.

### zn_core

In zn_core the quiescent current of the output followers rises by 2.5 % with the core's supply at a held VREF, while the NRX copies stay put. XMN2's drain is FP, which follows VDD, so its Vds grows by 0.6 V with VREF held and by 0.27 V with VREF following. Replacing devices of a scratch zn_core by ideal cascodes (a source that holds the drain at its 3.3 V level, with a controlled source that carries the same current on to the old drain) gives the following, all with zn_core and VREF moving (zn_core schematic).

| Drain held | f_p shift |
|---|---|
| none | +0.54 % |
| XMN2 | +0.215 % |
| XMP2 | +0.479 % |
| XMS | +0.511 % |
| XMN2, XMP2 and XMS | +0.117 % |

A cascode built of kit devices also works in a scratch zn_core. XMN2's drain goes to a new node FN2, a cascode `XKN2 FP BB FN2 X sg13_hv_nmos w=20u l=0.5u` shares XMN2's p-well, its gate BB sits 0.2 V above B on a resistor of 0.9 MOhm fed by `XMSB BB PVC VDD VDD sg13_hv_pmos w=2u l=4u`, and XMS drops to w=14u so that MP1 keeps its current. XMN2 then keeps 0.349 to 0.354 V of Vds (Vdsat 0.22 V) from 3.0 to 3.6 V, and the zn_core and VREF term falls to +0.300 %. With the zn_ota of commit e522ac0 the whole filter gives +0.557 % (scratch decks, typical, zn_core schematic and not retuned). The cascode with its gate on B directly, `XKN2 FP B FN2 X` at 20/0.5 um, leaves XMN2 in triode at 19 mV under Vdsat and gives +0.306 %.

### zn_ota

gm at a fixed IBGM of 1.281 uA, with INP, Z and ZC at VREF and 2 uA sunk at Z, rises by 0.754 % from 3.0 to 3.6 V with VREF at 5/9 of VDD (typical, scratch deck, commit daee164). VDD alone gives +0.735 % and VREF alone +0.032 %. No device dominates. The tail carries 0.37 % more, of which 0.135 % is XMref's own Vds, about 0.1 % is leakage of XMref's drain that XMptd supplies, and the rest the tail mirror's Vds. The NMOS crossover copies gain 0.44 % on their diodes because their 0.45 um units see 12 mV more Vds behind 2 by 0.45 um cascodes, and the NMOS output copies gain 0.26 %.

## Changes

XMref is now cascoded by XMrefc with its gate on INP, which is VREF in the filter. XMref's drain sits near 1 V like XMGD's, the leakage goes away, and gm rises 0.664 % over the supply (the same deck with the sizes of commit e98bd6a gives 0.739 %). The supply bench on commit e522ac0 gives the following (zn_core extracted).

| Corner | commit daee164 | commit e522ac0 | commit 4839cda |
|---|---|---|---|
| typical | 0.897 % | 0.852 % | 0.831 % |
| slow_cold | 0.897 % | 0.865 % | 0.841 % |
| slow_hot | 0.902 % | 0.889 % | 0.879 % |
| fast_hot | 0.960 % | 0.900 % | 0.884 % |

The longer mirror units of commit 4839cda (design note on the OTA's gm spread) also lower the OTA's own term, to a gm rise of 0.620 % over the supply.

## Attempts in zn_ota

Each attempt was run on a scratch copy of zn_ota, gm over the supply from the deck above, excess delay from the ota_ratio deck at fast_hot and saturation margin from an operating point of zn_ota alone at the IBGM that the margin bench reaches at each tuning end.

| Attempt | gm over supply | Delay z at fast_hot | Result |
|---|---|---|---|
| sizes of commit daee164 | +0.754 % | 0.874 ns | reference |
| sizes of commit e98bd6a | +0.739 % | 0.974 ns | reference for the rows below it |
| crossover cascodes 4 by 0.9 um, output cascodes 12 by 0.9 um, on e98bd6a | +0.572 % | 1.13 ns | delay |
| crossover cascodes 8 by 1.8 um, output cascodes 12 by 0.9 um, on daee164 | +0.512 % | not run | delay |
| cascodes 8 by 0.9 um and 24 by 0.9 um, XMref cascoded, on daee164 | +0.461 % | 1.12 ns | delay |
| cascodes twice as wide at 0.45 um, XMref cascoded, on daee164 | +0.631 % | 0.905 ns | small gain for its delay |
| cascodes at 0.6 um, XMref cascoded, on daee164 | +0.615 % | 0.906 ns | small gain for its delay |
| tail, XMptd and XMbn at 8 um length, on e98bd6a | +0.715 % | 0.972 ns | 0.02 % gain |
| commit e522ac0 with cascodes at 4 by 0.9 um | +0.496 % | 1.13 ns | XMoza keeps 40 mV at the 0.39 MHz setting at fast_hot |

Note that the OTA's excess delay moved the notch zero very little. Commit e98bd6a added 0.1 ns at fast_hot, and the notch bench at typical gives a zero_worst_pct of -0.970 % against -0.977 % on commit daee164, with a depth of 30.6 dB against 31.0 dB.

## Status

Not met. The row needs 0.5 % at every corner. zn_ota keeps about 0.3 % of f_p, and zn_core with VREF about 0.54 %. Even a supply-proof zn_ota leaves zn_core above the row, so the row needs a cascode on XMN2's drain first and then either XMP2 held as well or a further 0.1 % from zn_ota.
