# zn_bias: the NFIX reference without the supply term

## Design

The NFIX line used to be a unit diode fed by (VDD - Vgs)/R through a 500 kOhm rhigh resistor, so its unit current followed the supply and the rhigh sheet resistance (plus or minus 25 % over the process, -0.23 %/K). The new reference holds a node G at the Vgs of a quarter unit (XMFD) running at a quarter of the unit current, and a follower (XMFF) drives a 670 kOhm rppd resistor from G. The resistor current, mirrored 1:1 into XMFD and 1:2 into a half-unit diode, makes NFIX. The rppd sheet spreads 10 % over the process and has a small temperature coefficient, and Vgs falls with temperature by less than rhigh did, so the unit current moves little.

| Corner | Unit current (4/2 um unit at VDD - 2 V) |
|---|---|
| typical | 4.97 uA |
| slow_cold | 4.80 uA |
| slow_hot | 4.50 uA |
| fast_hot | 5.04 uA |

Figures from the bias_wake cell bench (`signoff sim benches/cells/cells.toml bias_wake --corner C --samples 0`), schematic. At typical the unit current moves from 4.95 to 5.02 uA between 3.0 and 3.6 V, most of it the load unit's own output conductance (scratch deck of the same bench).

## Failures met on the way

- With G itself as the NFIX line, the gate load of the line (about 0.3 pF across the blocks) sat at the follower's output, the loop lost its phase margin, and NFIX overshot to twice its final current at wake-up. In the settle bench at slow_hot the output stage then pulled S and Z down to 0.4 V and the output peaked 13.9 uA above its final value (wake_peak missed). NFIX is now a diode of its own outside the loop.
- The first start-up pulled the PMOS gate line low while G was low. It starved the follower's drain, so the loop stayed off at slow_cold. Fed into G instead, it released as soon as G passed the threshold of the sensing device, before D had risen, and the loop fell back into its zero state at fast_hot with nothing left to restart it. The start-up now lifts D through a follower from SU, SU is set in power-down and coupled to VDD for a supply ramp, and a copy of the weak divider's top diode keeps pulling SU up so that the loop cannot rest at zero.

The start-up runs were scratch decks of the bias_wake bench with 0.3 pF on NFIX, at all four corners, with a wake-up from PD and with a 100 us supply ramp with PD low.
