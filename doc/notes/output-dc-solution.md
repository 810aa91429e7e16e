# DC solution of the whole filter with the sequenced output stage

## Symptom

With the first sequenced versions of zn_output, benches that start their transient from the operating point with PD low stopped with "Transient op failed, timestep too small": the power bench at typical (its 1.6 MHz setting) and the thd bench at slow_cold. A latch on the ready flag also stopped the wake-up transient of the notch bench at fast_hot at the instant EN rose.

## Cause

The gmin and source steps of ngspice pass through states in which weak nodes sit near VSS. The enable timers were pulled up through 0.5 um by 30 um PMOS devices and the ready flag was a comparator node, so on the way the stage fell into its sleeping state, with S cut off from every DC path, and had to jump back. The latch made the flag bistable.

The operating point of the whole filter with PD low is marginal on its own. With IBGM scaled by 0.98 to 1.03 in the failing thd deck at slow_cold, the first-cut zn_output of commit 68026f4 converged in 3 of 8 cases and the present one in 1 of 8. The same decks started from a wake-up (PD high for the first 1 us) converged in 8 of 8 cases with either cell.

## Fix

The latch and the ready flag were taken out. EN now comes from a timer alone, and both timers (TE for EN, TN for the hand-over at OUT) are set to VDD in power-down and discharge through an NFIX copy, so that the state at VSS is the awake one. The power deck at the 1.6 MHz setting then converged in 8 of 8 cases (against 4 of 8 before). The thd deck at slow_cold still fails at the bias that the bench sets, and needs to start from a wake-up as the settle and run benches do.
