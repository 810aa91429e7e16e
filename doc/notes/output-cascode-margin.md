# zn_output: output cascode margin at fast_hot

## Symptom

The margin cell bench (`signoff sim benches/cells/cells.toml margin`, schematic) gives zn_output -36, -45 and -56 mV at the low, mid and high settings at fast_hot, all at the output cascode XMCO. The same bench on commit daee164 gives the same figures, so the wake-up changes did not cause it.

| corner | settings | XMCO Vds, Vdsat | XMOUT Vds, Vdsat | least of zn_output | zn_input | commit |
|---|---|---|---|---|---|---|
| fast_hot | low, high | 0.138 V, 0.174 V; 0.120 V, 0.176 V | 0.584 V, 0.422 V; 0.580 V, 0.423 V | -56 mV (XMCO) | 215 mV | c2db2fd, daee164 |
| slow_cold | low, high | 0.354 V, 0.135 V; 0.341 V, 0.135 V | 0.522 V, 0.367 V; 0.521 V, 0.368 V | 9 mV (XMAT) | 166 mV | c2db2fd |
| slow_hot | low, mid | not listed | not listed | 19 mV (XMAT) | 202 mV | c2db2fd |

At slow_hot the high setting stops in the bias search (f_p 1.24 MHz at Q 1.43 after pass 1), as the tune bench does.

## Cause

OUT sits on the next-stage diode, 0.70 V at fast_hot against 0.86 V at slow_cold. The drain of XMOUT follows VBC less its cascode's Vgs and stays near 0.55 V at every corner, while XMOUT needs 0.42 V of Vdsat at fast_hot. Only about 0.1 V is left for XMCO, whose Vdsat is 0.18 V.

## Status

Open. VBC about 90 mV lower (XMBC about twice as wide) would leave roughly 30 mV on XMCO and 65 mV on XMOUT at fast_hot and raise XMCO's margin at slow_cold, but it takes the same 90 mV from the 70 mV that XMIN keeps with 14 uA into S (output_ac cell bench), so the bias of VBC needs a term that follows the next-stage diode rather than a plain shift. Not tried for lack of time; the output_ac, output_step and compliance benches would have to be run again with it.
