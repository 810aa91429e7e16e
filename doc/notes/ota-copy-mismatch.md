# zn_ota: z/zc copy mismatch

## Symptom

The copy ratio of zn_ota, gm(ZC)/gm(Z) - 1, has a sigma of 5.09 % and a mean of -1.73 % over 30 mismatch samples at typical (row ota_ratio_sigma, `signoff sim signoff/zapnotch.toml ota_ratio --corner typical --samples 30` on commit c48ece4, schematic). The row allows 1.5 %. The same samples gave 5.02 % (mean -1.80 %) before the bench moved to the filter's operating point.

The notch zero moves by about half the ratio error, so the notch spreads about f_p. In the notch bench's 30 samples at typical (commit dec31de, whose cells are those of c48ece4, zn_core extracted), the notch sits 0.49 % above f_p on average with a sigma of 2.10 % (-4.01 to +3.75 %). The depth at the minimum stays between 35.1 and 69.0 dB (mean less three sigma 21.3 dB).

## Cause

Only the copies that z and zc do not share set the ratio. z takes side a through XMoza and side b through XMxb and XMpb, and zc takes the mirror image, so an error of the NMOS diode XMna reaches both outputs and cancels. With ε the gain error of a copy against its diode,

    ratio error = ((ε_xa - ε_oza) - (ε_xb - ε_ozb) + (ε_opa - ε_pa) - (ε_opb - ε_pb)) / 2

and with K = 3 output units the sigma is sqrt(2/3 (σn² + σp²)), where σn and σp are the gain sigmas of one NMOS and one PMOS unit. Runs with mismatch on one group of devices only agree (60 samples each, scratch decks of the ota_ratio bench of commit dec31de, schematic):

| Devices with mismatch | Ratio sigma |
|---|---|
| NMOS copies XMxa, XMxb, XMoza, XMozb | 4.06 % |
| PMOS diodes and outputs XMpa, XMpb, XMopa, XMopb | 2.00 % |
| NMOS diodes XMna, XMnb | 0.14 % |
| all cascodes | 0.33 % |

What counts is the small-signal gain of a copy, not its DC current. In strong inversion the gain error is ΔV_T / V_ov plus the β error. σ(ΔV_T) falls as 1/sqrt(WL) while 1/V_ov grows as sqrt(W/(L I)), so at a given current the error falls as 1/(L sqrt(I)) and does not depend on the width. A wider unit buys nothing, and only a longer one or more current helps. Single copies at 5.6 uA, the diode current at 251 uS, show it (80 samples at typical from a mismatch-free diode, scratch deck, schematic):

| Unit W/L (um) | Gain sigma | gm/Id (1/V) | Capacitance at the diode node |
|---|---|---|---|
| NMOS 1/0.45 (present) | 6.06 % | 9.9 | 1.52 fF |
| NMOS 2/0.45 | 6.36 % | 13.3 | 2.81 fF |
| NMOS 0.5/0.9 | 2.54 % | 4.8 | 1.40 fF |
| NMOS 1/1.8 | 1.36 % | 4.5 | 4.55 fF |
| NMOS 0.5/1.8 | 1.36 % | 3.3 | 2.49 fF |
| PMOS 2/0.4 (present) | 2.56 % | 7.4 | 2.53 fF |
| PMOS 4/0.4 | 2.51 % | 9.5 | 4.94 fF |
| PMOS 1/0.8 | 1.18 % | 3.8 | 2.24 fF |
| PMOS 2/1.6 | 0.57 % | 3.6 | 8.04 fF |

## Trade with the excess delay

The excess delay of z is the input pair's own 0.23 ns, plus the time constant τn of the NMOS diode node, plus half that of the PMOS diode node τp, because side b reaches z through both mirrors. Each τ is the node capacitance over the diode's gm. The NMOS node holds 13 fF at present (AC admittance of the node at typical), of which about 6 fF is the drain of the input pair and the diode cascode and the rest the gates of five units.

At a fixed current a longer unit lowers the gain error and gm/Id together, so τ grows as fast as σ falls. With P the fixed part of the node capacitance and N the units on the node, the best unit shape gives σ·τ proportional to sqrt(P N) / I. Over the NMOS units above, with 6 fF fixed and five units, σn·τn stays between 1.2 and 1.7 %·ns at 5.6 uA. A ratio sigma of 1.5 % needs σn near 1.5 % with a good PMOS side, which at today's τn of 0.25 ns takes three to four times the current in the diode branches. The PMOS node has less fixed capacitance and counts half, so it is not the limit.

## Attempts

Each design below is biased with the IBGM that gives gm = 251 uS at typical on the ota_ratio deck and keeps that IBGM at the other corners. The sigma is over seeds 1 to 30 at typical. All come from scratch decks of the ota_ratio bench of commit c48ece4 with the kit's corner sections as signoff writes them (schematic), and the present cell gives the same sigma there as signoff does.

| Design | Supply at 251 uS | Ratio sigma | Excess delay z / zc, typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| present: NMOS 1/0.45, PMOS 2/0.4, K = 3 | 62.8 uA | 5.09 % | 0.711 / 0.745 ns | 0.660 / 0.694 ns | 0.786 / 0.820 ns |
| 1: same current, NMOS copies 0.5/0.6 with a 0.35/0.45 diode, PMOS 0.7/0.5 | 61.4 uA | 2.84 % | 0.896 / 0.939 ns | 0.844 / 0.888 ns | 0.985 / 1.027 ns |
| 2: four times the area at a higher overdrive, NMOS 1/1.8, PMOS 2/1.6 | 63.7 uA | 1.21 % | 3.00 / 2.97 ns | 2.74 / 2.72 ns | 3.37 / 3.32 ns |
| 2b: NMOS 0.5/1.8, PMOS 0.5/1.0 | 62.9 uA | 1.30 % | 1.99 / 2.02 ns | 1.81 / 1.83 ns | 2.23 / 2.25 ns |
| 3: three times the diode current, K = 2, pair 8 um (sizes below) | 140.3 uA | 1.32 % | 0.645 / 0.682 ns | 0.603 / 0.631 ns | 0.712 / 0.753 ns |
| 3b: as 3 with a 10 um pair | 122.6 uA | 1.39 % | 0.707 / 0.745 ns | 0.657 / 0.688 ns | 0.783 / 0.824 ns |

Attempt 3 meets the sigma and the delay at every corner and keeps at least 76 mV of saturation margin in the OTA at 251 uS (operating point of the cell with ZC at VDD/2). In the ota_gm bench it loses 1.8, 2.0 and 1.5 % of gm with 2 uA sunk at 88 uS (typical, slow_cold, fast_hot) against 4.7, 6.0 and 3.6 % now, and ota_hd3 gives -58.8 dB against -46.4 dB. Its top of range is narrow, though. On the ota_ratio deck its gm peaks near 485 uS at 6 uA of IBGM at fast_hot and falls at higher currents, and the ota_gm search for 460 uS at fast_hot does not converge. Its sizes differ from the present cell as follows.

| Device | Present | Attempt 3 |
|---|---|---|
| XMtail | 80/1, ng = 8 | 200/1, ng = 20 |
| XMinp, XMinn | 20/0.5, ng = 4 | 8/0.5, ng = 4 |
| XMna, XMnb | 1/0.45 | 0.4/0.5 |
| XMxa, XMxb | 1/0.45 | 0.8/1.0 |
| XMoza, XMozb | 3/0.45, ng = 3 | 1.6/1.0, ng = 2 |
| XMcna, XMcnb, XMcxa, XMcxb | 2/0.45 | 3.5/0.45 |
| XMcza, XMczb | 6/0.45, ng = 3 | 7/0.45, ng = 2 |
| XMpa, XMpb | 2/0.4 | 1.2/0.6 |
| XMopa, XMopb | 6/0.4, ng = 3 | 2.4/0.6, ng = 2 |
| XMcpa, XMcpb | 4/0.4 | 6/0.4 |
| XMcpz, XMcpzc | 12/0.4, ng = 3 | 12/0.4, ng = 2 |
| XMbnt | 0.5/2.8 | 0.5/4.5 |
| XMbnd | 1/0.45 | 0.75/0.45 |
| XMbpd | 1/2 | 1/6 |

Attempt 3 was also run in the whole filter, in a scratch copy of the project with its netlist in place of zn_ota and zn_core extracted. Note that its gm peaks near 600 uS at 6 uA of IBGM and falls beyond, while the bias aim interpolates the whole 0.1 to 40 uA sweep as if gm rose throughout, so the copy aimed on the rising branch only. The power bench then gives 1.256 mW at typical against 0.995 mW for the present cell, so the active power row is missed by a quarter. The notch bench's 30 samples at typical show what the copies buy:

| Notch bench, 30 samples at typical | Present cell | Attempt 3 |
|---|---|---|
| offset_pct, mean and sigma | +0.49 % and 2.10 % | -0.19 % and 0.52 % |
| offset_pct, range | -4.01 to +3.75 % | -1.17 to +1.07 % |
| depth_db, mean and sigma | 43.6 dB and 7.4 dB | 50.8 dB and 6.9 dB |
| depth_db, mean less three sigma | 21.3 dB | 30.2 dB |
| depth_db of the nominal run | 40.6 dB | 53.3 dB |

Both columns come from `signoff sim signoff/zapnotch.toml notch --corner typical` with zn_core extracted, the first on commit dec31de and the second in the scratch copy.

## Status

Not fixed. Within the delay budget the present current cannot reach 1.5 %, and the cheapest design found that does (attempt 3) needs 78 uA more at 251 uS, 0.26 mW at typical, where the active power row has 5 uW left. At the present current, 1.5 % needs an excess delay near 2.3 ns at fast_hot (attempt 2b). The cell is unchanged, and the row stands unmet at 5.09 %.
