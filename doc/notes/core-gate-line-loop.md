# zn_core: gate-line loops

Each half of the array copies the current of one output follower. A loop holds the gate line of each half so that the eight reference units carry exactly the follower current. In the PMOS half the error current leaves FP through the common-gate XCP into HP, which integrates it on XCHP and the gate of XFP, and the follower XFP drives GP, the gates of the reference units. The NMOS half is the mirror image (XCN, HN, XCHN, XFN, GN). The array gates hang behind a switch and an rhigh resistor for each bit, so the loop sees them only partly at its crossover.

The loop has three poles: HP (dominant), GP (follower output into the reference gates and the wire load) and FP (XCP source). The sizes below keep the step overshoot under 15 % at every corner and code while the loop stays fast enough for the array path delay that the notch needs (see the design note on the notch zero offset).

| Part | Choice | Reason |
|---|---|---|
| XCHP, XCHN | 45 fF each | with the follower gates, about 0.1 pF at HP and HN |
| XFP, XFN | 32 um and 64 um at 7 and 12 uA | GP and GN poles above the crossover; XFP has its bulk on VDD, so no well of its own sits on GP |
| XCP, XCN | four copies of the bias current | FP and FN poles; the cascode widths follow the density of the array cascodes |
| XHPC | cascode on the HP sinks | keeps the DC loop gain, else the array ratio reads about 0.5 % low |
| reference units | 0.8/3.2 um PMOS, 0.9/5.4 um NMOS | light gate lines; 1.2/7.2 um NMOS units gave 14 to 19 % overshoot at fast_hot |

## Stability row

The core_loop bench steps the follower current by 0.5 uA with a 0.5 ns edge, from a bench source with 10 MOhm and 80 fF across it into X, which carries its wire load but not C1, so that the followers take the whole step. IBRX is 1 uA through a kit mirror, within 15 % of the 1 MHz setting at every corner. The rows gate_loop_p and gate_loop_n take the largest overshoot of GP and GN over codes 8, 16 and 31 against the mean of the last 100 ns of a 600 ns record, 400 ns after the step.

| Corner | GP at 8, 16, 31 | GN at 8, 16, 31 |
|---|---|---|
| typical | 5.3, 5.3, 6.8 % | 8.4, 8.2, 8.8 % |
| slow_cold | 2.6, 2.5, 3.4 % | 5.2, 5.1, 5.4 % |
| fast_hot | 8.5, 9.0, 11.6 % | 11.7, 12.0, 13.7 % |

These come from `signoff sim signoff/zapnotch.toml core_loop` on the schematic at commit 61644d4. About 4 % of each figure is a slow tail of some 100 ns in which the step shifts between the two followers (GP dips, GN stays high). The output current of the array shows no overshoot, because the bit resistors filter it.

## History

The first loops had only device capacitance at HP and HN and crossed over near 600 MHz. They oscillated in the whole-filter transient ("timestep too small" at 1.5 to 16 us, HP and HN swinging 2 to 3 V), which AC analysis around the DC solution can't show. A 0.5 pF cap_cmim at HP and HN stopped it, but put the array path pole at 15 MHz at code 8 and the array path delay at 21 ns at 1 MHz, which moved the notch zero 1.3 to 1.9 % below f_p. The present loops replace that compensation.
