# zn_ota: excess delay

## Symptom

With output mirrors of gain 6 and 2 um by 0.5 um mirror units, the excess delay of the z output at 1 MHz was 2.4 ns at 251 uS (ota_ratio bench, typical). The budget is 0.8 ns.

## Cause

At 251 uS each mirror diode carries only about 2 uA. The NMOS diode node drove eight units of gate capacitance plus the drain of the 24 um input device, which put its pole at 115 MHz. The crossover PMOS diode drove seven units. The z output sees the NMOS pole on one path and both poles on the other.

## Fix

The output mirror gain was lowered to 3, and the mirror units were made 1 um by 0.45 um (NMOS) and 2 um by 0.4 um (PMOS). The diodes now carry 5 uA at 251 uS, and their poles moved to about 290 MHz (NMOS node) and 240 MHz (PMOS node). The excess delay is 0.66 ns on z and 0.70 ns on zc at typical. Note that two costs remain open. The small units raise the z/zc mismatch sigma to 4.7 %, and the lower gain raises the supply current at 460 uS (see the note on supply current).

## Status

The ota_ratio bench now measures at the filter's operating point, with INP, Z and ZC at VDD/2 and Z sinking the 2 uA DC input. There the excess delay is 0.711 and 0.745 ns on z and zc at typical, 0.660 and 0.693 ns at slow_cold and 0.786 and 0.819 ns at fast_hot (`signoff sim benches/cells/cells.toml ota_ratio` on commit c48ece4, schematic), so zc misses the budget at fast_hot by 0.02 ns. A scratch deck at the same levels with no DC gives 0.738 and 0.785 ns at fast_hot. The sink unbalances the pair, and side b, which carries the crossover of z and the NMOS path of zc, then runs below side a.
