# Bias mirror error

## What was seen

The VBNS leg ran 8% high at tt.

## Cause

The NMOS copy of the reference (l = 0.5 um) had its drain at VDD - VSG of the PMOS diode, while the reference diode's drain sits at VBN. Channel-length modulation made the two differ.

## Fix

A cascode of one size on the reference diode and on the copy, with their gates at IREF, holds the copy's drain at VBN. The PMOS mirror devices are 4 um per sixteenth. The VBNS current is within -2.5% to +1.3% of nominal at mid-scale over the corners.
