# zn_conveyor: no start-up after power-down

## Symptom

After PD fell, Z ran to the rail and X drifted down, while the cell benches (which start from a DC solution) showed a working follower.

## Cause

Two bias loops of the conveyor had a zero-current state. The cascode gate VCN of the input follower's sink was biased from the line PIN, which carries the input follower's own current through that sink. The PMOS follower's source current came from PIN too, while the cascode that passes the NMOS follower's current has its gate on that PMOS follower's source. Power-down pulls all of these to their rails, so nothing turned them back on.

## Fix

A PMOS line PVC, made from NRX by a copy of its own (XVC1, XVC2), now feeds both the VCN diode and the PMOS follower's source. Neither depends on the conveyor's own currents, and the whole-filter transient wakes at typical.
