# Filter benches: DC solution of the all-pass AC deck

## Symptom

In the sign-off run on commit 422c835 the allpass and model benches stopped at typical: the AC deck at code 16 found no DC solution ("Transient op failed, timestep too small", trouble at zn_output's node DF).

## Cause

Every AC deck starts its DC solution from the node voltages of a wake-up transient at code 8, the code of the bias search. With zn_output's present wake-up and mirror, those levels are too far from the code-16 solution at that corner.

## Fix

An AC deck that fails with a timestep error wakes the filter once at its own code and runs again from that nodeset (zapnotch/filterbench.py, with a test that the second wake-up runs at the deck's code and that other errors still fail). The allpass bench then gives 0.772 dB at typical on a scratch copy of commit 8b7ff15, and the sign-off run of commit b48795b measures allpass_flatness and model_fp at every corner.
