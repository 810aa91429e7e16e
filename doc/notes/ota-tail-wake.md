# zn_ota: tail mirror size and the wake-up

## Symptom

With the tail mirror at 6.5 by 9.4 um a finger (XMptd one finger, XMtail eight), the settle bench at slow_hot gave 6.52 us and the output rang 5 uA about its final value after the hand-over. A probe of the same deck showed the tail gate line ptail reaching its level only 2 us after PD fell, while Z ran down to 0.4 V.

## Cause

The nine fingers hold about 550 um2 of gate, which IBGM (1.3 uA) has to pull 1.1 V down from VDD at wake-up. The OTA gives no current until then, and the filter's loop starts from wherever Z and X have drifted.

## Fix

The mismatch of the gm chain is sized for about 0.5 % of tail current per mirror, well below the OTA's copies (6.6 % of gm over 30 samples): XMGD and XMref 4.5 by 18 um near 0.4 V of overdrive (0.78 mV sigma VT each), XMptd 4 by 4 um and XMtail eight of it (1.1 mV sigma VT a finger). The tail line then settles within 0.5 us of PD falling (probe of the settle deck at slow_hot, schematic, zn_core extracted).
