# zn_ota: diode-side cascodes in triode

## Symptom

At fast_hot the excess delay of the OTA was 0.83 ns on z and 0.88 ns on zc against 0.8 ns (ota_ratio). The margin bench, which lists vds less vdsat of every saturated device in the woken filter, showed the PMOS diode-side cascodes XMcpa and XMcpb at -2 mV at the typical 1 MHz setting and at -206 mV at the 1.64 MHz setting. The NMOS cascodes XMcna and XMcnb reached -207 mV at fast_hot with 4 uA of IBGM (a stand-alone run of zn_bias and zn_ota).

## Cause

The single long diodes XMbpd (W/L 1/6) and XMbnd (W/L 1/8) ran in strong inversion, so their Vgs grew with the square root of IBGM while the cascodes' Vgs grew much less. The mirrors' Vds rose from 0.37 V at 0.35 uA to 0.87 V at 3 uA of IBGM, which took the whole of the cascodes' Vds at the top of the tuning range.

## Fix

XMbpd is now 1 um by 2 um (W/L 1/2), which flattens the PMOS side. A single NMOS diode could not hold both ends, because the body effect of XMcna is an offset that the diode does not share. XMbnd became a replica of XMcna at its current density on top of XMbnt, a long device in triode whose Vds tracks the mirror's Vdsat. The least margin of zn_ota at the 1 MHz setting is now 124, 106 and 121 mV (typical, slow_cold, fast_hot), and the excess delay at fast_hot is 0.74 ns on z and 0.79 ns on zc (margin and ota_ratio cell benches, schematic). At the ends of the tuning range two devices keep less than 50 mV: XMcnb keeps 20 mV at the 1.64 MHz setting at fast_hot, and XMpa keeps 41 mV at the 0.39 MHz setting at slow_cold. The DC that the OTA sinks unbalances the pair there, so side b carries more current than side a.
