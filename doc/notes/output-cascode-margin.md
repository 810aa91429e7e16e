# zn_output: output cascode margin at fast_hot

## Symptom

The margin cell bench (`signoff sim benches/cells/cells.toml margin`, schematic) gives zn_output -36, -45 and -56 mV at the low, mid and high settings at fast_hot, all at the output cascode XMCO. The same bench on commit daee164 gives the same figures, so the wake-up changes did not cause it.

| corner | settings | XMCO Vds, Vdsat | XMOUT Vds, Vdsat | least of zn_output | zn_input | commit |
|---|---|---|---|---|---|---|
| fast_hot | low, high | 0.138 V, 0.174 V; 0.120 V, 0.176 V | 0.584 V, 0.422 V; 0.580 V, 0.423 V | -56 mV (XMCO) | 215 mV | c2db2fd, daee164 |
| typical | low to high | not listed | not listed | 88 mV (XMCO) | 189 mV | c2db2fd |
| slow_cold | low, high | 0.354 V, 0.135 V; 0.341 V, 0.135 V | 0.522 V, 0.367 V; 0.521 V, 0.368 V | 9 mV (XMAT) | 166 mV | c2db2fd |
| slow_hot | low, mid | not listed | not listed | 19 mV (XMAT) | 202 mV | c2db2fd |

At slow_hot the high setting stops in the bias search (f_p 1.24 MHz at Q 1.43 after pass 1), as the tune bench does.

## Cause

OUT sits on the next-stage diode, 0.70 V at fast_hot against 0.86 V at slow_cold. The drain of XMOUT follows VBC less its cascode's Vgs and stays near 0.55 V at every corner, while XMOUT needs 0.42 V of Vdsat at fast_hot. Only about 0.1 V is left for XMCO, whose Vdsat is 0.18 V.

## Status

Open. About 90 mV less on VBC would share the 0.1 V between XMCO and XMOUT at fast_hot, but it comes out of the margin that XMIN keeps with 14 uA into S, which the output_ac cell bench puts at 69, 69, 76 and 70 mV at typical, slow_cold, slow_hot and fast_hot (commit c2db2fd). A trial with XMBC twice as wide (1.6 by 18 um, not kept) moved VBC far more than that: the output_ac margin fell to -152, -135, -178 and -174 mV and the gain at low frequency to 0.985 to 0.991. VBC needs a term that follows the next-stage diode rather than a plain shift, and the output_ac, output_step and compliance benches must be run again with it.
