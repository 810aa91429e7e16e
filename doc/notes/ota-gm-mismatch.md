# zn_ota: gm spread under mismatch

## Symptom

With the IBGM chain sized by Pelgrom (XMGD and XMref 4.5 by 18 um, XMptd 4 by 4 um with XMtail eight of it), gm at a fixed IBGM of 1.246 uA still has a sigma of 6.60 % over 30 mismatch samples at typical (gm_nom of the ota_gm cell bench, `signoff sim benches/cells/cells.toml ota_gm --corner typical --samples 30`, commit f6c3aa5, schematic). The cell before the change gave 5.81 % on the same seeds, and the per-sample difference between the two has a sigma of 2.95 %, which is what the chain used to add.

## Cause

gm at Z passes through the OTA's copies: side a through XMoza against its diode XMna, side b through XMxb and then XMopb against XMpb. Each copy's gain error is that of a 1 by 0.45 um NMOS or 2 by 0.4 um PMOS unit, about 6 % and 2.6 % a unit (design note on the OTA's copy mismatch), so the copies alone give about 6 % of gm. The chain now adds about 0.8 % (0.78 mV sigma VT on each of XMGD and XMref near 0.4 V of overdrive, 1.1 mV a finger on the PMOS tail mirror).

## Status

Not fixed. A gm sigma of 1.5 % needs the copies at three to four times their present current or several times their delay, the same trade that keeps the copy-ratio row out of reach, so the copies are left as they are.

## Longer copies on the merged design

The mirror units of commit e98bd6a are 0.5 um (NMOS) and 0.45 um (PMOS) long for the saturation margin, which also helps the match, since a copy's gain error falls with its length at a given current. Over 30 samples at typical on the ota_ratio bench (schematic), gm_z has a sigma of 5.47 % on commit e98bd6a and 4.80 % on commit e522ac0, and the copy ratio 4.59 % and 3.60 %.

Units twice as long at half the width (NMOS 0.5 by 0.9 um, PMOS 1 by 0.8 um, at the same current) were tried on a scratch copy of commit e522ac0. The excess delay of z at fast_hot rises from 0.977 to 1.72 ns, and at the 0.39 MHz setting the mirror units fall out of saturation at every corner (XMpa -9 mV at slow_cold, XMna -34 mV at slow_hot, operating points of zn_ota alone), because their Vdsat grows while the cascode bias stays. Such a change needs the cascode bias designed again, and was not taken.

A step between the two was taken on commit 4839cda, mirror units 1 by 0.65 um (NMOS) and 2 by 0.6 um (PMOS), each at the same current as before, with the cascode bias moved so that every device keeps 50 mV at the tuning ends (design note on the OTA's cascode margin).

| Commit | gm_z sigma | Copy ratio sigma | Excess delay of z, fast_hot | notch depth, typical |
|---|---|---|---|---|
| e98bd6a | 5.47 % | 4.59 % | 0.974 ns | 30.6 dB |
| e522ac0 | 4.80 % | 3.60 % | 0.977 ns | 30.7 dB |
| 4839cda | 3.52 % | 2.65 % | 1.27 ns | 29.6 dB |

The sigmas are over 30 samples of the ota_ratio bench at typical (schematic), the delay from the same deck at fast_hot without mismatch, and the depth from the notch bench at typical (zn_core extracted).

## f_p under mismatch

The notch bench with 30 samples at typical (`signoff sim signoff/zapnotch.toml notch --corner typical --samples 30 -j 2`, zn_core extracted) keeps every sample at the nominal run's bias and prints each sample's f_p.

| Commit | f_p mean | sigma | range | depth, mean less three sigma |
|---|---|---|---|---|
| e522ac0 | 0.9973 MHz | 2.21 % | 0.962 to 1.046 MHz | 26.5 dB |
| 4839cda | 0.9978 MHz | 1.73 % | 0.970 to 1.035 MHz | 26.0 dB |

The row asks for 1.5 %. gm enters f_p as its square root, so the gm sigma of 4.80 % on commit e522ac0 alone gives about 2.4 %, as much as the bench measured. The bias chain adds little by Pelgrom (XMGD and XMref 4.5 by 18 um at 0.78 mV sigma VT, XMptd 4 by 4 um at 1.1 mV with XMtail eight of it, 0.6 % of tail current). On commit 4839cda the notch offset from each sample's own f_p has a sigma of 1.29 % (2.10 % on commit dec31de). The row is still missed by 0.23 %. A further halving of the copies' gain error at the same current needs units near 0.5 by 0.9 um and 1 by 0.8 um, with the delay and cascode bias of the attempt above.

## Degenerated mirrors (kept)

The copies were made to match by resistors instead of by area. Each mirror unit of commit e522ac0 keeps its size and gets an rppd resistor in its source, 20 kOhm a NMOS unit (0.1 V at the 1 MHz setting) and 10 kOhm a PMOS unit, with the two cascode-bias replicas degenerated at the same current density so that the cascodes follow the sources. The kit gives rppd 1.5 % sigma of sheet resistance on 1 um2, so a 19 um2 resistor matches to about 0.34 %. The longer units of commit 4839cda were not taken.

| Version, 30 samples at typical (schematic) | gm_z sigma | Copy ratio sigma | Excess delay of z, typical |
|---|---|---|---|
| commit e522ac0 | 4.80 % | 3.60 % | 0.98 ns |
| 20 kOhm on every unit (scratch) | 1.34 % | 1.20 % | 1.28 ns |
| 20 kOhm NMOS, 10 kOhm PMOS (commit 4efb4ab) | 1.21 % | 1.08 % | 1.31 ns |
| 10 kOhm on every unit (scratch) | 1.96 % | 1.50 % | 1.14 ns |

The figures are gm_nom of the ota_gm bench and ratio_error_pct and delay_z_ns of the ota_ratio bench (`signoff sim benches/cells/cells.toml ota_ratio ota_gm --corner typical --samples 30`). With 20 kOhm on the PMOS units too, the output cascode XMcpz lost saturation at the 1.64 MHz setting at slow_hot (-65 mV, margin bench), which the 10 kOhm PMOS resistors restore (123 mV there, 52 mV least over the four corners and both tuning ends).

The added delay costs notch depth. On the merged circuits the notch bench gave 28.6 dB at typical and 25.9 dB at fast_hot before the resistors and 26.7 and 24.3 dB after them (commits d003431 and 4efb4ab, zn_core extracted), and the 30 samples at typical gave f_p sigma over mean 1.56 % (0.973 to 1.032 MHz), against 1.73 % for the longer units.

The bias aim had to change with the resistors: gm now peaks near 8 uA of IBGM, where the degenerated mirrors run out of headroom, and falls beyond it, so the aim takes the rising branch of gm only.
