# Noise sources of the OTA and the output block

## Symptom

The first noise estimate took zn_ota as a noise voltage at its n input and zn_output as a noise current at OUT with S fed from a current source (noise bench at typical, commit abea6f9). It gave 20.0 nA rms at code 0 and 37.3 nA at code 16 from 10 kHz to 4 MHz, where .noise of the whole filter at the same bias gave 32.3 and 48.6 nA. At code 0 and 100 kHz the estimate was 12.4 pA/√Hz against 31.6.

## Cause

The OTA's crossover copies and output units make noise at z and at zc that does not follow the ratio of an input voltage. At code 0 the two parts of an input voltage cancel at OUT, so the estimate kept almost nothing of the OTA, while the uncorrelated part at zc reaches OUT through the mirror and is most of the filter's noise below f_p. Near f_p the output block's servo moves S, and C2 carries that into Z where the loop raises it. A current at OUT with S open misses that path.

A second try held S for AC through 1 F and took zn_output as currents into S and at OUT (working tree, not committed). Those two currents were 4.4 nA/√Hz at 10 kHz and correlated to better than 0.999 below 1 MHz, so the estimate rested on the difference of two nearly equal terms and gave 61.9 nA rms at code 0 against 32.3.

## Fix

zn_ota is now taken as currents into Z and into S with both outputs held, and zn_output as the open-circuit voltage at S in series with Z_S beside the current at OUT. For each of the two blocks a third .noise run on the difference of its two outputs gives the real part of their cross density. The model has no source at S, so the bench builds a current into S from the model's OTA source and a current into Z that cancels its part at Z.

With that change (commit f61dee0, `signoff sim benches/long.toml noise --corner typical,slow_cold,fast_hot -j 2 --out build/noise`, zn_core extracted), the estimate agrees with the whole filter within 1.1 % in the integral and within 6 % in density at typical, slow_cold and fast_hot. The figures are in the record Input-referred noise.
