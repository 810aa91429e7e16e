# zapnotch

zapnotch is a current-mode biquad for the monitor-photodiode channel of a laser-driver controller. It removes the 1 MHz supervisory pilot tone (notch), passes it (all-pass) or passes the photocurrent straight through (direct, inverting), and the 5-bit gain code alone selects the mode. The circuit is one single-Z-copy controlled-gain voltage differencing current conveyor (ZC-CG-VDCC) around two 20 pF MIM capacitors, in IHP SG13G2 sg13_hv devices on a 3.0 to 3.6 V rail. The conveyor core with its current array is drawn and extracted; the other blocks are schematics.

```
 photodiode                    +------ C2 (20 pF) ------+
 (5 pF)                        |                        |
 IN --[zn_input]--> Z ---------+---[zn_ota]--- zc ----->S --[zn_output, -1]--+
                    |               z  n  p=VREF                             |
                  Y [zn_core: conveyor] X                                    +--> OUT
                                  |---- C1 (20 pF) -- VSS                    |
                                  +-- gate lines --[zn_core: array, B]-------+
                                                        ^ [zn_decode] B4..B0
```

The OTA drives gm (VREF - V_X) into Z and its inverted copy into S, so S receives exactly the input current. The conveyor follows Z at X with a series resistance Rx set by its bias current, and the array returns B = code/8 times the conveyor's X current at OUT. With C1 = C2 = C the transfer is

    I_OUT / I_IN = -(s^2 C^2 Rx + s C (1 - B) + gm) / (s^2 C^2 Rx + s C + gm)

so f_p = sqrt(gm / (C^2 Rx)) / (2 pi), Q = sqrt(gm Rx), and the gain at f_p is 1 - B. Code 8 gives the notch, code 16 the all-pass and code 0 the direct transfer. At 1 MHz and Q = 2, gm is 251 uS and Rx is 15.9 kOhm.

## Results

The datasheet (doc/datasheet.md) gives the electrical characteristics with their minimum, typical and maximum, the curves, the setting of the bias currents and what was not verified. The table below gives every locked row of the specification with its worst corner over typical, slow_cold, slow_hot and fast_hot. The bias is set for 1 MHz and Q = 2 at each corner and never trimmed per sample; the run bench puts its tone on 1 MHz.

| Row | Limit | Figure | Worst at | From |
|---|---|---|---|---|
| notch_depth | at least 26 dB | 26.08 dB (29.13 at typical, 30.53 at slow_cold, 42.22 at slow_hot) | fast_hot | extracted core |
| notch_depth_mismatch | mean less 3 sigma at least 20 dB | 25.12 dB (30 untrimmed samples at the nominal bias, 26.1 to 33.4 dB) | typical | extracted core |
| tune_fp_low | at most 0.4 MHz | 0.3903 MHz | typical | extracted core |
| tune_fp_high | at least 1.6 MHz | 1.639 MHz | fast_hot | extracted core |
| tune_q_min | at least 1.7 | 2.059 | typical | extracted core |
| tune_q_max | at most 2.3 | 2.250 | fast_hot | extracted core |
| allpass_flatness | at most 2 dB | 1.41 dB (0.64 at typical, 0.59 at slow_cold, 0.73 at fast_hot) | slow_hot | extracted core |
| settle | at most 5 us | 4.55 us (3.95 at typical, 4.09 at slow_cold, 4.24 at slow_hot) | fast_hot | extracted core |
| active_power | at most 1.0 mW | 0.795 mW at the 1 MHz setting (1.163 mW at the 1.6 MHz setting that the power bench also aims at, not a row) | typical | extracted core |
| pd_current | at most 1 uA | 0.740 uA | fast_hot | extracted core |
| function_typical | at least 26 dB | 29.58 dB (tone on 1 MHz) | typical | extracted core |
| function | at least 26 dB | 26.60 dB (30.58 at slow_cold, 29.35 at slow_hot) | fast_hot | extracted core |
| input_stability | at most 15 % | 2.01 % | slow_cold | extracted core |
| output_stability | at most 15 % | 0.59 % (0.5 ns edge inside the whole filter) | fast_hot | extracted core |
| model_fp | at most 3 % | 0.055 % | slow_cold | model and extracted core |
| thd_allpass (stretch) | at most -36 dB | -25.0 dB, missed (-25.5 at typical, -28.0 at slow_hot) | fast_hot | extracted core |
| tune_q1_fp_low (stretch) | at most 0.3 MHz | 0.298 MHz, met | slow_hot | extracted core |
| tune_q1_fp_high (stretch) | at least 2.5 MHz | not reached: the Rx it needs is below the least that the conveyor gives (4.9 kOhm at 40 uA of IBRX at slow_hot) | every corner | extracted core |

The rows of the later revision (trim_function_typical, trim_function and the logic rows) have no bench yet and stand in the pending list.

Rows of the project's own:

| Row | Limit | Figure | Worst at | From |
|---|---|---|---|---|
| notch_zero_offset | zero within 0.3 % of f_p at codes 7, 8, 9 | +0.92 %, unmet (+0.06 at typical, -0.21 at slow_cold, +0.16 at fast_hot) | slow_hot | extracted core |
| fp_sigma | sigma of f_p over its mean, 30 samples, at most 0.015 | 0.0146, with little margin (0.0134 on the same circuits with the mismatch draws falling on other devices, commit b48795b) | typical | extracted core |
| fp_supply | f_p from 3.0 to 3.6 V at a held bias within 0.5 % | +0.83 %, unmet (+0.75 to +0.83 % at every corner) | fast_hot | extracted core |
| active_power_margin | at most 0.90 mW | 0.795 mW | typical | extracted core |
| notch_depth_mismatch_margin | mean less 3 sigma at least 24 dB | 25.12 dB | typical | extracted core |
| ota_ratio_sigma | z/zc copy ratio of zn_ota, sigma over 30 samples at most 1.5 % | 1.08 % | typical | schematic of zn_ota |
| wake_peak | at most 5 uA above final after PD falls | 0.57 uA | fast_hot | extracted core |
| wake_min | at least 1 uA after first reaching half | 9.25 uA | slow_hot | extracted core |
| gate_loop_p, gate_loop_n | step overshoot at most 15 % at codes 8, 16, 31 | 7.7 % (GP) and 11.0 % (GN); not measured at slow_cold, where the deck's step is too small against the drift of the larger loop capacitors | fast_hot | extracted core |
| core_startup | supply current after a 100 us ramp within 1 % of its value after a wake-up | 1.0001 to 1.0012 | slow_cold | extracted core |
| out_compliance_low, out_compliance_high | OUT between 0.5 and 1.5 V in the whole-circuit transient | 0.781 V (fast_hot) to 0.966 V (slow_cold) | | extracted core |
| out_current_min | at least 1 uA into the next stage with 11 uA peak at IN | 8.11 uA | slow_hot | extracted core |

At the 1 MHz setting at typical the pin currents are IBGM 1.289 uA and IBRX 2.50 uA (notch bench of the sign-off run). Over the 30 mismatch samples f_p spreads from 0.971 to 1.039 MHz; the OTA's gm, which entered f_p through its output copies, now spreads 1.21 % (ota_gm cell bench, 30 samples, commit 4efb4ab) since its mirrors are degenerated, and the copy ratio 1.08 %. OUT's compliance sweep now runs with the cell benches (`make cells`) and was not run again on the present zn_output.

Where the figures come from: every figure in the two tables is from `.ci/run` on a clean clone of commit 936a51b (`signoff run` of signoff/zapnotch.toml, SIGNOFF OPEN with only the pending items open, and of signoff/zn_core.toml, SIGNOFF PASS), with the drawn zn_core extracted (capacitance only) and the other blocks from their schematics with estimated wire and junction loads; signoff's report words each row 'on the schematic' because five of the six blocks are. A run of the same sign-off on commit b48795b, before one n-well tie was added to the core's layout for the kit's LU.a rule, gave the same figures within 0.01 dB and 0.01 % except for the mismatch rows, whose draws fall on other extracted devices (f_p sigma over mean 0.0134, depth mean less three sigma 25.04 dB). The output of the whole-circuit transient at typical below is from an earlier commit (674b6bf) and was not drawn again:

![Whole-circuit transient at typical](doc/plots/run_typical.png)

## Layout

zn_core, the conveyor with both halves of its current array, is drawn by one klayout.db script with the kit's PCells (`make layout`, into build/layout/). The reference and array units of each half are interleaved common-centroid with dummy rows and columns; the follower devices XMN1 and XMN2 and the NMOS gate-line follower XFN sit in isolated p-wells over nBuLay, and every other NMOS keeps its bulk on VSS. The core is 132.8 by 361.1 um. signoff/zn_core.toml runs the kit's KLayout DRC (clean), signoff's LVS (match), capacitance extraction and the block's own row array_ratio, which reads 0.9955 (slow_cold) to 0.9986 (fast_hot) over the four corners and ends in SIGNOFF PASS. The project's own rule script (`make layout-rules`) measures LU.b and the wide-metal spacing rules of the specification with klayout.db on the built GDS; the core has no TopMetal2, and the script says so rather than counting it as passed. The junctions of the isolated p-wells and of the n-wells on signal nets, which the extraction leaves out, are carried as estimated loads on A, B, KP, X, GP and GN in the top cell.

![zn_core layout](doc/plots/zn_core_layout.png)

## Sign-off

The project's sign-off is the `signoff` command, which the project needs installed on the machine (see `signoff help`). It runs every configuration in signoff/: signoff/zapnotch.toml runs the whole filter at the typical, slow_cold, slow_hot and fast_hot corners on the extracted core, the model bench, the supply bench, the 30-sample mismatch runs of the notch and of the OTA's copy ratio, and the two planted circuit faults (the output mirror's output device and the zc copy's PMOS output each typed at a wrong length; the second shows in the model bench's copy ratio), and holds each figure to the locked limits in `signoff/zapnotch.limits.toml`; signoff/zn_core.toml runs DRC, LVS and extraction of the drawn core, its row array_ratio and the planted layout fault. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a run ends in SIGNOFF OPEN.

## Getting started

On a fresh machine with ngspice, the IHP SG13G2 kit in `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE` and `signoff`, this command makes a virtual environment under build/ from that Python (so that the rule script's tests find KLayout's module) with the Python packages, then runs the tests, builds the core's layout, runs the rule script and the whole sign-off of both configurations; `make main` then runs the whole-circuit transient at typical with a plot of its output in doc/plots/:

    "$PYTHON_EXE" -m venv --system-site-packages build/venv && export PATH=$PWD/build/venv/bin:$PATH && python -m pip install numpy scipy control matplotlib pytest && make check
    make main

On commit 936a51b `.ci/run` took 18 minutes of wall time and 131 CPU-minutes (7,786 s user and 86 s system) on a machine with 8 cores, from a clean clone with an empty HOME.

`make test` runs the unit tests alone, `make cells CORNER=slow_cold` runs the cell benches of the blocks at one corner, and `make crossings` runs the shortest bench of each block and the whole-filter notch and settle benches once at six crossings of the corners (see the crossings record, Corner crossings). While designing, `signoff sim signoff/zapnotch.toml BENCH --corner typical` runs one bench at one corner.

## Ports

| Port | Type | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IN | analog in | photodiode anode, current flows in. The rows are taken at 2 uA DC (with up to 1 uApk on it), the all-pass THD and the least OUT current at 5 uApk on 6 uA DC. With 12 uA DC the all-pass flatness fails at slow_hot. The DC input that the filter takes falls toward the low end of the tuning range, so that at the 0.4 MHz setting 12 uA stops the filter |
| OUT | analog out | sources a standing current less the filtered input current into the next stage's NMOS mirror input (inverting transfer). With 2 uA at IN the standing output at code 8 is 18.5 to 20.7 uA over the four corners (settle bench of the sign-off run), and it falls as the code rises |
| IBGM | bias in | sinks the bias current that sets gm (1.289 uA at the 1 MHz setting at typical, sign-off run) |
| IBRX | bias in | sinks the bias current that sets Rx (2.50 uA at the 1 MHz setting at typical, sign-off run) |
| PD | digital in | 3.3 V CMOS, high is power-down |
| B4 to B0 | digital in | 3.3 V CMOS, B = code/8; codes above 16 peak at f_p and are not covered by the specification |

## Blocks

| Cell | Function |
|---|---|
| zn_bias | IBGM into a 4.5 by 18 um diode and IBRX into a three-unit NRX diode, each with its release switch; a 5 uA reference from a Vgs/R loop on rppd, without a supply term; VREF at 5/9 of VDD; the wake window that shorts C2 and lets it go on a ramp; power-down buffers and the holds of Z, X and S at VREF |
| zn_input | common-gate input stage, 20 uA, that keeps the photodiode capacitance off Z |
| zn_ota | PMOS differential pair with wide-swing cascoded mirror outputs z and zc; the mirrors are degenerated by rppd resistors so that the copies match by the resistors |
| zn_core | drawn leaf: translinear class-AB follower from Z (Y) to X with its reference units, the two gate-line loops, and the binary-weighted array (units 1 to 16 in each half, the unit one eighth of the reference), each bit behind its switch and an rhigh resistor that gives every bit the same delay |
| zn_decode | the code decode and its power-down gating, undrawn |
| zn_output | 1:1 inverting mirror (14 by 7 um devices at 20 uA, 0.6 pF on the mirror gate) whose input S is held at VREF by a flipped follower with a replica servo, the standing source at OUT, and the sequenced wake-up that hands OUT over after the loop has started |

The top cell `zapnotch` (cells/zapnotch.spice) holds the six blocks, C1 and C2 (cap_cmim, 115.4 um square), the estimated wire loads between blocks, C2's estimated bottom-plate capacitance at S and the well junctions of the drawn core. Each block is one hand-written SPICE subcircuit in cells/.

Every deck that the filter benches write sets `rshunt=1e12`, `gmin=1e-11` and `abstol=1e-12`, and the AC decks start their DC solution from the node voltages of a wake-up transient, without which ngspice finds no DC solution at some settings (see the design note on the whole-filter DC solution).

## Benches

The filter benches (notch, allpass, tune, run, settle, power, thd, supply, model) are one Python command each (`python3 -m zapnotch.benches NAME`). Each first sets the bias currents for its corner: it characterises gm against IBGM on zn_ota and Rx against IBRX on zn_core with zn_bias making their lines, reads the MIM capacitance of the corner, aims at the f_p and Q wanted on the falling branch of Rx, and then corrects f_p by up to two AC passes of the whole filter that scale both currents together. f_p and Q are read from f times |V(X)|. No bench trims B or the capacitors, and each mismatch sample takes the pin currents of the nominal run at its corner. The photodiode is a current source with 5 pF and 100 MOhm across it, the bias currents come from kit PMOS mirrors on VDD, PD and the code pass through inverters of kit devices with 5 ns edges, and OUT drives a diode-connected sg13_hv_nmos of 10 um by 2 um. The benches of one corner share one bias search: the first to need it runs it and stores the currents and the nodeset under build/bias/, keyed by a digest of the models, the netlists, the bench code and the target, and the others read it. The supply bench (`python3 -m zapnotch.benches supply`) sets the bias at the corner's own supply and reads f_p again at 3.0 and 3.6 V with the pin currents held. The plain decks in benches/ hold the power-down current, the step responses of the input and output stages, the gate-line loop steps and the core's start-up on a slow supply ramp. The cell benches of the blocks are in benches/cells/, with OUT's compliance sweep (`make cells`).

## Model

zapnotch/model.py is a behavioural model of the filter built from block terms: gm and the zc copy with their delays, the follower gain and the X impedance of the conveyor, B with the array's ratio error and delay, the output mirror's gain, delay and Z_S, the parasitic capacitance and conductance at Z, X and S, the output admittances at OUT, and C1 and C2 of the MIM at the corner. It solves the three node equations of Z, X and S at each frequency and reads f_p, Q, the notch and the all-pass deviation as the benches do. zapnotch/blocks.py holds the block benches that give both the bias setting and the model its terms. The model bench (`python3 -m zapnotch.benches model`) sets the bias, characterises each block at the filter's own node levels, builds the model, runs the whole filter at the same bias and prints both side by side; the row model_fp holds the difference in f_p. The unit tests reproduce the reference paper's figures (f_p of 1 MHz and Q of 3 from gm 1.88 mS, Rx 4.77 kOhm and 100 pF, and notch gains of -6.0 and -14.0 dB at B of 0.5 and 0.8).

At the 1 MHz setting the model and the transistors agree as follows (model bench, signoff sim on the netlists of commit dec31de):

| Corner | f_p, transistors / model | Q | notch offset from f_p | depth | rejection on 1 MHz | all-pass deviation |
|---|---|---|---|---|---|---|
| typical | 0.9999 / 1.0002 MHz | 2.080 / 2.072 | -0.08 / -0.10 % | 40.6 / 41.5 dB | 40.1 / 40.6 dB | 0.23 / 0.12 dB |
| slow_cold | 0.9998 / 1.0009 MHz | 2.066 / 2.061 | +0.09 / -0.01 % | 37.9 / 37.8 dB | 38.0 / 37.5 dB | 0.47 / 0.39 dB |
| fast_hot | 1.0000 / 1.0000 MHz | 2.071 / 2.066 | -0.13 / -0.13 % | 35.0 / 35.4 dB | 34.6 / 34.9 dB | 0.23 / 0.22 dB |

Long runs through the model are make targets whose records are in doc/: `make mismatch-map` (1,000 draws with the block sigmas of 30 mismatch samples, doc/mismatch-map.md), `make tuning-map` (f_p and Q over IBGM and IBRX at each corner, doc/tuning-map.md) and `make noise` (input-referred noise estimated from .noise of each block, doc/noise.md). `make datasheet-plots` redraws the datasheet's responses and wake-up curves.

## Open items

`signoff/pending` lists every row that is not met yet, with its reason, the cases not yet run on the present circuits, the block budgets of the plan that the cell benches still miss, and the rows and parts of the specification's later revision (the pilot trim loop) that are not built yet. CI prints it before the sign-off run. Of the specification's rows of this revision all are met at the four corners. Of the project's own rows, the notch zero leaves its 0.3 % window at slow_hot (+0.92 %), f_p moves 0.75 to 0.83 % from 3.0 to 3.6 V against 0.5 %, and the gate-line step deck cannot read the loop at slow_cold. At the six crossings that the crossings record ran (run on commit 86ac508) the zero leaves its window at three, the depth falls to 25.0 dB at fast silicon, -20 C and 3.0 V, the settle time reaches 5.71 us and the wake-up excursion 11.3 uA with low passives at slow, cold silicon, and the margins at the tuning ends fall under 50 mV with the passives crossed. Fast silicon at -20 C and 3.6 V, which is not among the six, fails as it does at 3.0 V, with a tone on 1 MHz rejected by less than 26 dB and the depth at the limit. Each case is listed.

## Repository

| Path | Contents |
|---|---|
| cells/ | the six blocks and the top cell |
| layout/ | the layout script of zn_core, its rule script, picture script and the array ratio deck |
| benches/ | plain sign-off decks; benches/cells/ the cell benches and their configuration; the crossings configuration; long.toml, the long runs through the model |
| zapnotch/ | filter benches, block characterisation, the behavioural model, its maps and noise estimate, measurements, plots |
| signoff/ | the two configurations, the locked limits copied from the project's lock, the pending list |
| tests/ | unit tests; tests/faults/ the planted faults |
| doc/ | datasheet, design review, crossings record, the model's records, design notes (doc/notes/), records of attempts at unmet rows (doc/attempts/), plots |
