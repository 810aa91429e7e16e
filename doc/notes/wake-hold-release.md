# Hold release at wake-up

## Symptom

With the holds of Z, X and S kept on for about 1.3 us after PD fell, as first planned, Z and X parted by 0.4 V while the holds were still on, and the loop then slewed to a rail.

## Cause

The hold reference is a divider of tens of nA. Once the bias is up, the OTA, the conveyor and the input stage drive Z and X with microamperes, which a weak reference through minimum switches can't resist. The hold then only ties Z and X together through VREF, and it adds the input stage's wake-up imbalance to the OTA's input.

## Fix

The holds open as soon as PD falls, so the loop wakes from the held levels with its own feedback in control. The 1 us hold timer was taken out. The boost timer of the Rx bias stays.
