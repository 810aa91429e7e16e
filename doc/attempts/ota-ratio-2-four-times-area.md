# ota_ratio_sigma, attempt 2: four times the area at a higher overdrive

The copies of zn_ota took four times their unit area at a higher overdrive, NMOS 1 by 1.8 um and PMOS 2 by 1.6 um (63.7 uA of supply at 251 uS), and a variant with NMOS 0.5 by 1.8 um and PMOS 0.5 by 1.0 um (62.9 uA).

| Figure | 1/1.8 and 2/1.6 um | 0.5/1.8 and 0.5/1.0 um | Limit |
|---|---|---|---|
| z/zc ratio sigma, 30 samples at typical | 1.21 % | 1.30 % | 1.5 % |
| excess delay z / zc, typical | 3.00 / 2.97 ns | 1.99 / 2.02 ns | 0.8 ns |
| excess delay z / zc, fast_hot | 3.37 / 3.32 ns | 2.23 / 2.25 ns | 0.8 ns |

Run: scratch decks of the ota_ratio bench of commit c48ece4, schematic. The model, with the typical terms of the model bench and both OTA delays raised by 1.3 and 2.3 ns, gives a notch depth of 31.8 and 28.1 dB against 41.5 dB, so at fast_hot, where the filter has 35.0 dB, the depth would fall below the locked 26 dB. Not adopted.
