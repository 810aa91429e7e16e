# zn_ota: diode-side cascodes in triode

## Symptom

At fast_hot the excess delay of the OTA was 0.83 ns on z and 0.88 ns on zc against 0.8 ns (ota_ratio). The margin bench, which lists vds less vdsat of every saturated device in the woken filter, showed the PMOS diode-side cascodes XMcpa and XMcpb at -2 mV at the typical 1 MHz setting and at -206 mV at the 1.64 MHz setting. The NMOS cascodes XMcna and XMcnb reached -207 mV at fast_hot with 4 uA of IBGM (a stand-alone run of zn_bias and zn_ota).

## Cause

The single long diodes XMbpd (W/L 1/6) and XMbnd (W/L 1/8) ran in strong inversion, so their Vgs grew with the square root of IBGM while the cascodes' Vgs grew much less. The mirrors' Vds rose from 0.37 V at 0.35 uA to 0.87 V at 3 uA of IBGM, which took the whole of the cascodes' Vds at the top of the tuning range.

## Fix

XMbpd is now 1 um by 2 um (W/L 1/2), which flattens the PMOS side. A single NMOS diode could not hold both ends, because the body effect of XMcna is an offset that the diode does not share. XMbnd became a replica of XMcna at its current density on top of XMbnt, a long device in triode whose Vds tracks the mirror's Vdsat. The least margin of zn_ota at the 1 MHz setting is now 124, 106 and 121 mV (typical, slow_cold, fast_hot), and the excess delay at fast_hot is 0.74 ns on z and 0.79 ns on zc (margin and ota_ratio cell benches, schematic). At the ends of the tuning range two devices keep less than 50 mV: XMcnb keeps 20 mV at the 1.64 MHz setting at fast_hot, and XMpa keeps 41 mV at the 0.39 MHz setting at slow_cold. The DC that the OTA sinks unbalances the pair there, so side b carries more current than side a.

## Tuning ends on the merged design

On commit daee164 the margin bench gives zn_ota 57 mV at typical (XMpa at the 0.39 MHz setting) and 43 mV at slow_cold (XMpa, same setting). An operating point of zn_ota alone at the IBGM that the margin bench reaches, with Z sinking 2 uA, agrees within 1 mV and adds fast_hot, where XMcnb keeps 16 mV and XMcpb 42 mV at the 1.64 MHz setting. The slow_hot margin run stops at the 1.64 MHz setting because the aim does not reach it, so slow_hot was taken from zn_ota alone at the IBGM of the aim's first pass there (3.64 uA).

The margins of a diode-side cascode and of its mirror unit share one sum, the mirror's Vgs less both Vdsat. At the low end the units run in weak inversion, where Vdsat hardly depends on size, and at the top they run in moderate inversion. A longer mirror unit therefore lifts Vgs at the top, which the cascode gets, and costs the mirror little at the low end. A wider cascode lowers its Vgs mostly at the low end, which the mirror gets. A longer XMbpd helps the low end far less than it costs the top (XMbpd at 5.5 um gives 68 mV to XMpa at slow_cold and -38 mV to XMcpb at fast_hot), and XMbnt does the same on the NMOS side (at 8 um XMcnb keeps 107 mV but XMna 32 mV at fast_hot).

| Change (zn_ota alone) | slow_cold, 0.39 MHz | fast_hot, 0.39 MHz | fast_hot, 1.64 MHz | Delay z at fast_hot |
|---|---|---|---|---|
| commit daee164 | XMpa 42 mV | XMna 69 mV | XMcnb 16 mV | 0.874 ns |
| PMOS units 0.5 um | XMpa 36 mV | XMpa 63 mV | XMcnb 16 mV, XMcpb 123 mV | 0.955 ns |
| PMOS units 0.5 um, PMOS cascodes 6 um | XMpa 54 mV | XMna 69 mV | XMcnb 16 mV, XMcpb 110 mV | 0.964 ns |
| PMOS units 0.45 um, PMOS cascodes 6 um | XMpa 57 mV | XMna 69 mV | XMcnb 16 mV, XMcpb 73 mV | 0.924 ns |
| as above, XMbnt 9.8 um | XMpa 57 mV | XMna 59 mV | XMcnb 40 mV | 0.926 ns |
| as above with NMOS units 0.5 um, XMbnt 10.5 um | XMpa 57 mV | XMna 67 mV | XMcnb 53 mV | 0.974 ns |

A replica of XMcpa's density on a PMOS in triode, as on the NMOS side, tracked in the wrong direction (at 6 um XMpa keeps 81 mV at slow_cold, but XMcpb falls to -79 mV at fast_hot at the top), and the margin bench would count its triode device.

Commit e98bd6a takes the last row. The margin bench on commit e522ac0 gives zn_ota 73, 58 and 52 mV at typical, slow_cold and fast_hot (least of the three settings), and zn_ota alone at slow_hot keeps 62 mV (XMna at the 0.39 MHz setting). The least device is XMpa at the low end at typical and slow_cold and XMcnb at the top at fast_hot. The excess delay of z at fast_hot rose from 0.874 to 0.977 ns (ota_ratio deck, commit e522ac0).

With the mirror units lengthened to 0.65 um (NMOS) and 0.6 um (PMOS) for the gm spread (design note on the OTA's gm spread), the PMOS cascodes went to four times the mirror width and XMbnt to 12 um. The margin bench on commit 4839cda gives zn_ota 75, 61 and 64 mV at typical, slow_cold and fast_hot, and zn_ota alone at slow_hot keeps 75 mV (XMna at the 0.39 MHz setting). The excess delay of z at fast_hot is 1.27 ns (ota_ratio deck).
