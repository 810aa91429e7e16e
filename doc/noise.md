# Input-referred noise

zapnotch adds its own noise to the photocurrent, and you will want to set it against the noise of your photodiode and the resolution of the next stage. The specification sets no limit on it. Every figure below is an estimate from ngspice .noise of the blocks at the filter's operating point, combined through the behavioural model. It is not a measurement, and none of it gates the sign-off.

## How the estimate is made

The noise bench sets the bias currents as every filter bench does, for f_p at 1 MHz and Q = 2 with no trim, and reads the levels of Z, X, S and OUT from the wake-up transient at that bias. Each block then runs .noise on its own, held at those levels, with zn_bias making its lines and the bias pins fed from kit PMOS mirrors. The photocurrent is 2 uA DC. zn_core is the drawn cell, extracted (capacitance only), and the other blocks are schematics.

| Block | Noise from .noise | Enters the model as |
|---|---|---|
| zn_input | current into Z, Z held, the photodiode (5 pF) and the IN wire load at IN | current into Z |
| zn_ota | currents into Z and into S, both outputs held, with their cross density | currents into Z and S |
| zn_core | open-circuit voltage at X with Y at AC ground, and the current at OUT with X open and OUT held, at codes 0, 8 and 16 | voltage in series at X, current at OUT |
| zn_output | open-circuit voltage at S fed with the 2 uA DC input, and the current at OUT held, with their cross density | voltage in series with Z_S at S, current at OUT |

The density at OUT is the sum over the blocks of |H|^2 S, where H is the model's transfer from each source to the next stage at the same bias. A block with two sources also adds 2 C Re(H_a H_b*), with C the real part of their cross density. Dividing by |K|^2 refers the density to IN at code 0 (direct) and code 16 (all-pass), and the integral runs from 10 kHz to 4 MHz. At code 8 the notch takes K to zero at 1 MHz, so you get the density at OUT there instead.

The same bench runs .noise on the whole filter in its testbench at the same bias and code, which you can take as a check of the estimate.

## Results

Input-referred noise at IN, estimate from .noise through the model, with the whole filter's .noise beside it:

| Corner | Code | 100 kHz | 1 MHz | 4 MHz | 10 kHz to 4 MHz | Whole filter, 10 kHz to 4 MHz |
|---|---|---|---|---|---|---|
| typical | 0 | 31.7 pA/√Hz | 14.2 pA/√Hz | 12.8 pA/√Hz | 32.0 nA rms | 32.3 nA rms |
| slow_cold | 0 | 32.8 pA/√Hz | 13.5 pA/√Hz | 11.7 pA/√Hz | 31.2 nA rms | 31.5 nA rms |
| fast_hot | 0 | 31.9 pA/√Hz | 15.5 pA/√Hz | 14.4 pA/√Hz | 34.3 nA rms | 34.6 nA rms |
| typical | 16 | 32.3 pA/√Hz | 37.5 pA/√Hz | 19.1 pA/√Hz | 48.6 nA rms | 48.6 nA rms |
| slow_cold | 16 | 33.6 pA/√Hz | 42.2 pA/√Hz | 21.4 pA/√Hz | 53.5 nA rms | 53.9 nA rms |
| fast_hot | 16 | 32.5 pA/√Hz | 35.2 pA/√Hz | 19.8 pA/√Hz | 48.4 nA rms | 48.2 nA rms |

The estimate and the whole filter agree within 1.1 % in the integral and within 6 % in density at every corner, the largest difference being at 4 MHz, where the estimate is low.

Noise current into the next stage at code 8, estimate:

| Corner | 100 kHz | 1 MHz | 4 MHz |
|---|---|---|---|
| typical | 31.7 pA/√Hz | 20.1 pA/√Hz | 14.8 pA/√Hz |
| slow_cold | 32.8 pA/√Hz | 21.5 pA/√Hz | 15.0 pA/√Hz |
| fast_hot | 31.9 pA/√Hz | 19.4 pA/√Hz | 16.0 pA/√Hz |

![Input-referred noise at code 16](plots/noise.png)

## Which source dominates

Share of the input-referred integral from 10 kHz to 4 MHz, estimate:

| Corner | Code | zn_input | zn_ota | zn_core at X | zn_core at OUT | zn_output |
|---|---|---|---|---|---|---|
| typical | 0 | 22.3 % | 60.8 % | below 0.01 % | below 0.01 % | 16.9 % |
| slow_cold | 0 | 16.8 % | 71.4 % | below 0.01 % | below 0.01 % | 11.8 % |
| fast_hot | 0 | 28.5 % | 48.4 % | below 0.01 % | below 0.01 % | 23.1 % |
| typical | 16 | 9.7 % | 43.3 % | 13.5 % | 5.5 % | 28.1 % |
| slow_cold | 16 | 5.7 % | 38.6 % | 9.9 % | 4.8 % | 41.1 % |
| fast_hot | 16 | 14.4 % | 38.0 % | 15.4 % | 5.6 % | 26.6 % |

zn_ota dominates at code 0 at every corner and at code 16 at typical and fast_hot, and zn_output leads at code 16 at slow_cold. At low frequency the density falls as 1/f from about 100 pA/√Hz at 10 kHz. There the flicker noise of the OTA's minimum-length NMOS crossover copies and output units (XMxa, XMxb, XMoza, XMozb) gives most of it, 60 to 80 % at 100 kHz. Near f_p at code 16 the loop raises the noise of the OTA, of the VREF divider that the OTA takes as its reference, and of zn_output's servo pair (XMA1, XMA2), which moves S and so Z through C2. Toward 4 MHz the NFIX diode of zn_bias and the input stage's sink reference (XMNB, XMPN) take a larger part. These device names come from the per-device tables of the whole-filter run at typical.

## What the estimate leaves out

- zn_bias is in every block deck, so its noise reaches each block through the block's own lines and is counted once per block deck. It is therefore overcounted, and the correlation it makes between blocks (the NFIX line feeds both zn_input and zn_output) is left out. Correlations between the blocks are left out in general.
- Within zn_ota and zn_output the cross density of the two sources is kept, but only its real part. The imaginary part, which comes from the few ns between the two paths, is left out.
- The correlation between zn_core's voltage at X and its array current at OUT is left out.
- The photodiode's own noise is not included, because its 100 MOhm is made noiseless in the deck and the source carries no shot noise. Add it for your photodiode.
- The bias pins are fed from the bench's kit mirrors, whose noise is included (under 1 % of the density at OUT in the whole filter). The noise of your own bias sources is not.

Only the 1 MHz setting, 2 uA DC at IN and the three corners were run. Other f_p settings, other photocurrents and mismatch samples were not.

Every device density of every run was checked for negative or nan values, which would show a device giving wrong thermal noise, and none was found. The kit resistors (rhigh) make both thermal and 1/f noise in .noise, and the bench checks that the fixed reference's resistor reaches OUT.

## Run

The figures come from

    signoff sim benches/long.toml noise --corner typical,slow_cold,fast_hot -j 2 --out build/noise

on commit f61dee0, and again on commit f55c1e9 after the model took the sources at S as its own, with the same figures to the digits given here; zn_core was extracted (capacitance only) and the other blocks from their schematics. The bias reached f_p of 0.9999 MHz (typical), 0.9998 MHz (slow_cold) and 1.0000 MHz (fast_hot). Each run folder (build/noise/spec/noise/CORNER/) holds noise.csv with the density of every source at OUT, the totals and both input-referred densities, in A^2/Hz. The plot is drawn from those tables by

    python3 -m zapnotch.noise --plot doc/plots/noise.png build/noise/spec/noise/typical build/noise/spec/noise/slow_cold build/noise/spec/noise/fast_hot
