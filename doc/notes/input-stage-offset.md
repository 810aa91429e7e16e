# zn_input: DC imbalance of source and sink

## Symptom

The first full sign-off run showed the standing output current at 2 uA DC input spread from 7.5 uA (slow_cold) over 13.5 uA (typical) to 25 uA (fast_hot), against about 18 uA by design (settle bench, final value). At slow_cold the stretch THD row read -16 dB, because the output current ran out during the 11 uA peaks of its input.

## Cause

The input stage's 30 uA PMOS source into Z came from the PMOS line, and its 30 uA NMOS sink at IN came straight from NFIX. The two mirror paths differ in Vds and in their corner behaviour, so their difference, which flows into Z, was several microamperes and changed sign over the corners. The OTA sinks it at Z, and its copy zc returns it at S, where it adds to the input current that the output mirror takes from the standing current at OUT.

## Fix

The sink now mirrors an NMOS diode that is fed by a PMOS unit of the same line, behind a cascode on the same gate line as the source's cascode, so that source and sink see the same Vds. The current into Z with 2 uA of photocurrent is 1.98 uA at every corner (input_ac cell bench). A row of the project's own (out_current_min) now holds the lowest output current with 11 uA peak at IN to at least 1 uA.
