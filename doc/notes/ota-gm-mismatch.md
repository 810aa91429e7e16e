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
