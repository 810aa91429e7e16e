# ota_ratio_sigma, attempt 1: longer units at the same current

The NMOS copies of zn_ota became 0.5 by 0.6 um with a 0.35 by 0.45 um diode, and the PMOS diodes and outputs 0.7 by 0.5 um, at the same diode current (61.4 uA of supply at 251 uS).

| Figure | Result | Limit |
|---|---|---|
| z/zc ratio sigma, 30 samples at typical | 2.84 % | 1.5 % |
| excess delay z / zc, typical | 0.896 / 0.939 ns | 0.8 ns |
| excess delay z / zc, slow_cold | 0.844 / 0.888 ns | 0.8 ns |
| excess delay z / zc, fast_hot | 0.985 / 1.027 ns | 0.8 ns |

Run: scratch decks of the ota_ratio bench of commit c48ece4 with the kit's corner sections as signoff writes them, schematic. The sigma falls by 1.8 and the delay rises by a quarter, because at a fixed current a copy's gain error and its diode node's time constant trade one for one (design note on the OTA's copy mismatch). Not adopted.
