# Slow transients on the extracted DAC

## What was seen

With the DAC's extraction in the macro, one prbs run took about 9 minutes of one core (`signoff sim benches/crossings.toml prbs --corner ss_bcs_cold,ss_hot,ff_low_cold,ff_cold,tt -j 3`), against about 110 s with the schematic DAC.

## Cause

Magic writes one device for each finger. The DAC's 47 devices came out as 542, so the extracted DAC alone held five times as many MOS instances as the rest of the macro. The drawn selector and driver would add about 1,100 more.

## Fix

`make extract` now merges every set of parallel fingers (same drain, gate, source, bulk, model and length) into one device with the summed width, finger count and junction areas, and keeps every extracted capacitor (`python3 -m bayside.merge_fingers`, written to build/merged). signoff/bayside_mux.toml and each drawn cell's own configuration simulate that netlist through their `extracted` key, so signoff still matches it against the schematic. `make extract` calls `signoff extract` with that key emptied (`-D merged=`), which gives Magic's netlist for the merge to read. The note on the selector layout shows the second reason for the merge: the kit's model counts each single finger's outer fringe capacitance as a whole device's, which slowed the selector's own edge at ss_hot from 58.5 ps to 76.9 ps.

On the same revision at tt, `signoff sim signoff/bayside_mux.toml prbs --corner tt` gave these figures:

| Netlist of the DAC | Eye | Rise | Fall | Power | Run time |
| --- | --- | --- | --- | --- | --- |
| Magic's, one device a finger | 440.13 mV | 23.66 ps | 23.47 ps | 48.54 mW | about 9 min |
| fingers merged | 440.46 mV | 23.55 ps | 23.35 ps | 48.54 mW | 110 s |

## The whole core as Magic writes it, at ss_hot

The merge is also what the macro's figures need. At 698c718, a copy of `signoff/bayside_mux.toml` whose three `extracted` keys name Magic's own netlists (build/extracted/CELL.spice, which `make extract` leaves beside the merged ones) was run with `signoff sim COPY prbs --corner ss_hot`, in 30 min 37 s of one core:

| Netlists of sel2, drv and dac | Eye | Rise | Fall | Bit errors | Power |
| --- | --- | --- | --- | --- | --- |
| Magic's, one device a finger | 182.49 mV | not timed | not timed | 0 of 133 | 40.91 mW |
| fingers merged (the release run that the datasheet quotes) | 450.24 mV | 35.78 ps | 35.40 ps | 0 of 133 | 41.17 mW |

With one device a finger the eye row misses its 250 mV, and the edge rows read as not measured, because the edge before the bit at 7.076 ns does not cross 20 and 80% of the settled levels. The datasheet therefore says which form its figures need.
