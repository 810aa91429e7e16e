# zn_ota: gm loss with DC sunk at the lowest gm

## Symptom

With 2 uA DC sunk out of Z at gm = 88 uS, the first zn_ota lost 16 % of its gm (ota_gm bench, typical). The budget allows 5 %.

## Cause

The cascode reference diodes had nearly the same current density as the mirror units they bias. At 88 uS the mirrors run in weak inversion, where that gives almost no overdrive margin. VBN sat within 1 mV of the NMOS diode gate, so the NMOS mirror units ran at 40 mV drain-source voltage, and the PMOS units at 80 mV. The mirrors were in triode, and their gain moved with the pair imbalance. A wide input pair (gm/Id near 39 at the low end) made the imbalance larger than needed.

## Fix

The reference diodes now take 2 I_BGM with W/L of 1/8 (NMOS) and 1/6 (PMOS). The mirror units keep 0.2 V at 88 uS and 0.54 V at 460 uS (typical). The pair was narrowed to 20 um, so that it sits near gm/Id = 20 at the low end. The loss is now 4.6 % at typical, 5.8 % at slow_cold and 3.5 % at fast_hot, so slow_cold still misses by 0.8 %.
