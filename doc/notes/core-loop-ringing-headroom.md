# zn_core: NMOS gate line ringing after the headroom changes

## Symptom

With the headroom changes and the bit resistors at 0.225 of their old lengths (commit ec4d48e), the core_loop bench gave 48.1 % of overshoot on GN at code 31 at fast_hot, against 15 % for the row gate_loop_n (`signoff sim signoff/zapnotch.toml core_loop --corner fast_hot --samples 0`, zn_core extracted). GP read 14.3 %. The core of commit abb3a3e gives 12.9 % and 11.9 % in the same deck.

## Cause

Three changes lowered the phase margin of the NMOS loop. Runs of the same deck at fast_hot on the schematic of zn_core give the share of each:

| Core | GN worst |
|---|---|
| commit abb3a3e | 7.8 % |
| headroom changes, full bit resistors | 23.3 % |
| headroom changes, resistors at 0.225 | 38.5 % |
| as above, XFN with its bulk on VSS | 24.9 % |
| as above, 24 XFK copies (twice the XFN current) | 31.7 % |
| resistors at 0.225, XCHN 216 fF | 21.8 % |
| resistors at 0.225, XCHN 384 fF | 10.7 % |

XFN with its bulk on GN loses its body effect, so the follower's gain rises toward 1 and its output conductance falls from gm + gmb to gm, which raises the crossover and lowers the GN pole at once. The shorter bit resistors hang the array gates more directly on GN, and the NMOS units have 39 % more gate area.

## Fix

XCHN is 486 fF (18 by 18 um) and XCHP 294 fF (14 by 14 um). On the extraction (commit d41b098) the core_loop bench gives 7.7 % (GP) and 11.0 % (GN) at fast_hot.

Note that the larger capacitors add 4.7 ns of array path delay at typical (barray_delay, 8.93 to 13.59 ns at code 8) and 5.9 ns at slow_hot, which puts the notch zero back under f_p (see the note on the zero's corner spread). XFN in an isolated p-well stays, because HN has no room at slow_hot with the body effect. A separate gate bias for XHNC from a PMOS diode (1/3 um) on one NRX copy gave the same headroom with XFN on VSS (XHN1 to XHN4 51 mV at 0.39 MHz, slow_hot, schematic), and 24.8 % of GN overshoot at fast_hot with the 96 fF XCHN; it was not carried further.

## Slow_cold

At slow_cold the deck cannot measure either loop: the gate lines drift by about 1.5 mV over the 600 ns record, against a 0.4 mV step, and the post reports the step as too small against the ringing. The core of commit abb3a3e fails in the same way, so the drift comes from the bias that the deck's zn_bias sets at 1 uA of IBRX, not from the loop capacitors.
