# ota_ratio_sigma, attempt 3: three times the diode current

The output mirror gain of zn_ota fell from 3 to 2 and the tail rose to 20 fingers with an 8 um pair, so that the diodes carry three times the current (140.3 uA of supply at 251 uS against 62.8 uA), with the copies NMOS 0.8 by 1.0 um and PMOS 1.2 by 0.6 um (sizes in the design note on the OTA's copy mismatch).

| Figure | Result | Limit |
|---|---|---|
| z/zc ratio sigma, 30 samples at typical | 1.32 % (1.40 % in signoff sim of the ota_ratio row) | 1.5 % |
| excess delay z / zc, fast_hot | 0.712 / 0.753 ns | 0.8 ns |
| active power at typical, power bench | 1.256 mW | 1.0 mW (locked) |
| notch offset sigma over 30 samples | 0.52 % (2.10 % with the present cell) | |
| notch depth, mean less three sigma | 30.2 dB (21.3 dB with the present cell) | 20 dB |

Run: the ota_ratio bench in signoff sim and the power and notch benches of signoff/zapnotch.toml in a scratch copy of the project at commit c48ece4 with this zn_ota, zn_core extracted. It meets the copy ratio and the delay but breaks the locked active power row by a quarter, so it is not adopted.
