# VBNS moved with the pattern

## What was seen

With the clock path moved to the slave, `signoff sim signoff/bayside_mux.toml phases --corner ss_hot --at phase=0,1` failed phase 0 because VBNS moved by 0.64% between the first and the last nanosecond of the record, against the 0.5% that the measurement allows. Phase 1 moved by 0.31%. Averaged over each nanosecond, VBNS wandered between 617.6 and 622.9 mV with the data.

## Cause

VBNS is the gate of the output stage's 360 um tail and is held only by the bias cell's 4 um output diode. Every data edge moves the tail's drain, which couples into the gate through CGD, and the diode's nonlinearity turns that into a shift of VBNS that follows the pattern.

## Fix

A 2.4 pF MIM capacitor (40 by 40 um) on VBNS in the bias cell. The same run then printed 0.18% and 0.19% for the two phases, 0 bit errors, and an eye of 457.8 mV against 450.7 mV before.
