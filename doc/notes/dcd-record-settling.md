# The duty-cycle record opened before div2's shift had settled

## What was seen

With div2's shift to the selector built (3.6 kohm, 61 uA bleeds, 0.34 pF), the release run at feef4e9 read 4.798 ps of duty-cycle distortion for sample 8 at tt, against 1.317 ps at worst in the release run at 8cfe1b4. Over that sample's record, its high pulses were 14.7 ps longer than its low ones at 0.84 ns and 7.4 ps at 3.44 ns, and the difference still fell by the same ratio every 0.8 ns.

## Cause

The dcd bench starts from the forced held state and opened its record at 1.5 ns. The capacitor across the shift resistor holds its held charge when the clock starts, and it reaches its running charge through the resistor with a time constant of about 2.1 ns, so M's crossings at the selector sit off centre for several nanoseconds. The pulse differences above converge toward about 4 ps, which is 2 ps of distortion.

## Fix

The record opens at 9.5 ns and closes at 11.6 ns (bayside/dcd.py), where the start has decayed to about 2% of its first value. `signoff sim signoff/bayside_mux.toml dcd --corner tt --samples 10` at a914036 with that record read 2.177 ps at worst (sample 8), and the release run at 38d3314 the same. The bench's two transients take about three times as long as before.
