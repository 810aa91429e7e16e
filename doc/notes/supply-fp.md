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
