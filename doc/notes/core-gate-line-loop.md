# zn_conveyor: gate-line loops oscillating in transient

## Symptom

The whole-filter transient stopped with "Timestep too small" at times that changed with every option tried (1.5 to 16 us). The AC benches passed, and the cell benches, which start from a DC solution and run AC, showed nothing wrong. Saving the conveyor's inner nodes showed HP and HN swinging 2 to 3 V peak to peak and the array gate lines GP and GN 0.4 to 0.9 V.

## Cause

Each gate line is driven by a follower inside a loop around its reference (common-gate device, high-impedance node HP or HN, follower to GP or GN). HP and HN had only device capacitance, so the loop crossed over near 600 MHz, above the pole of the follower driving 39 array gates. The loop oscillated, which AC analysis around the DC solution can't show.

## Fix

A 0.5 pF cap_cmim at HP and at HN makes them the dominant poles. The oscillation is gone (GP and GN move by a few mV with the signal) and the transient runs through. The loop bandwidth, and with it the array path pole, is lower: 15 MHz at code 8 and 13 MHz at code 16 (barray_ratio cell bench, typical), against 91 and 84 MHz before and the 20 MHz of the block budget. The notch and all-pass rows keep their margin at every corner on the schematic.
