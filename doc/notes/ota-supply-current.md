# zn_ota: supply current at 460 uS

## Symptom

At gm = 460 uS (I_BGM = 3.2 uA, typical) zn_ota draws 157 uA. The budget is 100 uA. At 251 uS it draws 63 uA.

## Cause

Three budgets pull against each other. The pair must stay near gm/Id = 20 at 88 uS so that 2 uA of DC sink costs under 5 % of gm, which leaves it at gm/Id near 11 at 460 uS. The excess delay limits the output mirror gain to about 3, so the tail and the crossover branches are large beside the outputs. The cascode references and the tail reference add 5 I_BGM.

## Status

This is not fixed. The options that were identified but not yet simulated are a 1:16 tail ratio, which halves the reference overhead (about 8 uA at 460 uS), and a degenerated input pair, which keeps the low end tolerant of DC while the pair runs at a higher gm/Id at the top.
