# zapnotch

zapnotch is a current-mode biquad for the monitor-photodiode channel of a laser-driver controller. It removes the 1 MHz supervisory pilot tone (notch), passes it (all-pass) or passes the photocurrent straight through (direct, inverting), and the 5-bit gain code alone selects the mode. The circuit is one single-Z-copy controlled-gain voltage differencing current conveyor (ZC-CG-VDCC) around two 20 pF MIM capacitors, drawn in IHP SG13G2 sg13_hv devices on a 3.0 to 3.6 V rail.

```
 photodiode                    +------ C2 (20 pF) ------+
 (5 pF)                        |                        |
 IN --[zn_input]--> Z ---------+---[zn_ota]--- zc ----->S --[zn_output, -1]--+
                    |               z  n  p=VREF                             |
                  Y [zn_conveyor] X                                          +--> OUT
                                  |---- C1 (20 pF) -- VSS                    |
                                  +-- reference lines --[zn_barray, B]-------+
```

The OTA drives gm (VREF - V_X) into Z and its inverted copy into S, so S receives exactly the input current. The conveyor follows Z at X with a series resistance Rx set by its bias current, and the array returns B = code/8 times the conveyor's X current at OUT. With C1 = C2 = C the transfer is

    I_OUT / I_IN = -(s^2 C^2 Rx + s C (1 - B) + gm) / (s^2 C^2 Rx + s C + gm)

so f_p = sqrt(gm / (C^2 Rx)) / (2 pi), Q = sqrt(gm Rx), and the gain at f_p is 1 - B. Code 8 gives the notch, code 16 the all-pass and code 0 the direct transfer. At 1 MHz and Q = 2, gm is 251 uS and Rx is 15.9 kOhm.

## Results

Every locked row of the specification, with the worst corner.

| Row | Limit | Figure | Worst at | From |
|---|---|---|---|---|
| notch_depth | at least 26 dB | 34.6 dB (38.7 dB at typical, 49.1 dB at slow_cold) | fast_hot | schematic |
| notch_depth_mismatch | mean less 3 sigma at least 20 dB | 21.1 dB (30 samples, 32.4 to 58.5 dB) | typical | schematic |
| tune_fp_low | at most 0.4 MHz | 0.390 MHz | slow_cold | schematic |
| tune_fp_high | at least 1.6 MHz | 1.639 MHz | typical | schematic |
| tune_q_min | at least 1.7 | 1.999 | fast_hot | schematic |
| tune_q_max | at most 2.3 | 2.098 | typical | schematic |
| allpass_flatness | at most 2 dB | 1.04 dB | fast_hot | schematic |
| settle | at most 5 us | 4.80 us (4.16 us at typical) | slow_cold | schematic |
| active_power | at most 1.0 mW | 0.835 mW (1.206 mW at the 1.6 MHz setting, not a row) | typical | schematic |
| pd_current | at most 1 uA | 0.407 uA | fast_hot | schematic |
| function_typical | at least 26 dB | 38.6 dB | typical | schematic |
| function | at least 26 dB | 34.5 dB | fast_hot | schematic |
| input_stability | at most 15 % | 0.003 % | fast_hot | schematic |
| output_stability | at most 15 % | 8.3 % | slow_cold | schematic |
| model_fp | at most 3 % | not measured: the model is not built yet | | pending |
| thd_allpass (stretch) | at most -36 dB | -34.5 dB, missed (-37.1 dB at its best corner) | slow_cold | schematic |
| tune_q1_fp_low (stretch) | at most 0.3 MHz | not printed: the two f_p corrections ended 3 to 7 % off the 0.3 MHz target (0.279 to 0.291 MHz), outside the bench's 1 % | every corner | schematic |
| tune_q1_fp_high (stretch) | at least 2.5 MHz | not reached: the Rx it needs (2.9 to 3.5 kOhm) is below the lowest that IBRX up to 40 uA gives (3.9 to 4.2 kOhm) | every corner | schematic |

Rows of the project's own: the OUT voltage stays between 0.81 V (slow_cold) and 0.97 V (fast_hot) in the whole-circuit transient (0.5 to 1.5 V required), and OUT still sources 4.7 uA (slow_cold) into the next-stage diode with 11 uA peak at IN (at least 1 uA required).

All figures come from `.ci/run` on a clean clone of commit 30c10b6 (`signoff run signoff/zapnotch.toml`, SIGNOFF OPEN with model_fp the only open row), and a second run on commit 1f83efd, which changed only comments and an import, gave the same table, on the schematic netlists with estimated wire loads. Nothing is extracted yet. The output of the whole-circuit transient at typical from that run:

![Whole-circuit transient at typical](doc/plots/run_typical.png)

## Sign-off

The project's sign-off is the `signoff` command, which the project needs installed on the machine (see `signoff help`). It runs the benches at the typical, slow_cold and fast_hot corners, the 30-sample mismatch run, and the planted faults, and holds each figure to the locked limits in `signoff/zapnotch.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, the run ends in SIGNOFF OPEN.

## Getting started

On a fresh machine with ngspice, the IHP SG13G2 kit in `$PDK_ROOT` and `signoff`, these two commands set up the Python packages and run the tests and the whole sign-off, and then the main job (the whole-circuit transient at typical, with a plot of its output in doc/plots/):

    python3 -m pip install numpy scipy control matplotlib pytest && make check
    make main

`make test` runs the unit tests alone, and `make cells CORNER=slow_cold` runs the cell benches of the blocks at one corner. While designing, `signoff sim signoff/zapnotch.toml BENCH --corner typical` runs one bench at one corner.

## Ports

| Port | Type | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IN | analog in | photodiode anode, current flows in, 0 to 12 uA |
| OUT | analog out | sources a standing current less the filtered input current into the next stage's NMOS mirror input (inverting transfer). With 2 uA at IN the standing output is 13.6, 23.4 and 42.1 uA at slow_cold, typical and fast_hot (settle bench), because it follows the fixed reference. Compliance 0.5 to 1.5 V |
| IBGM | bias in | sinks the bias current that sets gm (1.27 uA for 251 uS at typical) |
| IBRX | bias in | sinks the bias current that sets Rx (0.98 uA for 15.9 kOhm at typical) |
| PD | digital in | 3.3 V CMOS, high is power-down |
| B4 to B0 | digital in | 3.3 V CMOS, B = code/8; codes above 16 peak at f_p and are not covered by the specification |

## Blocks

| Cell | Function |
|---|---|
| zn_bias | IBGM and IBRX input diodes with release switches, a 5 uA kit-resistor reference, VREF at VDD/2, the Rx wake-up boost, power-down buffers and the holds of Z, X and S |
| zn_input | common-gate input stage, 30 uA, that keeps the photodiode capacitance off Z |
| zn_ota | PMOS differential pair with wide-swing cascoded mirror outputs z and zc |
| zn_conveyor | translinear class-AB follower from Z to X, with the reference devices and buffered gate lines of the array |
| zn_barray | binary-weighted units 1 to 16 in each half, unit one eighth of the reference, switched by B4 to B0 |
| zn_output | 1:1 inverting mirror whose input S is held by a flipped follower, and the standing source at OUT |

The top cell `zapnotch` (cells/zapnotch.spice) holds the six blocks, C1 and C2 (cap_cmim, 115.4 um square) and the estimated wire loads. Each block is one hand-written SPICE subcircuit in cells/.

Every NMOS of zn_conveyor whose source is not at VSS is simulated as sg13_hv_nmos with its bulk on its own source, which stands for the kit's isolated HV NMOS in the layout. Every deck that the filter benches write sets `rshunt=1e12`, `gmin=1e-11` and `abstol=1e-12`, and the AC decks start their DC solution from the node voltages of a wake-up transient, without which ngspice finds no DC solution at some settings (see the design note on the whole-filter DC solution in doc/notes/).

## Benches

The filter benches (notch, allpass, tune, run, settle, power, thd) are one Python command each (`python3 -m zapnotch.benches NAME`). Each first sets the bias currents for its corner: it characterises gm against IBGM on zn_ota and Rx against IBRX on zn_conveyor with zn_bias making their lines, reads the MIM capacitance of the corner, aims at the f_p and Q wanted, and then corrects f_p by up to two AC passes of the whole filter that scale both currents together. f_p and Q are read from f times |V(X)|. No bench trims B or the capacitors. The photodiode is a current source with 5 pF and 100 MOhm across it, the bias currents come from kit PMOS mirrors on VDD, PD and the code pass through inverters of kit devices with 5 ns edges, and OUT drives a diode-connected sg13_hv_nmos of 10 um by 2 um. The plain decks in benches/ hold the power-down current and the step responses of the input and output stages. The cell benches of the blocks are in benches/cells/.

## Open items

`signoff/pending` lists every row that is not met yet and every part that is not built yet, with its reason, and the block budgets of the plan that the cell benches still miss. CI prints it before the sign-off run. Not built yet: the Python model and its comparison with the transistors, the drawn and extracted core with its own configuration and rule script, the layout and model faults, the runs at the crossings of the ranges, and the datasheet.

## Repository

| Path | Contents |
|---|---|
| cells/ | the six blocks and the top cell |
| benches/ | plain sign-off decks; benches/cells/ the cell benches and their configuration |
| zapnotch/ | filter benches, measurements, plots |
| signoff/ | the configuration, the locked limits copied from the project's lock, the pending list |
| tests/ | unit tests; tests/faults/ the planted faults |
| doc/ | design review, design notes (doc/notes/), plots |
