# zapnotch datasheet

zapnotch is a current-mode biquad that you place in the monitor-photodiode channel of a laser-driver controller. It takes the photodiode current at IN and returns it, inverted, as a current into your next stage's NMOS mirror at OUT. The 5-bit code B4 to B0 alone chooses what happens to the 1 MHz pilot tone on the way: code 8 removes it (notch), code 16 passes it with flat magnitude (all-pass) and code 0 passes the current straight through (direct transfer). Two bias currents that you sink from IBGM and IBRX set the pole frequency f_p and the quality factor Q. The IP is built from IHP SG13G2 sg13_hv devices and runs from 3.0 to 3.6 V.

## Block diagram

```
 photodiode                    +------ C2 (20 pF) ------+
 (5 pF)                        |                        |
 IN --[zn_input]--> Z ---------+---[zn_ota]--- zc ----->S --[zn_output, -1]--+
                    |               z  n  p=VREF                             |
                  Y [zn_core: conveyor] X                                    +--> OUT
                                  |---- C1 (20 pF) -- VSS                    |
                                  +-- gate lines --[zn_core: array, B]-------+
   IBGM, IBRX, PD --[zn_bias]                           ^ [zn_decode] B4..B0
```

The OTA (zn_ota) drives gm (VREF - V_X) into Z and an inverted copy into S, so S receives the input current. The conveyor in zn_core follows Z at X through a series resistance Rx set by IBRX, and its array returns B = code/8 times the X current at OUT, where the output mirror (zn_output) adds the inverted S current. With C1 = C2 = C the transfer is

    I_OUT / I_IN = -(s^2 C^2 Rx + s C (1 - B) + gm) / (s^2 C^2 Rx + s C + gm)

so f_p = sqrt(gm / (C^2 Rx)) / (2 pi) and Q = sqrt(gm Rx), and the gain at f_p is 1 - B. At 1 MHz and Q = 2, gm is 251 uS and Rx is 15.9 kOhm.

## Ports

| Port | Type | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| IN | analog in | photodiode anode; current flows in (input range under the operating conditions) |
| OUT | analog out | sources a standing current less the filtered input current into your NMOS mirror input. The standing current falls as the code rises |
| IBGM | bias in | sinks the bias current that sets gm |
| IBRX | bias in | sinks the bias current that sets Rx |
| PD | digital in | 3.3 V CMOS, high is power-down |
| B4 to B0 | digital in | 3.3 V CMOS, B = code/8 |

## Operating conditions

| Parameter | Condition | Range |
|---|---|---|
| supply VDD | | 3.0 to 3.6 V |
| temperature | | -20 to 85 C |
| input current at IN | DC, with the signal on it | 5 uApk on 6 uA DC (1 to 11 uA) for the all-pass THD and the least OUT current at an input peak, 2 uA DC with up to 1 uApk for every other characteristic |
| photodiode at IN | capacitance, leakage resistance | 5 pF, 100 MOhm or more |
| bias currents | from PMOS mirrors on VDD | see the application note |
| next stage at OUT | diode-connected NMOS mirror input | 0.78 to 0.97 V at OUT |
| code | B4 to B0 | 0 to 16; codes above 16 peak at f_p and are not characterised |

The OUT levels are those of the whole-circuit transient of the sign-off run (commit 936a51b, extracted core) on a 10 um by 2 um diode, 0.78 V at fast_hot to 0.97 V at slow_cold. A next stage that holds OUT near 0.5 V fails the notch depth at fast_hot, where the output cascode of zn_output leaves saturation and the mirror path no longer matches the array path, and the all-pass flatness at slow_hot.

With 12 uA DC at IN the all-pass flatness fails at slow_hot. The OTA sinks the DC input, and what it can sink falls with IBGM, so the DC input that the filter takes falls toward the low end of the tuning range. At the 0.4 MHz setting 12 uA DC stops the filter.

## Electrical characteristics

Each figure is the least (min), the typical-corner (typ) and the greatest (max) value over the four sign-off corners: typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C, passives at their high extreme), slow_hot (ss, 3.0 V, 85 C, passives at their high extreme) and fast_hot (ff, 3.6 V, 85 C, passives at their low extreme). The bias is set for f_p = 1 MHz and Q = 2 on the nominal die of each corner, as the application note describes, and mismatch samples take that bias untrimmed. The input is 2 uA DC at IN through the 5 pF photodiode, and OUT drives a diode-connected sg13_hv_nmos of 10 um by 2 um.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| notch depth at the minimum | code 8, passband the lower of 50 kHz and 4 MHz | 26.1 | 29.1 | 42.2 | dB | extracted core, sign-off |
| rejection of a tone on 1 MHz | code 8 against code 0, 1 uApk at 1 MHz in one transient | 26.6 | 29.6 | 30.6 | dB | extracted core, sign-off |
| notch zero from f_p | codes 7, 8 and 9 | -0.21 | +0.06 | +0.92 | % | extracted core, sign-off |
| lowest f_p at Q = 2 | aimed at 0.39 MHz | | | 0.3903 | MHz | extracted core, sign-off |
| highest f_p at Q = 2 | aimed at 1.64 MHz | 1.639 | | | MHz | extracted core, sign-off |
| Q over the tuning range | aimed at 2, f_p from 0.39 to 1.64 MHz | 2.059 | | 2.250 | | extracted core, sign-off |
| all-pass flatness | code 16, 50 kHz to 4 MHz | | 0.64 | 1.41 | dB | extracted core, sign-off |
| settle time after PD falls | code 8, to 1 % of the input | 3.95 | 3.95 | 4.55 | us | extracted core, sign-off |
| largest OUT excursion above final after PD falls | code 8 | 0.29 | 0.29 | 0.57 | uA | extracted core, sign-off |
| least OUT current after reaching half its final value | code 8 | 9.2 | 10.3 | 10.4 | uA | extracted core, sign-off |
| standing OUT current | code 8, 2 uA DC at IN (falls as the code rises) | 18.5 | 20.6 | 20.7 | uA | extracted core, sign-off |
| least OUT current at an 11 uA input peak | code 16, 5 uApk on 6 uA DC | 8.1 | 10.1 | 10.1 | uA | extracted core, sign-off |
| active power, 1 MHz setting | code 16, typical only | | 0.795 | | mW | extracted core, sign-off |
| active power, 1.6 MHz setting | code 16, typical only | | 1.163 | | mW | extracted core, sign-off |
| power-down current | VDD pin, 2 uA at IN, bias sources on, fast_hot only | | | 0.740 | uA | extracted core, sign-off |
| THD, all-pass | code 16, 5 uApk on 6 uA DC at 1 MHz, harmonics 2 to 5 | -28.0 | -25.5 | -25.0 | dB | extracted core, sign-off |
| f_p from 3.0 to 3.6 V at a held bias | bias set at the corner's own supply | +0.75 | +0.78 | +0.83 | % | extracted core, sign-off |
| OUT compliance, I(OUT) within 1 % | code 8 and 16, OUT voltage swept | 0.47 | | 2.45 | V | extracted core, compliance bench, earlier zn_output |
| input-referred noise, 10 kHz to 4 MHz | code 0 | 31.2 | 32.0 | 34.3 | nA rms | estimate, .noise through the model, earlier circuits |
| input-referred noise, 10 kHz to 4 MHz | code 16 | 48.4 | 48.6 | 53.5 | nA rms | estimate, .noise through the model, earlier circuits |
| input-referred noise density at 1 MHz | code 16 | 35.2 | 37.5 | 42.2 | pA/sqrt(Hz) | estimate, .noise through the model, earlier circuits |
| notch depth under mismatch, mean less 3 sigma | 30 samples at typical, no trim | | 25.1 | | dB | extracted core, sign-off |
| notch depth under mismatch, range | same samples | 26.1 | | 33.4 | dB | extracted core, sign-off |
| f_p under mismatch, sigma over mean | same samples | | 1.46 | | % | extracted core, sign-off |
| f_p of the model against the transistors | same bias, each corner | 0.02 | 0.05 | 0.05 | % | model and extracted core, sign-off |

Sign-off figures are from `.ci/run` on a clean clone of commit 936a51b. The active power at 1.6 MHz comes from the same power bench and is not a row. The compliance bench ran alone on commit bf38f7e and the noise record on earlier circuits; neither was run again on the present blocks, whose zn_output, zn_ota and zn_core have changed since.

Six crossings of the corners ran once outside the sign-off (crossings record of the project, commit 86ac508). Slow silicon at 3.6 V and fast silicon at 3.0 V ran at -20 C and at 85 C with the passives of their own process's sign-off corners, and slow silicon at -20 C and 3.0 V and fast silicon at 85 C and 3.6 V ran with the passives at the other extreme. Four of the six miss. The zero leaves 0.3 % at three, the depth falls to 25.0 and 25.1 dB at fast silicon, -20 C and 3.0 V and at slow silicon with the passives at their low extreme, and there the settle time reaches 5.07 and 5.71 us with wake-up excursions of 5.9 and 11.3 uA. Fast silicon at -20 C and 3.6 V, with the passives at their low extreme, is not among the six and fails as it does at 3.0 V. A tone on 1 MHz is rejected by less than 26 dB there, and the depth at the minimum sits at the limit. The notch zero sits 0.92 % above f_p at slow_hot, outside the project's 0.3 % window, because the output mirror's delay grows faster with temperature than the array path's (design note on the mirror gate capacitor).

### Matching

A die is not trimmed before these figures. Over 30 mismatch samples at typical, with each sample at the bias of the nominal run, the notch depth at its minimum spans 26.1 to 33.4 dB (mean less three sigma 25.1 dB), and f_p spreads from 0.971 to 1.039 MHz, a sigma of 1.46 % of its mean (notch bench of the sign-off, each sample's own f_p). The notch sits within -1.10 to +1.38 % of each sample's own f_p. Most of the f_p spread now comes from Rx and the bias chains, since the OTA's mirrors are degenerated (gm sigma 1.21 %, copy-ratio sigma 1.08 %, cell benches, 30 samples). A tone held at 1 MHz still loses rejection from die to die, and the mismatch map of the project, made through the model on earlier circuits with an f_p sigma near 4 %, put that rejection at a mean of 18 dB and a first percentile of 6 dB; it was not run again on the present circuits. Plan to trim f_p on each die, and read the application note below.

## Curves

Responses at the 1 MHz setting, transistors with the model over them:

![Responses](plots/responses.png)

Wake-up after PD falls:

![Wake-up](plots/wake.png)

Tuning map of the model:

![Tuning map](plots/tuning_map.png)

Mismatch map of the model:

![Mismatch map](plots/mismatch_map.png)

Input-referred noise estimate at code 16:

![Noise](plots/noise.png)

Layout of the drawn core, zn_core (87.0 by 329.7 um):

![zn_core](plots/zn_core_layout.png)

## Application note: setting the bias currents

IBGM sets gm of zn_ota and IBRX sets Rx of the conveyor, and together they set f_p = sqrt(gm / (C1 C2 Rx)) / (2 pi) and Q = sqrt(gm Rx C1 / C2). gm rises and Rx falls with its current, close to the square root, so f_p moves about as the half power of both currents and Q as the ratio of the two. Sink both currents from PMOS mirrors on VDD, as the testbenches do (8 um by 2 um kit devices with two fingers).

The testbenches aim the currents in two steps, and you can follow the same procedure.

1. Aim from the block characteristics. gm against IBGM is taken on zn_ota and Rx against IBRX on zn_core, each with zn_bias making its lines, and C1 and C2 from the MIM at the corner. IBGM is set for gm = 2 pi f_p C Q and IBRX for Rx = Q / (2 pi f_p C), on the branch where Rx still falls with current.
2. Correct f_p. f_p is read from the whole filter, and both currents are scaled by the same factor (f_target / f_p)^(1/e), where e, near 0.5, is how f_p moves with the two currents scaled together. Scaling both together leaves Q where the aim put it. One or two passes bring f_p within 0.1 %.

The currents that this gives for 1 MHz and Q = 2 are:

| Corner | IBGM | IBRX | f_p reached | Q |
|---|---|---|---|---|
| typical | 1.289 uA | 2.50 uA | 0.9999 MHz | 2.10 |
| slow_cold | 1.363 uA | 2.48 uA | 0.9999 MHz | 2.15 |
| slow_hot | 1.891 uA | 3.58 uA | 0.9997 MHz | 2.17 |
| fast_hot | 1.338 uA | 2.36 uA | 0.9998 MHz | 2.19 |

These come from the notch bench of the sign-off run on commit b48795b; the sign-off of commit 936a51b gave the same currents. The tuning map gives f_p and Q of the model over the whole plane of the two currents at each corner (tuning map record of the project, made on earlier circuits whose IBRX was about a third of today's, since IBRX now feeds the three-unit NRX diode directly).

The notch is narrow, so the tone must sit close to f_p. With the typical terms the model gives 40.4 dB of rejection on f_p, 35.4 dB with f_p 0.25 % off the tone, 31.5 dB at 0.5 %, 26.6 dB at 1 % and 21.2 dB at 2 %. The two currents differ by up to 47 % (IBGM) and 52 % (IBRX) between the corners, so a setting fixed at the typical values will not hold f_p within 1 % over process and temperature. You must therefore correct the currents on your die, for example by adjusting both together at code 8 until the pilot tone at OUT is least. A later revision adds this trim loop on chip. Never trim B or the capacitors to do it, because the notch depth rests on B = 1 and C1 = C2.

The code can change at any time, and no settling of the loop is needed because B acts outside it. The standing current at OUT falls as the code rises, so each change of mode steps the DC level at OUT, and a DC-coupled loop after OUT sees that step. After PD falls, allow 5 us before you rely on OUT.

## What was not verified

- Only zn_core is drawn. The other five blocks and the top cell are schematics with estimated wire loads, C2's bottom-plate capacitance at S is an estimate, and the well junctions of zn_core, which its extraction leaves out, are estimated loads. The top level has not been laid out or extracted.
- The sign-off runs four corners. The six crossings named above ran once outside the sign-off, and four of them miss a limit there. Fast silicon at -20 C and 3.6 V also fails the notch (see above). The other combinations of process, supply, temperature and passives that the ranges allow were not run.
- Mismatch was run with 30 samples at typical only. The notch zero leaves the project's 0.3 % window at slow_hot (+0.92 %), and f_p moves 0.75 to 0.83 % from 3.0 to 3.6 V at a held bias against the project's 0.5 %, so a trim taken at one supply does not fully hold at another.
- The THD stretch goal of -36 dB is missed (-25.0 dB at fast_hot), and the stretch tuning to 2.5 MHz at Q = 1 is not reached, because the conveyor's least Rx (4.9 kOhm at 40 uA of IBRX at slow_hot) is above what it needs.
- The noise figures are estimates from .noise through the model, not transient noise. ngspice devices are silent in transient.
- Several block budgets of the design plan are not met (pending list). The specification's rows hold regardless. The gate-line step deck cannot read the loops at slow_cold, where the step is too small against the drift of the enlarged loop capacitors.
- Nothing has been measured on silicon.
